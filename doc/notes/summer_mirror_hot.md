# The summer's mirror was starved when hot

**Seen.** After trim at fs, 1.98 V with low passives, VREF rose 8.1 mV from 80 to 125 C and the
box TC was 46.6 ppm/C (trim bench, summer of commit 06f365e, signoff sim of a scratch
configuration that adds the skewed corners). dcop at fs, 1.62 V, 125 C, low passives read a
mirror VSG of 118 mV, MX's VSD 107 mV and MXc's 12 mV, and M5 sat 30 mV below its vdsat. At
ff_1v98_125 the VSG was 178 mV and MXc had 24 mV.

**Cause.** The lvt PMOS has a VT of only 0.12 V at fs and 125 C, and the old mirror (W 150, L 4 at
1.7 uA) sat deep in weak inversion, so its VSG was about VT. MX and its cascode MXc must share
that VSG. MXc fell into triode, MX's drain sat below M3's, MX carried less than M3, and the output
side's excess flowed through R4 (design review DR22).

**Fix.** The mirror runs near moderate inversion, and the cascodes are longer.

| Device | Before | After |
|---|---|---|
| M3, MX | W 150, L 4 | W 28, L 10.7 |
| M4 | W 300, L 4 | W 56, L 10.7 |
| M5, MXc, MBP | W 100, L 2 | W 150, L 3 |
| M6 | W 200, L 2 | W 300, L 3 |
| RL | 14 units | 4 units |
| RSA, RSB, RB | 2, 2 and 23 units | unchanged |

RB holds M3, MX and M4 at the same VSD, so MXc only gets what MX leaves of the VSG. With RB at
23 units that VSD is about 215 mV when hot, and the VSG at fs is 365 mV, which leaves MXc 149 mV.
RL was there to give M5 headroom under a small VSG. Four units keep M5 above 100 mV past its
vdsat at every hot corner, and the smaller shift keeps M5 and MXc at similar VSD, so M3 and MX
stay matched (1.5 nA apart at fs, 125 C).

Half the old gate area is enough for matching. gm/Id at 27 C is 11 /V against 18 /V before,
and the source resistors degenerate it less, so the mirror's current error from VT mismatch is
about 0.5 % with either sizing (10.9 mV um for pfet_01v8_lvt). The full area at W 40, L 15 was
tried first. It put the diode's pole near 100 kHz, and the PSRR at 100 kHz at ss_1v62_m40 fell to
29.5 dB, because there it rests on the summer's supply path cancelling the core's (DR31).

The cascodes went from L 2 to L 3 for the PSRR at DC. M3, MX and M4 now run close to vdsat,
so M4 follows its drain, and M6's DIBL moves that drain with the supply while M5's drain does
not. With L 2 the row at ff, 125 C, 1.62 V read 44.8 dB. At W 200, L 4 it read 46.5 dB, but the
cascode gate then held vcp back at start-up and VREF overshot by 12.8 % at tt, -40 C with a 1 us
ramp (startup bench on that trial).

## M4 sits near its vdsat

The headroom table asks 0.10 V above vdsat on each PMOS of the output branch at ff, 125 C,
1.62 V. M6 has 176 mV there, but M4 has only 5 mV (7.6 mV at fs), and this cannot be mended
within the cell. MXc's VSD plus M4's margin equals the VSG less M4's vdsat, which is about 155 mV
at fs, 125 C (VT plus a little), so MXc's 140 mV leaves M4 at most 15 mV. The smaller margin holds
because the three mirror devices sit at the same VSD, so their ratio does not need them deep in
saturation. The trimmed TC below and the PSRR rows show it. M4 has 31 to 36 mV at -40 C.

## Results

