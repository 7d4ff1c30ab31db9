# Nodesets became the start of the start-up ramp

**Seen.** Once the benches shared a nodeset near the live point, the startup deck's transient
(run with uic from a supply ramp at 0 V) began with VREF at 1.07 V and VO at 0.95 V at its first
time point (tt, -40 C, 1 us ramp, signoff sim startup). The start-up it showed was not one from
0 V.

**Cause.** With uic, ngspice loads every .nodeset value into the initial solution before it
applies .ic, so the nodeset that steers the operating point also charged the nodes of the ramp.

**Fix.** The startup deck gives VREF and VO an .ic of 0 V, which uic applies after the nodesets
and which a plain operating point ignores. The first time point then shows VREF at 2 uV.
