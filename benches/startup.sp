* startup: supply ramp from 0 V in {tramp}, trim pins rising with it
.include ../netlist/pepvgoref.spice
.include trim_pins.spice
.param tramp=1u
.param r2code=64 r4code=32 r5code=16 pin_rise={tramp}

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p

.tran 10n {tramp + 80u} uic
.control
run
wrdata startup.txt v(vref) v(xdut.vo) v(xdut.xloops.nb) v(xdut.xloops.vbe2)
.endc
