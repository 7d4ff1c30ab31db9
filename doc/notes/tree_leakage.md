# Switch-tree leakage bent VREF up at 125 C

**Seen.** After trim at tt, VREF was flat within 0.6 mV from -40 to 95 C and then rose by 5 mV
at 125 C, so the box TC was 28 ppm/C (trim bench on the schematic, signoff sim at tt, tree switches W 4).

**Cause.** The 254 switches of the r2 tree carry junction leakage, about 45 pA a junction at
125 C for W 4. It is drawn from the tap string and so flows through R2a; VO gains
I_leak (R2a + d), about 3 mV at 125 C. Replacing the tree's junctions by zero areas removed the
rise entirely, which located it.

**Fix.** INP now sees a copy of the tree whose leaves are all VBE2, so both branches lose the same
current and the Q1:Q2 current ratio holds. What remains goes as the switch width, so the tree uses
W 2. Narrower switches (W 0.5 and W 1) cut the TC to 2.5 to 3.1 ppm/C at tt (trim bench on the
schematic, signoff sim) but barely conduct at
ss, 1.62 V, -40 C, where they pass 0.83 V: R_on is 3.1 MOhm (W 0.5) and 0.66 MOhm (W 1) against
0.21 MOhm at W 2 (one switch in ngspice at ss, -40 C). The core then took 45 us to settle after start-up and the trim search met false
operating points, so W 2 was kept: 7.0 to 7.3 ppm/C at the three corners in the CI run of 2026-12-25. The
leakage remains the largest TC term after trim; see the pending list.

**Since.** The trees are now two levels of lvt transmission gates (design review DR12), and the
TC after trim in the CI run of 2026-12-25 is 3.56 ppm/C at tt, 2.11 at ss_1v62_m40 and 14.72 at
ff_1v98_125 (trim bench, schematic). At ff VREF still rises by 2.7 mV from 80 to 125 C, and at
tt by 0.6 mV, in the exponential way of junction leakage. Which junctions carry it now (the
trees, atb_mux's gates or the summer's ladder switches) has not been split out by a run; the
row is met, with 5.3 ppm/C left at ff.

**Later.** Most of that rise at ff came from the summer's mirror, not from leakage (design review
DR22). With the mirror resized (see the note on the summer's mirror when hot), VREF rises 0.51 mV
from 80 to 125 C at ff_1v98_125 after trim and the TC is 3.35 ppm/C (trim bench, signoff sim,
extracted core).
