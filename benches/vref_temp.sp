* vref_temp: VREF over temperature at mid-scale codes
.include ../netlist/pepvgoref.spice
.include trim_pins.spice
.param r2code=64 r4code=32 r5code=16 pin_rise=10n

Vdd vdd 0 DC {vdd}
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p

.control
dc temp -40 125 15
let vo = v(xdut.vo)
let vnl_mv = (v(xdut.xloops.vbe2) - v(xdut.xloops.vbe3))*1e3
wrdata vref_temp.txt v(vref) vo vnl_mv
let spread_mv = (maximum(v(vref)) - minimum(v(vref)))*1e3
echo "vref_spread_mv = $&spread_mv"
.endc
