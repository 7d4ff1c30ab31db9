# The start-up kick could rest in a dead operating point

**Seen.** The trim bench, which runs .op after every code change in one session, found at
ss, 1.62 V, 27 C an operating point with VO at 0.28 V, VREF at 0.04 V and 0.16 nA in the core
branches, with the kick's inverter resting halfway (schematic, trim bench under signoff sim).

**Cause.** The first kick compared a copy of the output stage's current with a copy of its sink
current. With VREF dead, R4 draws about 1.5 uA from VO into the summer, and the sense took that
current for core current, so the kick settled at a partial level that held the dead state.

**Fix.** The kick now watches the drop across R2b (OUT minus INP), which is the Q2 branch current
itself: a PMOS pair with an 8:1 width ratio, fed by a small tail current from the bias (the SU
wire), flips when the drop passes n VT ln 8, about a fifth of its nominal 0.4 V. In the dead state
the drop is zero, so the kick stays fully on until the core conducts.
