Design review
=============

The plan of pepvgoref was reviewed before circuit work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. Each finding below is fixed
in the circuit unless the table says otherwise, and each names the bench or run that covers it.
A finding whose test needs the error and noise model stays on the pending list until that model
exists. Rows P1 and P2 are faults that the project's own start-up runs found after the second
review.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 27 C: with the Q1-side tap on INP the core loop gain is +0.099 A, so VO latches.
     - high
     - The Q1-side tap drives INN and the Q2 node drives INP; OUT rises with INP.
     - pm_core prints the sign of the low-frequency loop gain (loop_sign) and gives no margin
       for a positive loop; dcop prints the core branch current. The planted fault
       swapped_core_inputs undoes the fix and must fail vref_untrimmed_typ.
   * - DR2
     - r2 could not be built at its step on two R1 units, and six bits of r2 or five of r4
       gave steps above half of vref_trimmed.
     - high
     - r2 taps an interpolating string of 127 short units laid across a section of four R1 units
       in parallel, chosen by a 7-bit switch tree; r4 has six bits with graded segments.
       Seven bits at 0.8 mV cannot span +-60 mV, so the r2 range is about +-39 mV at steps of at
       most 0.66 mV (schematic: a behavioural-amplifier run of the core and the trim bench's
       printed steps; see the note on the r2 range).
     - The trim bench prints the step on each side of every chosen code. The model's full code
       sweep and the model test with r2's leftover error at half a step need the model: pending.
   * - DR3
     - Trimming r4 onto VGO at 80 C turns r2's leftover error into a box of about 3 epsilon.
     - high
     - At 27 C VREF is tabled at five r4 codes after r5 and r2 have settled. At 80 C r4 is
       picked so that VREF80(c) + d(c) T1/T0 lies nearest VGO, where d(c) = VGO - VREF27(c) is
       the correction that r2 then makes, and r2 moves by d(c) over its recorded step
       (model/pepvgoref_model/procedure.py).
     - The trim bench at every corner and over 30 mismatch samples; tests/test_procedure.py
       runs the five steps on a stand-in chip. The model test with epsilon at half an r2 step is
       pending with the model.
   * - DR4
     - A large r2 move shifts I2 and undoes r5.
     - medium
     - r5 and r2 are repeated at 27 C until neither code changes (at most four passes).
     - The trim bench prints passes at every corner and sample. A search that still moves r5 or
       r2 in the fourth pass raises an error, so the bench gives no figure for that part.
   * - DR5
     - The summer's output current through R4 set PSRR near 17 dB.
     - high
     - Degenerated lvt pair with NMOS and PMOS cascodes on both mirror sides, so the output
       current does not follow VDD.
     - psrr at every corner prints VREF's and VO's supply sensitivity apart.
   * - DR6
     - A kick released at a fixed VO threshold hovers in the Kuijk dead zone at -40 C.
     - high
     - The kick in core_ota is released by the drop across R2b, which is the Q2 branch current,
       once it passes about a fifth of nominal. Benches refuse a figure when the branch current
       is under 0.8 uA.
     - startup at every corner, both temperature ends and both ramps, and the recorded run at
       ss_1v62_m40, -40 C over 30 mismatch samples with offsets of both signs
       (doc/startup_mismatch.md, extracted core, after L5): every sample live, at most 8.64
       us, overshoot at most 2.40 % (8.34 % before L5, 9.74 % in the first run on the
       schematic).
   * - DR7
     - A crossing measure at 1.62 V misses at ss, and a first entry into the band reads short
       after an overshoot.
     - medium
     - t0 = tramp min(1, 1.62/vdd); the figure is the last exit from the 1 % band after t0,
       never below 0.
     - startup at every corner; tests/test_settle.py checks the measurement on a waveform with an
       overshoot and a known answer.
   * - DR8
     - The core OTA reaches VREF with a noise gain of about 11.5, and the I3 mirror's noise was
       missing from the budget.
     - medium
     - The I3 pass and mirror devices run in strong inversion; the core OTA pair is large.
     - noise prints each block's share and the largest devices at 1 kHz.
   * - DR9
     - Kit and operating-point numbers were off (res_high_po TC, VO at -40 C, r5's top switch).
     - low
     - Tables corrected; R5 is 29 % res_generic_po by value; r5's top switch sits near 0.26 V.
     - The model's block simulations of resistor TC are pending with the model.

Second review
-------------

The first circuit was then read and simulated at mid-scale codes by reviewers who ran the
project's own benches at held-out corners, and the changed plan was worked by hand once more.
Each case was reproduced here before it was mended, with the run named in the last column.
Figures are from the schematic netlists. Cases I1 to I3 came from a further reading of the plan with
no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - ff, 1.62 V, 125 C, low passives: PSRR at DC 37.0 dB. The summer's mirror ran at 266 mV
       overdrive, leaving its PMOS 35 to 37 mV above vdsat, and the I3 mirror's drains sat at VREF
       and VBE3.
     - high
     - Summer mirror in weak inversion with a split diode side and cascodes on both sides, a
       cascoded bias cell, and a cascoded I3 mirror whose drains sit alike. 49.5 dB there in
       the CI run of 2026-12-25, after the start-up changes (50.0 dB before them, with the
       summer at 2.3 mV/V and the bootstrap at 0.35 mV/V); 49.4 dB in the CI run of 02fb14e
       (extracted core, after L5), and at least 48.5 dB at the crossings. Since the summer's
       cascode bias became a diode copy of its mirror, 45.16 dB at ff_1v98_125, 1.62 V in the CI
       run of e383339 and at the crossings (doc/crossings.md).
     - Project row psrr_dc_fast_hot_low_supply (psrr at ff_1v98_125 with vdd 1.62); psrr at every
       crossing in doc/crossings.md.
   * - DR11
     - ff, 125 C: the core OTA's tail in triode (drain 161 mV against vdsat 188 mV), so the input
       floor lay above VBE2.
     - high
     - The tail runs at a tenth of the NB unit's current density from a local bias, and the pair
       is W 320, L 2 (doc/notes/core_ota_pair_crossings.md, doc/notes/r2_range.md): 167.5 to
       168.8 mV of margin at ff_1v98_125 at both supply ends (signoff sim of dcop, 2026-12-26),
       and at least 128.5 mV at the crossings (doc/crossings.md), extracted core.
     - Project row core_ota_tail_margin_hot: dcop prints tail_margin_mv at ff_1v98_125 at 1.62
       and 1.98 V, at least 50 mV.
   * - DR12
     - ss, -40 C: VREF 21 % high at 1.56 V; the r2 trees' nfet_01v8 switches were subthreshold
       (1.4 MOhm a path).
     - high
     - Two-level trees of lvt transmission gates, decoded in the cell, with the INP copy alike.
       VREF moves 0.028 mV from 1.62 to 1.55 V there in the CI run of 2026-12-25 (schematic),
       0.039 mV in the CI run of 02fb14e (extracted core). The hot rise at ff that was put down
       to the gates' leakage came from the summer's mirror (DR22).
     - Project row vref_line_cold_1v55 (dcop at ss_1v62_m40 with vdd 1.55, at most 1 mV, both
       points live).
   * - DR13
     - tt: PSRR at 100 kHz 16.8 dB, the core OTA's Miller capacitor tying VDD across its output
       PMOS.
     - medium
     - Current-buffer compensation through a cascode in the core OTA, and the bootstrap's
       capacitor from the pass gate to VDD. 27.7 to 30.3 dB at the locked corners on the
       schematic. On the extracted core it read 32.3 to 36.7 dB there (CI run of 2026-12-25 on
       the drawn core); since the core OTA's pair and CFF grew four times (L5) it reads 30.3 dB
       at ss_1v62_m40 and at least 30.25 dB at the crossings, with 29.8 dB when the pair was
       W 160, L 4. With the summer's mirror at W 22, L 13.6 it reads 30.74 dB at ss_1v62_m40 (CI
       run of e383339) and at least 30.48 dB at the crossings (ss, 1.55 V, -40 C;
       doc/crossings.md). A 1.62 to 1.98 V step in 1 us moves VREF 8.5 mV instead of
       58 mV (tt, block run, before L5).
     - psrr_100k_stretch, met on the extracted core; pm_core and pm_boot at every corner.
   * - DR14
     - ss, 1.62 V, -40 C, 1 us ramp: the kick held VO near the rail and VREF overshot 40 %.
     - medium
     - The kick pulls gate2 through a stop transistor to a reference, so the output PMOS carries
       about 10 uA while it acts; the bias start-up no longer overshoots NB.
     - Project row startup_overshoot: startup prints vref_overshoot_pct at every corner, both
       ramps and both temperature ends, at most 10 %.
   * - DR15
     - ff, 1.62 V, -40 C and ss_1v62_m40: failed stepping fell back to a transient operating
       point that held PWL trim pins at code 0.
     - high
     - Trim pins are VCVS levels from VDD with no transient function, benches carry a nodeset on
       VREF and VO, and one file (benches/op_live.spice) runs every operating point and prints
       the codes read back from the pins.
     - Every bench prints r2_code, r4_code, r5_code, atb_sel_code and live; tests/test_live.py.
   * - DR16
     - tt, core OTA inputs swapped: idd and startup still printed figures.
     - high
     - One live test in benches/op_live.spice: the Q2 branch above 0.8 uA from R2b's drop over
       14.5 units of a unit resistor simulated at the bench's corner and temperature, VREF inside
       1.05 to 1.30 V and INP - INN within 5 mV. The trim bench sends the same lines to its
       session. idd and startup also require the transient to end within 0.1 % of the live
       operating point, and run no ramp from a point that is not live.
     - Faults swapped_core_inputs, swapped_core_inputs_idd and swapped_core_inputs_startup;
       tests/test_live.py with dead, latched and offset stand-ins.
   * - DR17
     - The trim read VBE2 and VBE3 inside the core, aimed r4 at a reading its own change made
       stale, and printed a TC after a search had ended at a rail.
     - high
     - atb_mux and the ATB and atb_sel[1:0] pins; model/pepvgoref_model/procedure.py runs the
       five steps from VREF and ATB alone and raises on a rail or on r5 and r2 still moving in
       the fourth pass.
     - The trim bench at every corner and over 30 samples; project row vref_trimmed_mismatch;
       tests/test_procedure.py with a stand-in chip.
   * - DR18
     - A start-up that ends on a plateau read as settled.
     - medium
     - The final value is the operating point at the same codes, temperature and supply, taken
       in the same deck with a nodeset, and the record must end within 0.1 % of it.
     - startup at every corner; tests/test_startup_post.py with a plateau case; the recorded
       run over 30 samples at ss_1v62_m40 (doc/startup_mismatch.md).
   * - DR19
     - Edits to the trim and start-up scripts failed no test.
     - medium
     - The procedure, the trim bench's figures and the start-up figures sit behind functions
       driven by a stand-in chip and synthetic records.
     - tests/test_procedure.py, tests/test_trim_bench.py, tests/test_startup_post.py,
       tests/test_live.py.
   * - DR20
     - A core offset of 2.4 sigma railed r4 at +-25 % of G.
     - high
     - r4 spans 0.49 to 1.53 of G at mid-scale in eight bits; the core OTA's offset sigma is
       0.41 mV over the 30 samples since its pair grew (L5; a one-off operating-point run at
       mid codes, tt, extracted core, described in doc/notes/r2_range.md).
     - The mismatch trim run (a code at a rail fails the bench); tests/test_procedure.py with a
       core error of +-24 mV.
   * - DR21
     - Half an r4 step at 1.5 % cost 2.4 ppm/C.
     - low
     - Graded eight-bit R3 ladder: the largest step is 0.636 % of G at mid-scale (0.77 % of the
       local G in the lowest quarter of codes, where the absolute step is smaller).
     - The trim bench prints r4's steps on both sides of its code.
   * - I1
     - The r5 step read VBE2 and VBE3, which no pin brought out; nulling VREF's move against r4
       instead lands on a point set by the summer's offset.
     - high
     - As DR17: VBE2 and VBE3 through matched gates of atb_mux, read in turn under the same
       meter.
     - As DR17.
   * - I2
     - r4 trimmed onto a 27 C reading that its own change makes stale: 32 ppm/C with a 3 mV
       summer offset.
     - high
     - VREF at 27 C is tabled against five r4 codes, and r4 is picked at 80 C for the curve that
       the last r2 correction gives.
     - tests/test_procedure.py with a 3 mV summer offset of each sign and a core error of each
       sign.
   * - I3
     - The start-up bench took any flat VREF as final.
     - medium
     - As DR18.
     - As DR18.
   * - P1
     - ss_1v62_m40, -40 C, 100 us ramp: the summer's n-cell held a low state up to about 1.26 V
       and then jumped, and VREF overshot by 15.9 % (startup,
       schematic).
     - high
     - The cell's cascode takes its gate from a diode in the cell's own branch, not from the
       NMOS cascode bias, and a start-up switch pulls one NB unit from the cell until the cell's
       own copy outruns it (doc/notes/start_up_order.md).
     - startup at every corner, both ramps and both temperature ends; the crossings in
       doc/crossings.md.
   * - P2
     - tt and ff_1v98_125, -40 C, 1 us ramp: VREF overshot by 50 to 56 % (startup, schematic).
       The summer was on before the bootstrap had slewed its pass gate, and amplified the
       missing VBE3.
     - high
     - The summer's PMOS cascode bias runs from NB; the bootstrap adds four NB units to the pull
       on its pass gate while a copy of the pass current shows I3 below about half its value.
     - Project row startup_overshoot at every corner; the crossings in doc/crossings.md.

