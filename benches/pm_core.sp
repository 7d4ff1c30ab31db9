* pm_core: loop gain of the core loop, series probe between the OTA output and VO
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
Vdd vdd 0 DC {vdd}
.options klu
Xdut vdd 0 vref atb r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0] drive vo pass pass pepvgoref_loops
Vprobe vo drive DC 0 AC 0
Iprobe 0 drive DC 0 AC 0
.include bench.spice
.nodeset v(vo)=1.12

.control
set dut = xdut
set vo = vo
.endc
.include loop_gain.spice
