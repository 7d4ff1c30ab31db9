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

**Fix.** RB and its diode MBP are gone. vcp now comes from MD, a diode-connected copy of the
mirror device at the mirror's current density and source drop, fed from NB by MBN and MBNc as
before. MD sits one mirror VSG below VDD, so M4's VSD becomes the mirror's VSG less the cascode's
VSG. Both are lvt VSGs at nearly the same current, so M4's margin above vdsat moves much less
between corners than RB's PTAT drop did. The mirror also went to a lower W/L at the same gate
area, which adds about 19 mV to VSG less vdsat at fs, 125 C. gm/Id falls with the W/L, so the
current matching is no worse than with W 28, L 10.7.

| Device | Before | After |
|---|---|---|
| M3, MX | W 28, L 10.7 | W 22, L 13.6 |
| M4 | W 56, L 10.7 | W 44, L 13.6 |
| RB, MBP | 23 units, W 150, L 3 | removed |
| MD | none | W 23.3, L 13.6, source through RSD (4 units) |
| M5, MXc, M6, RL, RSA, RSB, MBN, MBNc | | unchanged |

MD is 6 % wider than M3 because NB gives it 3 to 7 % more current than M3 carries (1.03 times
at ff, 125 C with low passives, 1.066 times at fs, 125 C with high passives). That spread is
also what MD cannot follow. M4's margin at fs with high passives is 15 mV above the one at ff
with low passives, against 24 mV with RB. A VT mismatch between MD and M3 (0.9 mV for one
sigma at these sizes) moves M4's VSD one for one. An error in MBN's current moves it by 1.3 mV
per percent, through MD's VSG, where the same error moved RB's drop by 2.5 mV per percent.

### Attempts

Every attempt below was run by ngspice on the dcop and psrr decks of a signoff sim run (the
dcop of signoff/pepvgoref_skewed.toml, and dcop and psrr of signoff/pepvgoref.toml at
ff_1v98_125 and ss_1v62_m40), with the summer's subcircuit edited in the deck's netlist. The
summer is from its schematic and kuijk_core is extracted. MXc and M5 are read at fs, 125 C, high
passives, 1.62 V; M4 and M6 above their vdsat at ff_1v98_125, 1.62 V; PSRR at 100 kHz at
ss_1v62_m40 and at DC at ff_1v98_125, 1.62 V. The limits are 140 mV, 100 mV, 30 dB and 45 dB.

| # | Change | MXc VSD (mV) | M5 above vdsat (mV) | M4 above vdsat, ff (mV) | M6 above vdsat, ff (mV) | PSRR 100 kHz (dB) | PSRR DC, ff (dB) |
|---|---|---|---|---|---|---|---|
| 0 | before (RB 23 units, mirror W 28, L 10.7) | 117.5 | 86.0 | 5.3 | 176.6 | 31.32 | 46.08 |
| 1 | RSA, RSB 6 units, RB 31 units | 130.7 | 99.5 | 7.2 | 90.8 | | |
| 1b | RSA, RSB 3 units, RB 25 units | 120.8 | 89.5 | | | 31.02 | 45.97 |
| 2 | mirror W 24, L 12.5, RB 26 units | 121.0 | 89.6 | 10.7 | 144.4 | 30.95 | 45.87 |
| 2b | mirror W 20, L 15, RB 30 units | 125.5 | 94.1 | 16.7 | 101.5 | 30.42 | 44.53 |
| 3 | triode replica MR, mirror W 28, L 10.7 | 136.0 | 105.3 | 2.7 | 179.0 | 31.25 | 45.94 |
| 3b | triode replica MR, mirror W 24, L 12.5 | 141.1 | 110.5 | 9.2 | 145.8 | 30.89 | 45.81 |
| 3c | cascode gates on g, no bias branch | 133.7 | 103.0 | 4.9 | 177.0 | 29.45 | 46.06 |
| 4 | diode replica MD, mirror W 28, L 10.7 | 133.4 | 102.6 | -0.8 | 182.3 | 31.34 | 45.73 |
| 5 | diode replica MD, mirror W 22, L 13.6 | 144.7 | 114.1 | 4.7 | 133.2 | 30.74 | 45.16 |

1. Body effect. Larger source resistors, with RB grown by the same drop, raise the mirror's VT
   by only 0.23 mV per mV of drop (VSG up 18.6 mV for 82 mV more drop). M4, M6 and the source
   drop share VDD - VREF, 0.50 V at 1.62 V, so M6 fell to 91 mV above vdsat before MXc reached
   140 mV. One more unit alone (1b) cost 0.3 dB at 100 kHz. Dropped.
2. Lower W/L at the same area. VSG less vdsat grows by about a third of the added VSG, but
   vdsat grows as well, most at ff with low passives, and RB must cover it there. The gain at fs
   is then a few mV, while M6's margin, the PSRR at DC at ff and at 100 kHz fall. For W 14,
   L 21.4 ngspice finds no pfet_01v8_lvt model bin. Dropped as the only change.