Headroom when hot, dcop at 125 C with low passives (signoff sim, scratch configuration for the
skewed corners, ff_1v98_125 from the project's rows):

| Corner | VDD (V) | Mirror VSG (mV) | MX VSD (mV) | MXc VSD (mV) | M5 above vdsat (mV) |
|---|---|---|---|---|---|
| fs | 1.62 | 365.3 | 216.2 | 149.1 | 113.7 |
| fs | 1.98 | 366.9 | 216.9 | 150.0 | 114.8 |
| ff | 1.62 | 422.0 | 209.5 | 212.4 | 180.5 |
| ff | 1.98 | 423.5 | 210.2 | 213.2 | 181.6 |
| tt | 1.62 | 492.5 | 213.5 | 279.0 | 248.3 |
| ss | 1.62 | 564.8 | 217.7 | 347.0 | 317.3 |
| sf | 1.62 | 618.5 | 211.0 | 407.5 | 380.1 |

At ss, -40 C with high passives, at 1.62 V and at 1.55 V, every analog device of the summer is
saturated except the start-up trickle's lower device MS1, which is in triode by design (op with
the live test, scratch copy of a dcop run). The tightest are M3, MX and M4 (31 to 38 mV above
vdsat) and the pair at sf, -40 C, 1.55 V (34 mV, as before).

TC after the two-temperature trim (trim bench, signoff sim, kuijk_core extracted, the other
cells from their schematics):

| Corner | TC (ppm/C) | VREF from 80 to 125 C (mV) |
|---|---|---|
| tt | 2.59 | +0.08 |
| ss_1v62_m40 | 2.39 | 0.00 |
| ff_1v98_125 | 3.35 | +0.51 |
| fs, 1.62 V, low passives | 5.19 | +0.90 |
| fs, 1.98 V, low passives | 5.99 | +1.03 |
| sf, 1.62 V, low passives | 2.87 | +0.10 |
| sf, 1.98 V, low passives | 3.30 | +0.04 |

The other rows at the three locked corners (signoff sim of dcop, psrr, pm_core, pm_boot,
startup, noise and idd, kuijk_core extracted):

| Row | Worst | Where |
|---|---|---|
| psrr_dc | 51.4 dB | ff_1v98_125 |
| psrr_dc_fast_hot_low_supply | 45.9 dB | ff_1v98_125, 1.62 V |
| psrr_100k_stretch | 31.35 dB | ss_1v62_m40 |
| pm_core | 68.0 deg | ff_1v98_125 |
| pm_boot | 65.2 deg | ff_1v98_125 |
| startup | 7.19 us | ss_1v62_m40, -40 C, 1 us ramp |
| startup_overshoot | 0.0034 % | ff_1v98_125, -40 C, 1 us ramp |
| noise_1k | 1.32 uV/rtHz | tt |
| vref_line_cold_1v55 | 0.034 mV | ss_1v62_m40, 1.55 V |

At the skewed corners (psrr at 125 C with low passives and at -40 C with high passives, both
supply ends) the least PSRR at DC is 45.0 dB at fs, 125 C, 1.62 V, and the least at 100 kHz is
31.1 dB at ss, -40 C, 1.55 V. The fs figure is the one to watch: M4 is closest to vdsat there.

The tables above were run on the summer alone, before the bootstrap's resize and the summer's
hold input were added; doc/crossings.md and the README's results hold the whole circuit as it is.

## fs when hot with high passives

**Seen.** make crossings, which also runs fs at 125 C with high passives, reads a mirror VSG of
330 mV there (at least 300), MX 214 mV, MXc 117.5 mV against 140 and M5 86 mV above vdsat
against 100, at 1.62 V and mid-scale codes (dcop, doc/crossings.md). The trim at fs, 1.98 V with
high passives gives 12.3 ppm/C, the most of every process corner (10.8 at 1.62 V), where VREF
falls by 1.3 mV from 110 to 125 C; with low passives it gives 6.9. What sets that fall has not
been split out by a run.

**Cause.** With high passives the mirror carries about a quarter less current, so its VSG is
35 mV lower. MX's VSD is RB's drop, which is PTAT and does not follow the current, so MXc and M5
lose all of it. Between them MXc's VSD and M4's margin get only the VSG less M4's vdsat, about
142 mV at this corner, so no choice of RB meets 140 mV for MXc at fs with high passives while M4
stays at its vdsat with low passives.

**Open.** MX's VSD would have to follow M4's vdsat, for example from a replica of M4 at the same
current density in place of RB's fixed drop. That is not built. The rows summer_mxc_vsd_skewed and
summer_m5_margin_skewed in signoff/pepvgoref_skewed.toml hold the case and stand on the pending
list with these figures.
