# pepvgoref

pepvgoref is a curvature-corrected bandgap reference on SKY130 that biases the CDR and laser driver
of an optical-link transceiver. It is a Kuijk bandgap with VGO extraction: a third diode, Q3, runs
on a current that VREF itself sets (I3 = VREF/R5), so VNL = VBE2 - VBE3 carries a pure T ln T term,
and a summer adds it to the core's output with a gain G = eta - 1. VREF then sits at the VGO of the
pnp_05v5, about 1.11 V, from a 1.62 to 1.98 V supply over -40 to 125 C, after a two-temperature
trim (r5 and r2 at 27 C, r4 at 80 C) that reads only VREF and the analog test pin ATB.

    VREF = VBE2 + (R2/R1)(VBE2 - VBE1) + G (VBE2 - VBE3)

The design follows *Modified Kuijk Bandgap Reference with VGO Extraction* (sections 2.2, 3.2 and
3.3), carried to 1.8 V devices with transistor-level amplifiers in place of the macromodels used
there.

## Block diagram

            VDD ──────┬───────────────┬──────────────────────┬───────────────────┐
      ┌────────┐ NB   │  ┌─────────┐  │ VO  ┌─────────┐ VREF  │  ┌─────────────┐  │
      │  bias  ├──────┼─>│core_ota ├──┼────>│ summer  ├───────┼─>│  bootstrap  │  │
      │ β-mult │ SU   │  │ cascode │  │  ┌─>│ R3, R4  │ 5 pF  │  │ OTA, pass P │  │
      │ +start ├──────┘  │ + kick  │  │  │┌>│ r4 code │       │  │ R5, r5 code │  │
      └────────┘         └──▲───▲──┘  │  ││ └─────────┘       │  └──────┬──────┘  │
                         INP│   │INN  │  ││ VBE2  VBE3        │         │ I3 = VREF/R5
      ┌─────────────────────┴───┴─────┴──┴┴───────────────────┴─────────▼──────────┐
      │ kuijk_core: R2a, R2b, R1 with the r2 tap string and two switch trees,      │
      │ Q1 8x, Q2 1x, Q3 1x pnp_05v5_W3p40L3p40                                    │
      └───────────────────────────────┬──────┬──────┬──────────────────────────────┘
                                  VBE2│  VBE3│    VO│      ┌─────────┐
                                      └──────┴──────┴─────>│ atb_mux ├──> ATB
                                                           └────▲────┘
                                                          atb_sel[1:0]

