Design review
=============

The plan of pepvgoref was reviewed before circuit work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. Each finding below is fixed
in the circuit unless the table says otherwise, and each names the bench or run that covers it.
A finding whose test needs the error and noise model stays on the pending list until that model
exists.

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
     - r4 sets VREF(80 C) equal to the VREF(27 C) measured after r2.
     - The trim bench at every corner and over 30 mismatch samples. The model test with epsilon at
       half an r2 step is pending with the model.
   * - DR4
     - A large r2 move shifts I2 and undoes r5.
     - medium
     - r5 and r2 are repeated at 27 C until neither code changes (at most four passes).
     - The trim bench prints passes and passes_settled at every corner and sample.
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
     - startup at every corner, both temperature ends and both ramps. The recorded run at -40 C
       over mismatch samples with offsets of both signs has not been made yet: pending.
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