3. A replica MR of the mirror in triode, its gate on a diode MD at the mirror's density, MR's
   drain feeding MBP, sized so that MR carries 95 to 96 % of what it would in saturation. It
   tracks vdsat (M4 8 mV apart between the two corners), but it works at the knee, where 1 % of
   current ratio between MR and MD moves MX's VSD by 13 mV. That ratio rests on two small NB
   sinks and a device pair, so mismatch would undo the margin. Tying the cascode gates to g
   (3c) tracks as well with no ratio at all, but their gates load the diode node and the PSRR at
   100 kHz fell below 30 dB. Dropped.
4. A plain diode MD in place of RB and MBP, described under Fix. With the old mirror MXc still
   lacks 7 mV at fs, and M4 sits just below vdsat at ff.
5. MD with the mirror at W 22, L 13.6 and MD at W 23.3, the W set for M4 about 5 mV above
   vdsat at ff as before. Kept.

### Results

From signoff sim with the committed summer (schematic), kuijk_core extracted:

| Row | Corner | Value | Before |
|---|---|---|---|
| summer_mirror_vsg_skewed | fs_1v98_rhigh, 1.62 V | 389.8 mV | 330.2 mV |
| summer_mxc_vsd_skewed | fs_1v98_rhigh, 1.62 / 1.98 V | 144.7 / 146.5 mV | 117.5 / 118.1 mV |
| summer_m5_margin_skewed | fs_1v98_rhigh, 1.62 / 1.98 V | 114.1 / 116.3 mV | 86.0 / 87.0 mV |
| summer_mirror_vsg_hot | ff_1v98_125, 1.62 V | 485.2 mV | 421.9 mV |
| summer_mx_vsd_hot | ff_1v98_125, 1.62 V | 253.6 mV | 209.5 mV |
| summer_mxc_vsd_hot | ff_1v98_125, 1.62 V | 231.5 mV | 212.4 mV |
| summer_m5_margin_hot | ff_1v98_125, 1.62 V | 199.6 mV | 180.4 mV |
| psrr_dc_fast_hot_low_supply | ff_1v98_125, 1.62 V | 45.16 dB | 46.08 dB |
| psrr_dc | ff_1v98_125 | 52.35 dB | 51.81 dB |
| psrr_100k_stretch | ss_1v62_m40 | 30.74 dB | 31.32 dB |
| vref_line_cold_1v55 | ss_1v62_m40, 1.55 V | 0.064 mV | 0.040 mV |
| tc_trimmed_skewed | fs_1v98_rhigh | 14.40 ppm/C | 12.87 ppm/C |
| vref_trimmed_skewed | fs_1v98_rhigh | 0.144 mV | 0.019 mV |
| tc_trimmed | tt | 3.23 ppm/C | not rerun |
| startup | tt, -40 C, 1 us ramp | 7.10 us | 6.98 us |
| startup_overshoot | tt, -40 C, 1 us ramp | 7.20 % | 6.50 % |
| startup_overshoot | tt, worst of both ramps and ends | 7.30 % (-40 C, 100 us ramp) | |

The runs are dcop of signoff/pepvgoref_skewed.toml, dcop and psrr of signoff/pepvgoref.toml at
ff_1v98_125 and ss_1v62_m40, trim of both configurations (fs_1v98_rhigh, tt) and startup at tt,
all with --samples 0. The "before" figures are the same benches on the summer of commit d250bcb
(startup only at -40 C with the 1 us ramp).

The cost is PSRR. M4 now takes 44 mV more VSD at ff, 125 C, which comes out of M6, and the
PSRR at DC at ff, 1.62 V is 0.9 dB lower, 0.16 dB above its row. The lower W/L costs 0.6 dB of
PSRR at 100 kHz at ss_1v62_m40 (attempt 4, with the old mirror, reads 31.34 dB). At ss_1v62_m40 and 1.55 V
(edited deck as in the attempts) M1 and MC1 are 130 and 116 mV above vdsat, and M4 is 46 mV.

The trimmed TC at fs_1v98_rhigh rose from 12.87 to 14.40 ppm/C. VREF still falls by 1.41 mV from
110 to 125 C (1.34 mV before) with MXc and M5 now inside their rows, so that fall is not set by
the summer's headroom. The rest of the rise is a higher cold end, 0.83 mV above VREF at 80 C at
-40 C against 0.69 mV before. At start-up the dip to 0 V at tt, -40 C sets the overshoot, and it
grew from 6.50 to 7.20 % with the 1 us ramp.

The start-up figures above were run with the summer's mirror hold MHP and before the bias
restart of doc/notes/supply_dip.md. In the CI run of e383339, with both changes, the worst
overshoot at the locked corners is 5.16 % (ff_1v98_125, 125 C, dip to 1.0 V) and the longest
settling 8.05 us (ss_1v62_m40, -40 C, 1 us ramp); the trimmed TC is 3.2 ppm/C at tt, 4.7 at
ss_1v62_m40, 3.0 at ff_1v98_125 and 14.4 at fs_1v98_rhigh.
