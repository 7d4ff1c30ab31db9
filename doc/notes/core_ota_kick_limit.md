# Start-up overshoot and the core OTA's kick

**Seen.** At -40 C with the 1 us ramp VREF overshot to 1.56 V (+40 %) before it settled, and every
mismatch sample did the same. The kick took VO near the rail for about 5 us.

**Cause.** The kick pulled gate2 to VSS with no limit, so the output PMOS (then W 100, L 10, with
about 8 pF of gate) drove VO to the rail. Once the sense pair let go, the mirror load had only the
tail current to bring gate2 back up through that gate and the Miller capacitor. At ss, -40 C the
r2 trees also pass the taps through megohms, so INN lags its tap while VO moves fast, and the
OTA kept pushing VO up after the kick had ended.

**Fix.** The kick still waits for the sense pair (OUT - INP, about a fifth of the nominal drop),
but its three NB units now pull gate2 through Mstop, whose gate sits one Mshift VSG below
clamp_ref, the node of a diode (Mref) at a tenth of the output PMOS. gate2 can then fall only to
about clamp_ref, where the output PMOS carries about ten NB units. The output PMOS is W 40, L 2,
so gate2 has about a tenth of the old capacitance. Cinp (0.13 pF from INP to VSS) gives INP the
time constant that CFF gives INN, and Calive holds the sense output low until the bias is up, so
the kick is armed when NB arrives.

**Seen next.** Four more failures turned up on the way, in scratch copies of the startup deck at
ss_1v62_m40, -40 C, 1 us ramp, in scratch .op runs and in the startup bench:

| Case | Cause | Fix |
|---|---|---|
| NB rose 0.18 V above its final value when the bias started | the bias cell's start-up transistor (W 1, L 1) pulled pgate down far too hard | Mkick in bias is now W 1, L 8; NB overshoots by about 50 mV |
| gate2 fell from 1.5 V to 0.75 V within 50 ns of NB arriving | the cascodes turned on at once and drew Cc's charge out of gate2 | Cvcasc (0.25 pF) slows the cascode line |
| .op fell back to a transient operating point (trim pins at code 0) at tt, ff or ss | a switched mirror diode on gate2 (the first current limit) and kicks weaker than about 1.5 times the working current | the limit is Mstop, which only acts in series with the kick switch; .op converged at tt, ss_1v62_m40 and ff_1v98_125, each at two supplies 1 mV apart |
| VREF overshot by 11 % at -40 C, 1 us ramp | Mref and Mshift had been merged into the local bias to save 1 uA, and the slower pbias line let gate2 fall further before the stop | the clamp reference keeps its own NB unit |

The weak-kick case is a real state, not only a solver problem. With VREF still low, R4 draws
about VO/160 kOhm from VO, so a kick that carries less than the sink, that draw and a fifth of the
core current holds VO below the sense threshold.

The startup bench on the schematic then gives the figures below. Overshoot is VREF's peak over
its final value, read from startup.txt.

| Corner | temp | t_settle, 1 us ramp | overshoot, 1 us | t_settle, 100 us ramp | overshoot, 100 us |
|---|---|---|---|---|---|
| tt | -40 C | 11.0 us | 3.8 % | 0.51 us | 0.06 % |
| tt | 125 C | 4.0 us | 0.0 % | 0 | 0.10 % |
| ss_1v62_m40 | -40 C | 16.7 us | 6.1 % | 4.6 us | 0.0 % |
| ss_1v62_m40 | 125 C | 5.5 us | 0.0 % | 0 | 0.13 % |
| ff_1v98_125 | -40 C | 7.0 us | 2.4 % | 0 | 0.07 % |
| ff_1v98_125 | 125 C | 3.5 us | 0.0 % | 0 | 0.07 % |

The 6.1 % at ss, -40 C comes from the summer's own bias line (nc), which comes up about 14 us
after the supply. VREF then dips to 0.94 V and overshoots to 1.18 V at 16 us while VO stays
settled. At 125 C and at ff, -40 C, VO still touches 1.7 to 1.9 V for about 0.2 us when NB
arrives, because the stop is soft in weak inversion, but VREF does not follow it.