| Cell | Function |
|---|---|
| kuijk_core | Q1:Q2:Q3 = 8:1:1. R2a (15 units) feeds R1, whose top section is four units in parallel with a string of 127 short pieces. Two levels of lvt transmission gates take the r2 tap to INN: r2[3:0] picks a tap in each group of 16 and r2[6:4] picks the group, decoded by NAND gates in the cell. INP reaches VBE2 through a copy of the same gates, so both inputs see the same switches and the same leakage. A 0.52 pF capacitor from VO to INN closes the loop above the trees' pole. |
| core_ota | Two-stage OTA, nfet_01v8_lvt pair (W 320, L 2, sized for its offset against r2's range) with lvt cascodes on a tail of 4 uA at a tenth of the NB unit's current density, lvt PMOS output stage driving VO. It is compensated through the cascode (current-buffer), so the output PMOS's gate follows VDD above the dominant pole. Its start-up kick is released when the drop across R2b (VO - INP) shows the Q2 branch above about a fifth of nominal, and it pulls the output gate only down to a reference, which limits the kick's current to about 10 uA. |
| summer | Degenerated lvt pair (W 80, L 4) feeding an lvt PMOS mirror (W 22, L 13.6) in moderate to strong inversion, so that its VSG stays above 0.3 V when hot at every process corner, with cascodes on both sides; its diode side is split in two halves so that the cascodes keep their headroom when hot. The cascodes' gate sits one mirror VSG below VDD, from a diode copy of the mirror, so the mirror's VSD follows its vdsat from corner to corner. Its output current flows into VREF through R4 from VO. r4[7:0] trims R3 through a graded ladder whose switches each carry a dummy on the complement gate, so a code step hardly kicks the loop; the decode is at L 1. The tails copy an n-cell with a start-up switch that pulls one NB unit from it until the cell's own copy outruns it; HOLD empties the cell while I3 is low. The PMOS cascode bias runs from NB, so it is up before the tails. |
| bootstrap | Single-stage lvt OTA holding R5 (71 % res_high_po, 29 % res_generic_po) at VREF through an lvt PMOS pass device (W 192, L 4), with a cascoded M = 1 mirror for I3 whose two drains sit alike, each device 0.1 V above its vdsat at both temperature ends. Its compensation capacitor runs from the pass gate to VDD. r5[4:0] trims R5 at its foot. While a 1/16 copy of the pass current, cascoded like the I3 mirror, shows I3 below about half its value, four NB units help the OTA pull the pass gate, and the flag I3_LOW holds the summer off, so VBE3 is up before the summer amplifies VBE2 - VBE3, at power-up and after a supply dip alike. |
| bias | Weak-inversion beta multiplier on res_high_po with its start-up, which a 0.4 pF MIM from VDD also fires when the supply returns from a dip; NB is the gate line of the NMOS unit (W 2, L 4, 1 uA at tt, 27 C), SU the tail current of the kick's sense pair. |
| atb_mux | Three matched transmission gates (nfet_01v8 W 2 L 1, pfet_01v8 W 5 L 0.15) from VBE2, VBE3 and VO to ATB, with their decode at L 1 so that it hardly leaks when hot. Each node sees exactly one gate, selected or not, so VBE2 and VBE3 carry the same load. atb_sel = 0 opens every gate and holds ATB at VSS through a weak NMOS. No static current. |

The leaf cells are xschem schematics in xschem/. Five of them are typed out by a script of their
own beside them (kuijk_core.py, core_ota.py, summer.py, bootstrap.py, atb_mux.py, all built on
schematic.py), and bias.sch is edited as it is. The top level, netlist/pepvgoref.spice, is
hand-written SPICE.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |
| VREF | output | about 1.11 V | reference; drives gates only, 5 pF allowed, source resistance below 160 kOhm |
| ATB | output | 0 to VO | analog test pin for the trim; needs a meter of 1 GOhm or more |
| r2[6:0] | input | static CMOS | R2/R1 tap, 64 at mid-scale, higher code raises VREF |
| r4[7:0] | input | static CMOS | summer gain G, 128 at mid-scale, higher code raises G |
| r5[4:0] | input | static CMOS | I3, 16 at mid-scale, higher code raises I3 |
| atb_sel[1:0] | input | static CMOS | ATB source: 0 none (ATB at VSS), 1 VBE2, 2 VBE3, 3 VO |

VREF is no reference while atb_sel changes: the meter's capacitance is dumped onto the selected
node, and VREF recovers within about 10 us.

VREF is the summer's output node behind R4, about 160 kOhm, and takes quiet gate loads only: the
gates of bias devices whose drains do not swing, 5 pF in all, as every bench loads it. A gate whose
drain switches couples back through its overlap capacitance. A 1 pF gate with 0.2 pF to a drain
that swings 0 to 1.8 V at 1 MHz ripples VREF by 71.7 mV peak to peak at tt (vref_load bench,
`signoff sim signoff/pepvgoref.toml vref_load --corner tt`, extracted core). Switching loads such
as the CDR's and the laser driver's bias need the buffered output, which is later work.

## Trim

The trim reads only VREF and ATB, so the same procedure runs on a tester, with two insertions and
no return to 27 C. model/pepvgoref_model/procedure.py holds it, and the trim bench runs it on the
transistors.

1. At 27 C, r5 is set so that ATB reads the same with atb_sel = 1 (VBE2) and 2 (VBE3).
2. Still at 27 C, r2 puts VREF on the VGO fitted for the process. Steps 1 and 2 repeat until
   neither code moves, at most four passes.
3. VREF at 27 C is recorded at five r4 codes.
4. At 80 C, r4 is picked for the curve that the last r2 correction will give: the correction
   d(c) = VGO - VREF27(c) adds d(c) T1/T0 at 80 C, so the code whose VREF80(c) + d(c) T1/T0 lies
   nearest VGO wins.
5. Still at 80 C, r2 moves by d(c) over the r2 step seen in step 2.

A search that ends at a rail, or r5 and r2 still moving in the fourth pass, fails the part.

## Layout

kuijk_core is drawn by layout/kuijk_core.tcl, a Magic script that places and wires the whole
cell; `make layout` runs it in an empty build/layout and keeps the GDS there (not committed). The
other five cells are not drawn and are simulated from their schematics.

| Part | Drawn as | Size (um) |
|---|---|---|
| bipolar array | 5 x 6 grid of pnp_05v5_W3p40L3p40 at the kit's 6.44 um pitch: Q1 Q1 Q1 Q1 above and below D Q2 Q3 D, in a ring of dummies; metal1 straps over every collector ring, out on all four sides to a metal1 band that joins VSS at both lower corners; each active unit's base on a metal3 line of its own to one point between Q2 and Q3 (doc/pnp_array_resistance.md) | 41.3 x 34.9 |
| resistor array | 39 strips of res_high_po W 1, L 20 in one guard ring, mirrored about the middle R2a unit, end dummies, series links on metal2 tracks above and below | 58.9 x 34.7 |
| tap string and trees | 8 rows: string row (16 units W 2, L 1 sharing heads, 3 um pitch), tree leaves, an n-well with both trees' PMOS, match leaves; group gates at the right | 79.0 x 111.6 |
| decoder | 7 input inverters, 16 NAND4 and 8 NAND3 with their inverters in two mirrored rows, every device L 0.4 (PMOS W 0.42, NMOS W 0.5), outputs on a 1 um metal2 bus into the trees | 58.6 x 12.8 |
| feedforward capacitor | cap_mim_m3_1, 16 x 16 um, INN on the top plate and VO on the metal3 bottom plate, in the corner right of the trees below the channel | 17.9 x 16.4 |

The parts are joined by metal4 risers onto metal3 trunks in a channel between the trees and the
analog row, and the script checks the routed shapes of different nets for spacing before it
writes the GDS. signoff/kuijk_core.toml signs the core off on its own (figures from the same CI
run as the results below, extracted layout): DRC in the kit's KLayout deck and Magic's full
rules, LVS against build/xschem/kuijk_core.spice (932 devices and 279 nets after Netgen's
merging, 14 ports), extraction with capacitance only (2455 fF of wiring), its area (18683 um2,
106.9 x 174.8 um), the r2 step at VO on the extracted core (core_r2 bench, largest 0.515 mV at
27 C over the three corners) and VO at r2 = 64 (1.1119 to 1.1138 V against 1.100 to 1.125 V, a
window that a unit of R1, R2a or R2b in the wrong chain leaves). signoff/pepvgoref.toml's layout
key makes every row of the whole reference simulate this extraction in place of the core's schematic.

![kuijk_core layout](doc/plots/kuijk_core_layout.png)

The picture is drawn from the GDS by doc/plots/layout_png.py (`make layout-png`, which needs
$PYTHON_EXE with the klayout module).

## Results

These figures come from the `signoff run signoff/pepvgoref.toml` that `.ci/run` made on a clean
clone of commit e383339 on 2026-12-26 (spec/table.md of that run). .ci/run took 51 minutes on 8
cores, 50 of them in the spec step and under a minute in the planted faults (4 of 4 caught), and
ended SIGNOFF OPEN with only the model's row open. That is over the 30 minutes CI aims at, and
doc/notes/ci_time.md says why. In every row kuijk_core is simulated from its extracted layout
(capacitance only) and the other five cells from the schematic netlists that xschem writes into
build/xschem; signoff's status column says "on the schematic" because those five are not drawn.
Each row holds at tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 125 C, low R
and C) unless it names its corner. The mismatch rows trim 30 fixed-seed samples at tt, each by
the same procedure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TC after the two-temperature trim, box method, -40 to 125 C | at most 20 | 4.7412 | ppm/C | ss_1v62_m40 | 2.9993 | 4.7412 | met on the schematic |
| worst TC after trim, each fixed-seed mismatch sample trimmed by the procedure, typical | at most 35 | 10.985 | ppm/C | tt sample 23 | 0.19377 | 10.985 | met on the schematic |
| PSRR at DC, 5 pF on VREF | at least 45 | 52.348 | dB | ff_1v98_125 | 52.348 | 62.418 | met on the schematic |
| phase margin of the Kuijk core loop | at least 50 | 68.119 | deg | ff_1v98_125 | 68.119 | 83.385 | met on the schematic |
| phase margin of the bootstrap loop | at least 50 | 57.356 | deg | ss_1v62_m40 | 57.356 | 61.257 | met on the schematic |
| VREF within 1% of final, from the supply reaching 1.62 V; 1 us and 100 us ramps, both temperature ends | at most 30 | 8.0474 | us | ss_1v62_m40 temp=-40 tramp=1e-06 | 3.831 | 8.0474 | met on the schematic |
| supply current, 27 C, 1.8 V, typical | at most 80 | 41.643 | uA | tt | 41.643 | 41.643 | met on the schematic |
| output spot noise at 1 kHz, .noise, typical | at most 3 | 1.32 | uV/rtHz | tt | 1.32 | 1.32 | met on the schematic |
| stretch: TC after trim at typical | at most 8 | 3.2341 | ppm/C | tt | 3.2341 | 3.2341 | met on the schematic (stretch) |
| stretch: PSRR at 100 kHz, 5 pF on VREF | at least 30 | 30.742 | dB | ss_1v62_m40 | 30.742 | 35.366 | met on the schematic (stretch) |
| VREF at 27 C, 1.8 V, trim pins at mid-scale: the core, bootstrap and summer regulate at the bandgap level | at least 1.05, at most 1.3 | 1.1126 | V | tt | 1.1126 | 1.1126 | met on the schematic |
| after trim, \|VREF(27 C) - fitted VGO\| at each corner | at most 1 | 0.16222 | mV | ff_1v98_125 | 0.091243 | 0.16222 | met on the schematic |
| model's trimmed VREF(T) against the transistors run with the model's codes, worst of seven temperatures | at most 0.5 |  | mV |  |  |  | not measured |
| PSRR at DC, fast, 125 C, 1.62 V, low passives, 5 pF on VREF | at least 45 | 45.163 | dB | ff_1v98_125 vdd=1.62 | 45.163 | 45.163 | met on the schematic |
| core OTA tail's drain above its vdsat, fast, 125 C, both supply ends: the input floor below VBE2 | at least 50 | 167.52 | mV | ff_1v98_125 vdd=1.98 | 167.52 | 168.8 | met on the schematic |
| summer's PMOS mirror VSG, fast, 125 C, both supply ends | at least 300 | 485.15 | mV | ff_1v98_125 vdd=1.62 | 485.15 | 487.06 | met on the schematic |
| summer's split diode MX, VSD, fast, 125 C, both supply ends | at least 140 | 253.47 | mV | ff_1v98_125 vdd=1.98 | 253.47 | 253.58 | met on the schematic |
| summer's split-diode cascode MXc, VSD, fast, 125 C, both supply ends | at least 140 | 231.53 | mV | ff_1v98_125 vdd=1.62 | 231.53 | 233.55 | met on the schematic |
| summer's cascode M5, VDS above vdsat, fast, 125 C, both supply ends | at least 100 | 199.6 | mV | ff_1v98_125 vdd=1.62 | 199.6 | 201.91 | met on the schematic |
| VREF's move from 1.62 V down to 1.55 V, slow, -40 C, high passives | at most 1 | 0.063512 | mV | ss_1v62_m40 vdd=1.55 | 0.063512 | 0.063512 | met on the schematic |
| bootstrap pass device MP's VDS above its vdsat, slow, -40 C, r5 at full scale, 1.62 V | at least 100 | 106.75 | mV | ss_1v62_m40 r5code=31 | 106.75 | 106.75 | met on the schematic |
| I3 mirror MP3's VDS above its vdsat, slow, -40 C, r5 at full scale, 1.62 V | at least 100 | 108.95 | mV | ss_1v62_m40 r5code=31 | 108.95 | 108.95 | met on the schematic |
| pass cascode MPC's VDS above its vdsat, fast, 125 C, r5 at full scale, 1.62 V | at least 100 | 117.87 | mV | ff_1v98_125 r5code=31 vdd=1.62 | 117.87 | 117.87 | met on the schematic |
| VREF's peak above its DC value during start-up and after dips to 0 V and 1.0 V, 1 us and 100 us ramps, both temperature ends | at most 10 | 5.1558 | % | ff_1v98_125 temp=125 tramp=1e-06 | 0 | 5.1558 | met on the schematic |
| after trim, \|VREF(27 C) - fitted VGO\| over each fixed-seed mismatch sample, typical | at most 1 | 0.37101 | mV | tt sample 3 | 0.020253 | 0.37101 | met on the schematic |

