* idd: average supply current once settled after a supply ramp, mid-scale codes unless code_set says
.include ../netlist/pepvgoref.spice
* code_set 0: every trim code at zero, 1: mid-scale, 2: full scale
.param code_set=1
.param r2code={code_set < 0.5 ? 0 : code_set < 1.5 ? 64 : 127}
.param r4code={code_set < 0.5 ? 0 : code_set < 1.5 ? 128 : 255}
.param r5code={code_set < 0.5 ? 0 : code_set < 1.5 ? 16 : 31}
.param atb_code=0
.csparam vdd={vdd}
Vdd vdd 0 DC {vdd}
.options klu
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set live_here = $&live
set vref_op = $&v(vref)

* A dead or latched point gives no figure, so the ramp is not run from it.
if $live_here
* ramp the supply in 1 us and average once settled
  let ramp = vector(4)
  let ramp[0] = 0
  let ramp[1] = 0
  let ramp[2] = 1e-6
  let ramp[3] = vdd
  alter @vdd[pwl] = ramp
  tran 20n 100u uic
  meas tran supply_avg avg i(vdd) from=60u to=100u
  meas tran vref_end find v(vref) at=100u
  let idd = -supply_avg*1e6
  let end_error_pct = abs(vref_end/$vref_op - 1)*100
  echo "vref_end_error_pct = $&end_error_pct"
* the transient must end at the live operating point
  if end_error_pct < 0.1
    echo "idd_ua = $&idd"
  else
    echo "idd_ua = failed"
  end
else
  echo "idd_ua = failed"
end
.endc
