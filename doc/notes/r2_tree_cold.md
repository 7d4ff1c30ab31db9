# r2 switch trees in the cold

**Seen.** At ss, -40 C the reference lost regulation below about 1.60 V: at 1.55 V VREF read
1.409 V and was still moving 35 mV in the last 10 us of the dcop transient (dcop at
ss_rhigh_1v55_m40, schematic). The r2 trees' nfet_01v8 switches (W 2, L 0.15) pass about 0.83 V
there, with 0.72 to 0.79 V of gate drive against a threshold raised by the body effect. One such
switch measured 210 kOhm at 1.62 V and 2.9 MOhm at 1.55 V, and a path holds seven.

**Cause.** Every tree node sits at VBE level with the body at VSS, so an NMOS switch is
subthreshold in the cold whatever its flavour. A single switch at ss, -40 C, 1.55 V, source at
0.84 V, measured in ngspice:

| Switch | R_on |
|---|---|
| nfet_01v8, W 2, L 0.15 | 2.9 MOhm |
| nfet_01v8_lvt, W 1, L 0.15 | 640 kOhm |
| nfet_01v8_lvt, W 1, L 0.5 | 95 kOhm |
| pfet_01v8_lvt, W 1, L 0.35, body at VDD | 39 kOhm |

The lvt PMOS gets better as the supply falls (less body effect), which is what the low-supply
corner needs, while the NMOS gets worse.

**Fix.** Each switch is now an lvt transmission gate, and the seven-level binary tree became two
levels: the low four code bits pick one tap in every group of 16 (nfet_01v8_lvt W 0.42 L 0.15 with
pfet_01v8_lvt W 2 L 0.35), and the high three bits pick the group (W 1 and W 4). A path holds two
gates instead of seven. The 16 and 8 select lines are decoded by NAND gates in the cell. The INP
copy is the same two levels with every leaf at VBE2. The INN pole moved to 8.4 to 8.7 MHz at
ss_1v62_m40 over r2 codes 0, 64 and 127, about 30 times the core loop's unity-gain frequency
(pm_core deck with the INN node fitted against the tap and VO, schematic). VREF at
ss_rhigh_1v55_m40 now reads within 0.05 mV of ss_1v62_m40.

The new trees also leak less. The NMOS junctions leak out of a node and the PMOS junctions into
it, so a gate draws about 3.8 pA a terminal at 125 C where a W 2 nfet_01v8 drew 24 pA. TC after
trim went from 7.0 to 3.7 ppm/C at tt and from 7.2 to 1.4 ppm/C at ff_1v98_125 (trim bench,
schematic).
