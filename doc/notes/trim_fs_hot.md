# The trimmed TC at fs, 1.98 V, 125 C

**Seen.** The trim at fs_1v98_125 gave 46.6 ppm/C, against a limit of 20, while tt_1v62_m40 in the
same run gave 4.1 (make crossings on three corners, trim bench, extracted core, the other cells
from their schematics). The trimmed VREF falls from 1.11417 V at -40 C to 1.11172 V at 50 C, as it
should, and then rises by 8.1 mV from 80 to 125 C (1.11218 to 1.12028 V).

**Cause.** The curve has the shape of the hot rise in the design review's DR22: at fs and 125 C
the summer's lvt mirror has too little VSG for its split diode and its cascode, so the diode side
carries less than the output side and the difference flows into VREF through R4. The mirror was
not probed in this run.

**Fix.** The summer's mirror at about a tenth of its W/L with its gate area kept (DR22). The trim
at all five process corners in make crossings shows whether the rise is gone.

**Result.** make crossings on the circuit of e383339 (summer mirror at W 22, L 13.6 with its
replica bias) trims fs to 6.90 and 7.47 ppm/C with low passives at 1.62 and 1.98 V, and to 12.73
and 14.38 ppm/C with high passives, the most of the 20 corners (doc/crossings.md, trim bench,
extracted core). The TC limit of 20 holds at every corner; the aim of 10 is missed at fs with
high passives.