Over the 30 mismatch samples the trim picked r2 from 22 to 77, r5 from 12 to 17 and r4 from 60 to
125 (doc/notes/r2_range.md has the sizing of the two input pairs that keeps r2 inside its range).
The model row has no bench yet. The untrimmed VREF at mid-scale codes is 1.113 V at tt. The PSRR
at DC at ff, 125 C and 1.62 V has 0.16 dB to spare and the PSRR at 100 kHz stretch 0.74 dB at
ss_1v62_m40, both since the summer's cascode bias became a diode copy of its mirror
(doc/notes/summer_mirror_hot.md). In the same CI run signoff/kuijk_core.toml ended SIGNOFF PASS,
and signoff/pepvgoref_skewed.toml, the kit's fs corner at 1.98 V and 125 C with high passives,
ended SIGNOFF PASS: TC after trim 14.4 ppm/C, VREF 0.14 mV from the fitted VGO, and the summer's
mirror VSG 389.8 mV, MXc 144.7 mV and M5 114.1 mV above its vdsat at 1.62 V.

The crossings of the supply, temperature and passives ranges at all five process corners
(`make crossings`) are recorded in doc/crossings.md, and start-up over 30 mismatch samples in the
cold (`make startup-mismatch`) in doc/startup_mismatch.md; both run on the extracted core, outside
CI. doc/crossings.md was run on the circuit of these results; doc/startup_mismatch.md is from an
earlier circuit (commit 02fb14e), before the start-up bench had its supply dips.

