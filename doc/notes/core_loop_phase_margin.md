# Core loop phase margin lost at the OTA inputs

**Seen.** The first whole circuit (tt, 27 C) gave 34 deg in pm_core, although the core OTA had
69 deg with a plain resistor core around it. At ss, 1.62 V, -40 C it fell to 17 deg.

**Cause.** INN reaches the OTA through the r2 tap string and seven series switches of the tree,
and INP through the matching path. Both sources are tens of kOhm at tt and megohms at ss and
-40 C, where the switches pass about 0.83 V with 1.62 V on their gates. Against the input pair's
gate capacitance (1.5 pF for the first pair) this puts a pole close to the loop's unity-gain
frequency, and above it the positive-feedback INP path is no longer outweighed.

**Fix.** A feedforward capacitor from VO to INN (CFF in kuijk_core, 0.13 pF, about a fifth of
the pair's gate capacitance) closes the loop capacitively above the tree's pole. The input pair
went from W 160 to W 40 (L 4), which cuts the gate capacitance by four, and the string pieces
went from L 5 to W 2 L 1, which cuts the tap's Thevenin resistance to about 11 kOhm. pm_core
then read 67.7 to 76.7 deg at the three corners (schematic, signoff run of 2026-12-25).

**Since.** To hold r2's range against mismatch the pair went back to four times that area (W 320,
L 2; see r2_range.md). With the 0.13 pF CFF pm_core fell to 50.5 deg at tt; with CFF at 16 x 16
um (0.52 pF) and Cinp matched to it, pm_core read 75.2 deg at tt and 67.9 deg at ff_1v98_125
(signoff sim of pm_core on the extracted core, 2026-12-25).
