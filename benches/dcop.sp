* dcop: VREF at mid-scale codes, with the core's branch current
.include ../netlist/pepvgoref.spice
.include trim_pins.spice
.param r2code=64 r4code=32 r5code=16 pin_rise=10n

Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p

.control
op
let core_op = (v(xdut.vo) - v(xdut.xloops.vbe2))/99.7k*1e6
echo "vref_op_v = $&v(vref)"
echo "core_branch_op_ua = $&core_op"
tran 10n 40u
meas tran vref_end find v(vref) at=40u
meas tran vref_drift max v(vref) from=30u to=40u
meas tran vref_sag min v(vref) from=30u to=40u
meas tran vo_end find v(xdut.vo) at=40u
meas tran vbe2_end find v(xdut.xloops.vbe2) at=40u
* The branch current is read from R2b's drop at its 27 C value, 99.7 kOhm.
let core_ua = (vo_end - vbe2_end)/99.7k*1e6
let ripple_mv = (vref_drift - vref_sag)*1e3
echo "core_branch_ua = $&core_ua"
echo "vref_ripple_mv = $&ripple_mv"
* A dead core (under 20 % of its 4 uA) or an unsettled output gives no figure.
if core_ua > 0.8 and ripple_mv < 0.1
  echo "vref_v = $&vref_end"
else
  echo "vref_v = failed"
end
.endc
