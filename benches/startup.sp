* startup: supply ramp from 0 V in {tramp}, then dips to 0 V and to 1.0 V, against the DC operating point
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

* Each dip holds its bottom for 2 us between 100 ns edges and starts once VREF has had a full
* window to settle, so every event starts from the settled reference.
let window = 40e-6
let edge = 100e-9
let hold = 2e-6
let dip0_start_s = tramp + window
let dip0_bottom_v = 0
let dip1_start_s = dip0_start_s + 2*edge + hold + window
let dip1_bottom_v = 1.0
let stop = dip1_start_s + 2*edge + hold + window
let dip_edge_s = edge
let dip_hold_s = hold
print tramp_s vdd_v vref_op_v live core_branch_ua dip_edge_s dip_hold_s dip0_start_s dip0_bottom_v dip1_start_s dip1_bottom_v > startup_op.txt
set live_here = $&live

if $live_here
  let supply = vector(22)
  let supply[0] = 0
  let supply[1] = 0
  let supply[2] = tramp
  let supply[3] = vdd
  let supply[4] = dip0_start_s
  let supply[5] = vdd
  let supply[6] = dip0_start_s + edge
  let supply[7] = dip0_bottom_v
  let supply[8] = dip0_start_s + edge + hold
  let supply[9] = dip0_bottom_v
  let supply[10] = dip0_start_s + 2*edge + hold
  let supply[11] = vdd
  let supply[12] = dip1_start_s
  let supply[13] = vdd
  let supply[14] = dip1_start_s + edge
  let supply[15] = dip1_bottom_v
  let supply[16] = dip1_start_s + edge + hold
  let supply[17] = dip1_bottom_v
  let supply[18] = dip1_start_s + 2*edge + hold
  let supply[19] = vdd
  let supply[20] = stop
  let supply[21] = vdd
  alter @vdd[pwl] = supply
* print step 20 ns, or a 4000th of the ramp where that is longer
  let step = tramp/4000
  if step < 20e-9
    let step = 20e-9
  end
  tran $&step $&stop uic
  wrdata startup.txt v(vref) v(xdut.vo) v(xdut.xloops.nb) v(vdd)
else
  echo "not live at the operating point: no ramp"
end
.endc