The drawn core
--------------

kuijk_core was then drawn by layout/kuijk_core.tcl and put back into the whole circuit. The
rows below are what the plan asked of the drawing, with the check that holds each. Figures are
from the extracted core (capacitance only) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every row ran on the core's schematic with estimated wire loads on VO, INN, INP, VBE2
       and VBE3; nothing about the core's matching or its real parasitics was simulated.
     - high
     - The core is drawn: a 5 x 6 grid of pnp_05v5_W3p40L3p40 with Q2 and Q3 side by side at
       the centre, Q1's eight units in the rows above and below and a ring of dummies; the 37
       R1, R2a, R2b units in one row, mirrored about the middle unit, with an end dummy each
       side; the tap string above its tree rows, one tap per leaf column; the decoder below;
       the 16 x 16 um feedforward MIM in the corner right of the trees. The wire loads are gone
       from the schematic, and every row of signoff/pepvgoref.toml runs on the extraction.
     - signoff/kuijk_core.toml: drc (KLayout deck and Magic's full rules), lvs, pex,
       core_area (figures in the README's layout section, from the CI run it names).
   * - L2
     - The tap string is not interdigitated with R1, R2a and R2b as the plan draws it.
     - low
     - Listed, not changed. Each of its 127 taps must reach its own leaf, so the string is laid
       in rows right above the tree rows, and its units (W 2, L 1) are of another size than
       the R1 and R2 unit. It only sets the step across the R1s section; a constant ratio
       error there is absorbed by r2 at 27 C, and both are res_high_po, so their TCs track.
     - r2_step_at_vo in signoff/kuijk_core.toml: every step positive, the largest 0.515 mV
       against 0.56 at all three corners, 27 C (same CI run, extracted layout).
   * - L3
     - LVS merges series resistors and does not compare resistor bodies, so a unit drawn in the
       wrong chain, or a tap string that skips a unit, could pass.
     - medium
     - For the string: the core's own bench finds VO where INP equals INN at codes across
       every group boundary, at both ends and at mid-scale, and fails unless every code is live
       and reads back and every step is positive. For R1, R2a and R2b: the row vo_mid_code
       holds VO at r2 = 64 inside 1.100 to 1.125 V. The three corners give 1.1119 to 1.1138 V
       on the extracted core; with one R2a unit short VO read 1.0718 V, and with one R2a unit
       moved into R1's foot 0.946 V (core_r2 at tt on edited copies of the schematic netlist,
       2026-12-26).
     - r2_step_at_vo and vo_mid_code (core_r2 bench) and tests/test_core_r2.py, whose stand-in
       core has known steps, a falling step and a dead branch.
   * - L4
     - A Q1 unit left off its emitter strap is a slip that no simulation of the schematic can
       see.
     - medium
     - Planted as tests/faults/q1_unit_open.patch.
     - The fault q1_unit_open in signoff/kuijk_core.toml, caught by lvs.
   * - L5
     - The mismatch samples drawn on the extracted core: tt sample 22 needs VREF about 30 mV
       below its mid-code value, and r2 ends at code 0 (trim bench, CI run of 2026-12-25 on the
       drawn core).
     - high
     - The core OTA's offset through its noise gain was 9.8 of VREF's 10.9 mV sigma at mid
       code. Its input pair went from W 80, L 2 to W 320, L 2 and the summer's from W 40, L 2
       to W 80, L 4, both four times the area; CFF and Cinp went from 8 x 8 to 16 x 16 um to
       keep pm_core (doc/notes/r2_range.md, doc/notes/core_loop_phase_margin.md). Over the same
       30 samples every trim ends inside its ranges, r2 from 20 to 84 (sigma 13.9 codes), TC at
       most 9.38 ppm/C and VREF at most 0.261 mV from VGO (signoff sim trim at tt, 30 samples,
       extracted core, 2026-12-25).
     - tc_trimmed_mismatch and vref_trimmed_mismatch (trim bench, 30 samples).


Third review
------------

The drawn core was then read and rerun by reviewers at corners and events that the locked file
leaves out: the kit's skewed process corners, supply dips, the array's ground, mode changes and
the current budget. Each case was reproduced here before it was mended, unless the row says it
was an estimate. Figures are from the extracted core with the other cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - fs, 1.98 V, 125 C, low passives: TC after trim 46.6 ppm/C, VREF rising 8.1 mV from 80 to
       125 C (trim bench, before the fix). The summer's lvt mirror (W 150, L 4) had a VSG of
       118 mV at fs, 125 C, MXc 12 mV of VSD, so MX carried less than M3 and the excess flowed
       through R4.
     - high
     - Mirror at W 22, L 13.6 in moderate to strong inversion, cascodes at L 3, RL at 4 units,
       and the cascodes' gate from MD, a diode copy of the mirror, in place of a resistor drop,
       so that M4's VSD follows its vdsat (doc/notes/summer_mirror_hot.md, which records the
       attempts). At fs, 125 C with high passives, 1.62 V, the VSG is 389.8 mV, MXc has 144.7 mV
       of VSD and M5 114.1 mV above vdsat (CI run of e383339). TC after trim 14.4 ppm/C there,
       so the aim of 10 is missed at that corner; doc/crossings.md has the other corners.
       doc/notes/tree_leakage.md says where the hot rise came from.
     - Trim at every process corner at both supply ends in doc/crossings.md; signoff/
       pepvgoref_skewed.toml holds the trim and the mirror's headroom at fs, 1.98 V with high
       passives in CI; rows summer_mirror_vsg_hot, summer_mx_vsd_hot, summer_mxc_vsd_hot and
       summer_m5_margin_hot at ff_1v98_125.
   * - DR23
     - ss_1v62_m40, -40 C: a dip of the supply to 0 V for 2 us (100 ns edges) overshot VREF by
       25.6 % (startup bench with the dips, before the fix). The pass gate comes back near VDD
       with I3 at zero while VBE2 is up, and the summer amplifies the missing VBE3.
     - high
     - The bootstrap's I3-low sense, cascoded like the I3 mirror so that it reads I3 itself,
       drives an inverter whose output I3_LOW holds the summer's n-cell off (MH on the tails'
       gate) whenever I3 is below about half its value, after a dip as at power-up. At sf,
       1.62 V, -40 C the dip to 0 V still overshot by 33.1 %: the bias multiplier restarted
       only after 1.5 us, and VO ran up meanwhile. A 0.4 pF MIM from VDD to the bias cell's
       start-up node (Cstart) now restarts it as the supply returns, and that case overshoots by
       1.93 %, and no crossing case overshoots by more than 6.98 % (doc/crossings.md;
       doc/notes/supply_dip.md also records why a hold on the summer's mirror gate was tried and
       taken out).
     - The startup bench runs the ramp and then dips to 0 V and to 1.0 V for 2 us in every
       case, so the rows startup and startup_overshoot judge the worst of the three events;
       make crossings runs it at the crossing cases.
   * - DR24
     - The 30 collector rings joined only in local interconnect, one of four VSS pads routed;
       estimated 130 uV from Q2's base to Q1's average at ff, 125 C.
     - medium (estimated)
     - Metal1 straps over every collector ring into a VSS band around the array, joined to the
       VSS trunk at both lower corners; each active base on its own metal3 line to a star point.
       The resistive extraction found the estimate high: 6.07 uV before the straps, 1.20 uV
       after (Q2 - Q3: 0.47 and 0.32 uV).
     - `make array-resistance`, recorded in doc/pnp_array_resistance.md (Magic extresist of the
       array alone at ff_1v98_125 currents, outside CI); lvs and drc in
       signoff/kuijk_core.toml.
   * - DR25
     - The feedforward MIM's bottom plate, 293 um2 of metal3 over field, sat on INN.
     - low (estimated)
     - Bottom plate on VO, top plate on INN. INN's capacitance to VSS fell from 15.7 to 9.5 fF
       and its wiring total from 61.1 to 55.0 fF (extraction of kuijk_core before and after).
     - The extraction that every row runs on; pm_core.
   * - DR26
     - The summer's M5 34 to 40 mV above vdsat at ff, 125 C; the bootstrap's MP and MP3 26 and 28
       mV above vdsat at ss, -40 C with r5 at full scale, 1.62 V.
     - medium
     - M5 gets its margin from the mirror's larger VSG (114.1 mV at fs, 125 C with high
       passives, 199.6 mV at ff, 125 C). MP and MP3 at W 192, L 4 with MPC and MP3C at W 192,
       L 2 and 33 units of cascode bias: MP 106.8 mV, MP3 109.0 mV at ss, -40 C, r5 = 31, and
       MPC 117.9 mV at ff, 125 C, 1.62 V (CI run of e383339; doc/notes/bootstrap_margins.md).
     - Rows summer_m5_margin_hot, boot_pass_margin_cold, boot_mirror_margin_cold and
       boot_cascode_margin_hot (dcop), and summer_m5_margin_skewed at fs_1v98_rhigh.
   * - DR27
     - ff, 1.98 V, 125 C: minimum-length decoders leaked 5 to 7 uA in the summer and 5 to 7 uA
       in the core, so the supply current moved by over 20 % over the codes.
     - medium
     - Every decode and driver device at L 0.4 in the drawn core, L 1 in the summer and in
       atb_mux (doc/notes/r4_decode_leakage.md, doc/notes/core_layout.md). The core's own
       supply current is 4 nA at every r2 code. Supply current 56.5, 58.5 and 60.8 uA with every
       code at zero, mid-scale and full scale, within 4 % of mid-scale.
     - `make idd-codes`, recorded in doc/idd_codes.md.
   * - DR28
     - tt: r4 127 to 128 with 1 ns edges through 1 kOhm kicked VREF by 46.6 mV for 4.6 us.
     - medium
     - Slower gate edges made the kick larger, because it is the charge of the opening switches
       that counts. Each R3 switch has a dummy of its own width gated by the complement, which
       takes the charge back. The step now kicks VREF by at most 2.91 mV (ff_1v98_125) and
       settles within 2.30 us; r2 63 to 64 and r5 15 to 16 stay below 0.10 mV. Other major r4
       steps still kick 5 to 19 mV (31 to 32 the largest), which an on-chip trim search must
       allow for (doc/notes/r4_code_steps.md).
     - `make code-steps`, recorded in doc/code_steps.md.
   * - DR29
     - The mismatch samples each trimmed to the VGO of their own characterisation PNP.
     - medium
     - The trim bench fits VGO on a copy of the corner's header with MC_MM_SWITCH at 0, so every
       sample aims at the nominal device's VGO, as a tester would. Over three samples at tt the
       target moved by at most 0.08 mV and no code changed; vref_err_mv moved from 0.189,
       0.105 and 0.003 to 0.112, 0.106 and 0.053 mV (trim at tt, --samples 3).
     - tc_trimmed_mismatch and vref_trimmed_mismatch (trim, 30 samples); tests/test_trim_bench.py
       checks that the fit's header has mismatch off and that a header without the switch fails.
   * - DR30
     - With the summer's tails tied off, dcop at tt read VREF 1.1129 V with the core live, so the
       live test passed a dead summer.
     - low
     - The live test also asks for I3 within 30 % of VREF/R5 and the summer's tail above half of
       1.22 VT over one unit (doc/notes/live_test_summer.md).
     - tests/test_live.py on a stand-in; the planted fault summer_bias_swapped (the summer's NB
       and HOLD swapped in the top level) must fail vref_untrimmed_typ, and dcop at tt reads
       the tail at 1.8e-5 uA with it.
   * - DR31
     - tt: a 1 pF gate on VREF with 0.2 pF to a drain switching 0 to 1.8 V at 1 MHz ripples
       VREF by 71.7 mV peak to peak.
     - low
     - The README states that VREF takes quiet gate loads of up to 5 pF and what a switching
       gate does. Switching loads wait for the buffered output.
     - vref_load bench (no row).
   * - DR32
     - Rows DR3 and DR4 described a procedure and a figure that the code did not have.
     - low
     - DR3 now describes the r4 pick onto VREF80(c) + d(c) T1/T0 and DR4 the pass count and its
       error.
     - Reading the rows against model/pepvgoref_model/procedure.py and model/trim_bench.py.
   * - DR33
     - The Ports table gave VREF's source resistance as about 160 kOhm, R4's value; the loop
       through I3, VBE3 and the summer lowers it.
     - low
     - The Ports table says below 160 kOhm.
     - No bench measures it.
