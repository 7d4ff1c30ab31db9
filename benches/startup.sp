* startup: supply ramp from 0 V in {tramp}, trim pins following it, against the DC operating point
.include ../netlist/pepvgoref.spice
.param tramp=1u
.param r2code=64 r4code=128 r5code=16 atb_code=0
.csparam vdd={vdd}
.csparam tramp={tramp}
Vdd vdd 0 DC {vdd}
.options klu
.include dut.spice

* With uic the nodesets would become the initial state, so the ramp starts from these instead.
.ic v(vref)=0 v(xdut.vo)=0

.control
set dut = xdut.xloops
set vo = xdut.vo

* the final value: the operating point at the same codes, temperature and supply. A dead or
* latched point is no final value, so the ramp is not run from it.
.include op_live.spice
let tramp_s = tramp
let vdd_v = vdd
let vref_op_v = v(vref)
print tramp_s vdd_v vref_op_v live core_branch_ua > startup_op.txt
set live_here = $&live

if $live_here
  let ramp = vector(4)
  let ramp[0] = 0
  let ramp[1] = 0
  let ramp[2] = tramp
  let ramp[3] = vdd
  alter @vdd[pwl] = ramp
  let stop = tramp + 80e-6
* print step 10 ns, or a 4000th of the ramp where that is longer
  let step = tramp/4000
  if step < 10e-9
    let step = 10e-9
  end
  tran $&step $&stop uic
  wrdata startup.txt v(vref) v(xdut.vo) v(xdut.xloops.nb) v(vdd)
else
  echo "not live at the operating point: no ramp"
end
.endc
