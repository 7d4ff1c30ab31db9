* pepvgoref on its bench, loops closed
Xdut vdd 0 vref atb r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0] pepvgoref
.include bench.spice
.nodeset v(xdut.vo)=1.12
