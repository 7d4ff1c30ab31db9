* vref_temp: VREF over temperature at mid-scale codes
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
Vdd vdd 0 DC {vdd}
.options klu
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
dc temp -40 125 15
let vo = v(xdut.vo)
let vnl_mv = (v(xdut.xloops.vbe2) - v(xdut.xloops.vbe3))*1e3
wrdata vref_temp.txt v(vref) vo vnl_mv
let spread_mv = (maximum(v(vref)) - minimum(v(vref)))*1e3
echo "vref_spread_mv = $&spread_mv"
.endc
