* The summer's tail current (MT1 and MT2) and its nominal. The tails copy the summer's n-cell, a
* beta multiplier whose current goes as VT over its resistor, so the nominal is 1.22 VT over one
* unit, the tail's value at tt, 27 C. VT is taken at the temperature of the unit's body (rbody
* inside the kit's res_high_po). The deck sets the variable dut, and unit_ohms comes from
* branch_current.spice.
let tail_ua = (@m.{$dut}.xsummer.xmt1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.{$dut}.xsummer.xmt2.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let unit_kelvin = @r.xunit.rbody[temp] + 273.15
let tail_nominal_ua = 1.22*boltz*unit_kelvin/echarge/unit_ohms*1e6
