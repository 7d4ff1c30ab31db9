# The live test passed a dead summer

**Seen.** With the summer's tails (MT1 and MT2) tied off at the gate, dcop at tt printed VREF at
1.1129 V with the core live, the Q2 branch at 3.98 uA and the OTA inputs 0.013 mV apart, so the
old live test passed it (scratch copy, signoff sim dcop at tt, extracted core). At ss_1v62_m40
VREF read 1.136 V and at ff_1v98_125 1.098 V, both inside 1.05 to 1.30 V.

**Cause.** At 27 C VNL = VBE2 - VBE3 is near zero, so VREF = VO + G VNL hardly depends on the
summer, and the Kuijk core alone keeps VREF at the bandgap level. The same holds for a bootstrap
whose mirror gives no I3, as long as the core is up.

**Fix.** The live test also reads I3 and the summer's tail, each in one file of its own like the
Q2 branch current:

| Figure | Read from | Nominal | Live when |
|---|---|---|---|
| i3_ua | MP3C's drain current | VREF/R5, with R5 taken as the 25 units of R5H0 to R5H24 over their share of R5's drop (vref_r5_ua) | within 30 % of nominal |
| tail_ua | MT1 plus MT2 | 1.22 VT over one res_high_po unit at the unit's temperature (tail_nominal_ua) | above half of nominal |

The tails copy the summer's n-cell, a beta multiplier on its own resistor, so the tail goes as VT
over R. Its raw value spans 3.35 uA (ss_1v55_m40) to 6.41 uA (ff_1v98_125), a factor of 1.9, while
against 1.22 VT/R it stays within 0.88 to 1.15 at every corner of runs/crossings.toml, so a
constant nominal would have left ss in the cold with less margin than the ratio does. With the
tails tied off, the same dcop runs now print live = 0, the tail reading 2e-5 uA against 4.59 uA at
tt.

Measured with the live circuit at mid-scale codes (dcop, extracted core; the other cells from
their schematics):

| Corner | i3_ua | vref_r5_ua | tail_ua | tail_nominal_ua | tail against half its nominal |
|---|---|---|---|---|---|
| tt | 4.009 | 4.004 | 4.599 | 4.589 | 2.00 |
| ss_1v62_m40 | 3.643 | 3.637 | 3.373 | 3.256 | 2.07 |
| ss_1v62_m40, 1.55 V | 3.644 | 3.637 | 3.355 | 3.256 | 2.06 |
| ff_1v98_125 | 4.394 | 4.389 | 6.408 | 6.665 | 1.92 |

I3 lies within 0.25 % of VREF/R5 at every corner of runs/crossings.toml. Over the trim at tt, from -40 to 125 C at
the codes of every search step, the tail stayed within 0.93 to 1.11 of its nominal and I3 within
0.2 % of VREF/R5.
