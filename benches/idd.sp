* idd: average supply current once settled, mid-scale codes
.include ../netlist/pepvgoref.spice
.include trim_pins.spice
.param r2code=64 r4code=32 r5code=16 pin_rise=1u

Vdd vdd 0 PWL(0 0 1u {vdd})
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p

.tran 20n 100u uic
.control
run
meas tran supply_avg avg i(vdd) from=60u to=100u
meas tran vo_end find v(xdut.vo) at=100u
meas tran vbe2_end find v(xdut.xloops.vbe2) at=100u
let core_ua = (vo_end - vbe2_end)/99.7k*1e6
let idd = -supply_avg*1e6
echo "core_branch_ua = $&core_ua"
if core_ua > 0.8
  echo "idd_ua = $&idd"
else
  echo "idd_ua = failed"
end
.endc
