* I3, the current that the bootstrap's mirror (MP3C) sends into Q3, and VREF/R5. R5's value is
* its res_high_po part (R5H0 to R5H24, 25 units from x to f25) over that part's share of R5's drop,
* with the unit's value from branch_current.spice. The deck sets the variable dut.
let i3_ua = @m.{$dut}.xboot.xmp3c.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let r5_ohms = 25*unit_ohms*v({$dut}.xboot.x)/(v({$dut}.xboot.x) - v({$dut}.xboot.f25))
let vref_r5_ua = v(vref)/r5_ohms*1e6
