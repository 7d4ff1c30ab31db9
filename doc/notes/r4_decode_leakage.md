# The r4 decode leaked at 125 C

**Seen.** At ff, 1.98 V and 125 C the summer drew 22.0 uA from VDD at r4 = 0, 15.2 uA at 128
and 16.9 uA at 255, with the same analog currents. The figures come from a scratch copy of a dcop
run folder's run.sp (ff_1v98_125, summer schematic of commit 06f365e) with a 0 V source in series
with the summer's VDD, read as v.xdut.xloops.vsummer#branch.

**Cause.** The pin inverters and the NAND gates that drive the lower and lowest R3 sets were
pfet_01v8 and nfet_01v8 at L 0.15. An off pfet_01v8 of W 1 at that length leaks 0.22 uA there. At
r4 = 0 every gw gate has three off PMOS and every gl gate two, which adds up to about 7 uA.

**Fix.** Every device of the decode and of the switch drivers is at L 1 (NMOS W 0.42, PMOS W 2).
The same run with the new summer (op at ff_1v98_125, 1.98 V, 125 C) reads:

| r4 | Summer supply current (uA) |
|---|---|
| 0 | 14.861 |
| 128 | 15.015 |
| 255 | 15.170 |

The 0.31 uA that is left is the summer's own output current rather than leakage. The mirror
draws the tails' current plus (VREF - VO)/R4, and VREF - VO moves by 42.5 mV across the three
codes at this corner.
