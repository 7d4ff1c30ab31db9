# Summer and bootstrap at low supply

The summer's output branch and the bootstrap's I3 mirror both hang from VDD and end at VREF, so at
ff, 125 C and 1.62 V they have only VDD - VREF = 0.50 V. This note records what went wrong while
the two cells were reworked for that case, and what was done about it. Figures are from ngspice
on the schematic at mid-scale codes (r4 = 128).

## Summer mirror: the diode-side cascode had no VDS at 125 C

Seen: with the mirror in weak inversion (M3, M4 pfet_01v8_lvt, vdsat about 80 mV), the
low-voltage cascode left M5, the diode-side cascode, with a negative VDS budget at ff, 125 C.

Cause: in a low-voltage cascode mirror the diode-side cascode gets VSG(M3) - VDS(M3). The lvt
PMOS in weak inversion has a VSG of only 0.15 to 0.20 V at ff, 125 C, while M3's VDS must equal
M4's, which needs vdsat + 0.10 V. At ss, -40 C the same VSG is 0.6 V, so a plain diode (gate at
M3's drain) would not fit in the cold either.

Fix: the diode side is split into two equal drains (M3 and MX). MX's half of the current flows
through RL (14 units) from the mirror gate g down to M5's drain gd, so the gate sits about 0.17 V
above gd at 125 C and about 0.08 V in the cold. M5 keeps 0.125 V against a vdsat of 79 mV at
ff_rlow_1v62_125, and M4 and M6 keep 0.127 V and 0.174 V above vdsat. MXc, MX's own cascode,
goes into triode at 125 C, where MX's VDS is then within a few mV of M4's.

## Summer bias: the n-cell followed the supply

Seen: after the headroom fix the summer alone still gave 4.1 mV/V at VREF at
ff_rlow_1v62_125. The tail gate nc moved 5.4 mV per volt of supply, a 12 %/V change of the
summer current.

Cause: MB (W 160, L 2) sat at VDS near 1 V with gds/Id of 20 %/V, and the cascode-bias sink MBN
at 16 %/V. The cell current moved G through 2/gm and moved M4's VDS through the drop across RB.

Fix: NMOS cascodes MBc and MBNc, both gated by vcn. The summer's share fell to 2.3 mV/V and the
whole circuit reads 50.0 dB at ff_rlow_1v62_125. A larger cell mirror (MPA, MPB at W 36, L 12)
would have cut another 0.5 mV/V, but its 11 pF of gate took the cell 35 us to start from the
start-up trickle, and dcop at tt caught VREF moving by 180 mV at 37 us. The mirror stays at
W 6, L 4.

## Bootstrap: compensation referred to VDD

Seen: with RZ and CC moved from (pass gate, x) to (pass gate, VDD), pm_boot at tt fell to 34 deg
with the unity-gain frequency at 3 MHz.

Cause: without the Miller path the pole at x is no longer split. R5 (278 kOhm) with its own
parasitics, the cascode drain and the OTA gate put that pole near 1 MHz. The pass device and its
copy add about 9 pF of gate capacitance to VDD by themselves, so a larger CC barely moved the
crossover.

Fix: the OTA runs on one NB unit with a W 1, L 6 pair, which cuts its gm by about five. CC is
70 x 70 um from the pass gate to VDD, with no series resistor. pm_boot is 64.6 to 65.6 deg at
every locked corner and at both temperature ends, and the loop sign is positive.

## Bootstrap: a latched state in the cold

Seen: the operating point at ss_1v62_m40 (DC-only pins, nodeset) settled with VREF at 1.54 V,
x at 0.25 V and MP carrying 0.85 uA.

Cause: with VREF high, the OTA's tail node rose to 0.73 V. The pair's bodies were at VSS, so body
effect left MA2 below threshold and the OTA could not pull the pass gate low. I3 stayed small,
VNL grew and held VREF high.

Fix: the OTA pair sits in its own p-well with the body at the tail node, like the summer pair.
The same deck then settles at VREF = 1.1128 V.

## r4 ladder: switch resistance at the major transitions

Seen: a first ladder with nested spans (the lower sets inside a span shorted by r4[7]) gave steps
of 1 to 4 % of G at code 127 to 128 in a numerical model.

Cause: at code 127 every switch inside the span is on, and their summed R_on must be matched by
the one span switch that replaces them at 128. That switch may not exceed 1 % of R3.

Fix: no spans. Every piece of R3 has one switch, and the lower sets are switched by
r4[k] or r4[7] (and r4[6]) through static gates, so a piece that is shorted on both sides of a
transition keeps the same switch. Every switch is W = 7 um / (piece value in units), so R_on is
the same fraction (about 2.5 % at tt) of each piece and the ladder stays binary at every corner.

## Regulation at 1.55 V in the cold

Seen: dcop at ss_rhigh_1v55_m40 ends with VREF at 1.42 V and VO at 1.41 V, still moving by 50 mV.

Cause: not in these two cells. INP and INN agree to 0.3 mV, but INN sits at 0.847 V, below both
ends of the tapped section of R1 (0.870 and 0.879 V), so the r2 tree is not conducting. Its
nfet_01v8 switches pass about 0.87 V from a 1.55 V gate. In that state the summer still has
0.13 V on M4 (vdsat 39 mV) and 0.34 V on M6.

Fix: none here. The r2 switch trees must conduct in the cold before this corner can be judged.

## Since

The weak-inversion mirror above left MX's cascode in triode at fs and ff, 125 C, and set the
trimmed TC there. The mirror now runs near moderate inversion with RL at 4 units and L 3
cascodes. The note on the summer's mirror when hot has the sizes and figures.