![VREF after trim](doc/plots/vref_trimmed.png)

The plot is drawn by doc/plots/vref_trimmed.py from the trim bench's logs of that CI run.

## Use

Two commands do all the set-up, from a clone with the tools below installed:

    make          # netlists the cells, draws the core and prints VREF from -40 to 125 C at mid-scale codes (tt)
    make test     # netlists, runs the Python tests and signoff run on each configuration in signoff/

`.ci/run` installs the Python packages and any missing system package, then runs `make test` and
prints signoff/pending. Other targets, of which the last three are longer runs outside the test
target:

    make layout             # draws the core into build/layout (make and make test do this too)
    make layout-png         # redraws doc/plots/kuijk_core_layout.png from that GDS
    make crossings          # trim, dcop and psrr at every process corner, supply end and temperature end; loops and start-up at the crossing cases
    make code-steps         # VREF's glitch and settling when r2, r4 or r5 steps by one code
    make idd-codes          # supply current at ff, 1.98 V, 125 C with every code at zero, mid-scale and full scale
    make startup-mismatch   # startup over 30 mismatch samples at ss_1v62_m40, -40 C
    make array-resistance   # resistive extraction of the bipolar array's ground, doc/pnp_array_resistance.md

Each sweep writes its record, doc/crossings.md or doc/startup_mismatch.md, through doc/records.py from
the run folders it leaves in build/. The array's record, doc/pnp_array_resistance.md, is written by
doc/pnp_array_resistance.py, which draws the array before its ground straps from the layout script
at an earlier commit, so it needs the git history.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/kuijk_core.toml` and `signoff run signoff/pepvgoref.toml`. Only SIGNOFF PASS, the last line of each, is signed off. |
| ngspice 45 with libngspice | every bench; the trim bench drives one ngspice session through libngspice |
| xschem | netlists the leaf cells |
| Magic 8.3 and Netgen | draw the core (`make layout`); signoff runs them for DRC, LVS and extraction |
| Python 3 with numpy and pytest | the trim bench, the measurement code in model/ and its tests |
| SKY130 under $PDK_ROOT | devices and corners |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, their symbols, xschemrc and the scripts that type out five of them |
| netlist/ | the top level |
| layout/ | the Magic script that draws kuijk_core |
| benches/ | ngspice decks, one for each row's bench |
| model/ | the trim bench and the measurement code (VGO fit, box TC, trim picks, settling time) |
| signoff/ | the configurations (the whole reference and the drawn core), the locked limits and the pending list |
| runs/ | configurations for the longer runs outside CI: the crossings and start-up over mismatch |
| tests/ | pytest tests, tests/cases/ (inputs written here) and tests/faults/ (planted bugs) |
| doc/ | design review table, design notes (doc/notes/), the records of the longer runs and the plots |
