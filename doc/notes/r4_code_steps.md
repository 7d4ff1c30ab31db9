# Changing r4 while running kicked VREF

**Seen.** With r4 stepped from 127 to 128 through 1 kOhm with 1 ns edges, VREF left its value by
46.6 mV at tt and took 4.62 us to come back within 0.1 mV (code_step bench at tt, summer schematic
of commit 06f365e). The same step gave 25.9 mV and 4.39 us at ss_1v62_m40, 47.3 mV and 3.98 us at
ff_1v98_125. r2 63 to 64 and r5 15 to 16 settle cleanly (at most 0.054 mV beyond the final value).

**Cause.** At 127 to 128 the seven upper-set switches open (W 280 down to 9, 560 um in all) and
the top bit's close. An opening switch releases its channel charge into the ladder, and most of it
reaches s1, whose side of the ladder is the low-resistance one at that code. s1 dips by 0.1 V, M1
pulls the mirror gate down, and M4 dumps the excess into VREF's 5 pF. The mirror gate and VREF
take about 1 us to recover, so what counts is the charge, not its edge rate.

That is why slower gate edges made it worse. Long drivers (pull-up W 0.42 L 2, pull-down W 0.42
L 10) gave the largest switch a 100 ns edge, and the glitch grew to 59.0 mV at tt and 75.3 mV at
ff_1v98_125 (code_step bench, same mirror). To bring the charge's current down far enough by
slewing alone, the edges would have to be several microseconds long, which a driver of long
devices cannot reach into 0.5 pF without a bias current of its own.

**Fix.** Every R3 switch has a dummy NMOS of its own width on its upper node, source and drain
shorted, gated by the complement of the switch's gate (nr for the upper set and the top bit, nl
and nw from an inverter after gl and gw). When the switch opens, the dummy turns on and takes the
same charge back from the same node. The dummies add 214 um2 of gate. The drivers are at L 1,
long enough for their leakage (see the r4 decode leakage note), with PMOS of W 2 against NMOS of
W 0.42 so that rising and falling gates move alike. With PMOS of W 0.42 as well, the dummy of
the switch that closes at 128 to 129 turned off well before its switch turned on, and that step
kicked VREF by 12.1 mV at tt (code_step bench with r4code 129).

| Step | Corner | Glitch before (mV) | Glitch after (mV) | Settling after (us) |
|---|---|---|---|---|
| r4 127 to 128 | tt | 46.6 | 1.89 | 0.45 |
| r4 127 to 128 | ss_1v62_m40 | 25.9 | 1.09 | 2.32 |
| r4 127 to 128 | ff_1v98_125 | 47.3 | 2.81 | 1.29 |

The after figures are from make code-steps (doc/code_steps.md), which also records r2 and r5.

Other major r4 steps are better than before but not yet within 5 mV. 31 to 32 and 63 to 64 also
toggle the lower and lowest sets, whose dummies follow gl and gw through one more inverter, and
128 to 129 moves only the largest switch and its dummy. The figures come from the
code_step bench with r4code set (signoff sim), and the before column from the same decks with
the summer of commit 06f365e swapped in.

| Step | Before at tt (mV) | tt (mV) | ss_1v62_m40 (mV) | ff_1v98_125 (mV) |
|---|---|---|---|---|
| r4 31 to 32 | 90.2 | 17.6 | 16.3 | 19.4 |
| r4 63 to 64 | 71.1 | 9.1 | 8.3 | 10.3 |
| r4 128 to 129 | 22.3 | 5.2 | 3.3 | 6.3 |
