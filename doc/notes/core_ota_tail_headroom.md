# Core OTA headroom: the tail at 125 C and the output PMOS at 1.55 V

**Seen.** At ff, 125 C (1.62 and 1.98 V) the tail of the core OTA sat at 161 mV against a vdsat
of 188 mV. The input common-mode floor (pair VGS plus tail vdsat, about 567 mV) lay above VBE2,
which is 0.54 V there.

**Cause.** The tail was four NB units (W 2, L 4), so it ran at the NB unit's current density,
and that unit needs about 0.19 V at 125 C.

**Fix.** The tail takes its own gate line, ntail, from a local bias inside core_ota. One NB unit
sets a PMOS line (pbias), which feeds a tail diode at a tenth of the NB unit's density (W 10,
L 2 at 1 uA), and the tail is four copies of it. NB keeps its meaning. The results below are
from .op on the schematic.

| Corner | Tail drain | Tail vdsat | Pair VGS | Floor below VBE2 |
|---|---|---|---|---|
| ff_rlow_1v62_125 | 155 mV | 83 mV | 385 mV | 72 mV |
| ff_1v98_125 | 154 mV | 84 mV | 386 mV | 70 mV |

**Seen next.** The output PMOS was widened so that it needs less VSG at ss, -40 C, 1.55 V, where
only about 0.40 V is left between VO and VDD. The load mirror's output side, whose VSD equals
that VSG, then came within 30 mV of its vdsat at ff, 125 C.

**Fix.** The load mirror went to W 40, L 10 (vdsat about 0.21 V at ff, 125 C) and the output
PMOS to W 40, L 2, whose VSG there is 0.39 V. At ss_rhigh_1v55_m40 the output PMOS runs at
VSD 0.41 V against a vdsat of 0.10 V, and .op gives VREF = 1.11305 V against 1.11298 V at
ss_1v62_m40.

The dcop bench still prints vref_v = failed at ss_rhigh_1v55_m40. Its 40 us power-up transient
ends with VREF 4.8 mV below the final value and rising, because the r2 switch trees pass about
0.83 V with 1.55 V on their gates and put time constants of tens of microseconds on INN and INP.
VO and VREF settle to the .op values after about 80 us in a scratch copy of the deck.
