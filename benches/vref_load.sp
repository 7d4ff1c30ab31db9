* vref_load: VREF's ripple under a gate that a switching drain couples to, mid-scale codes
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
Vdd vdd 0 DC {vdd}
.options klu
.include dut.spice

* a 1 pF gate on VREF beside the bench's 5 pF, with 0.2 pF of overlap to a drain that swings
* the full supply at 1 MHz
Cgate vref 0 1p
Cdrain vref drain 0.2p
Vdrain drain 0 PULSE(0 {vdd} 1u 1n 1n 499n 1u)

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
if live
  tran 5n 30u
  meas tran vref_high max v(vref) from=20u to=30u
  meas tran vref_low min v(vref) from=20u to=30u
  let ripple = (vref_high - vref_low)*1e3
  echo "vref_ripple_pp_mv = $&ripple"
else
  echo "vref_ripple_pp_mv = failed"
end
.endc
