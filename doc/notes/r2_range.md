# r2 range against its step

Seven bits with every step at most 0.8 mV span at most 127 x 0.8 = 102 mV, so the plan's
+-60 mV cannot be met with r2[6:0]. The tapped section of R1 is four units in parallel with a
string of 127 pieces (W 2, L 1) across it. A tap moves VREF by about 45 uV/Ohm, growing as the
tap moves towards Q1, so the steps run from 0.53 to 0.66 mV and the range is about +-39 mV around
mid code (behavioural core with an ideal amplifier at tt, 27 C, and the trim bench's printed
steps). The core OTA's offset (sigma about 0.5 mV at its input, 6 mV at VREF) and the summer's
(sigma 3.9 mV at VREF) leave the range about four sigma wide. Whether that covers the
mismatch run at every sample is read from the trim bench's r2_pinned over the 30 samples.

**Since.** With the transmission-gate trees of the later core, VREF at tt, 27 C, 1.8 V is
1.07981 V at r2 = 0, 1.11236 V at 64 and 1.14774 V at 127, so the range is -32.6 to +35.4 mV
around mid code (signoff sim of dcop at tt with r2code 0, 64 and 127, schematic). With the core
OTA's offset through its noise gain (sigma about 5.8 mV at VREF) and the summer's (3.9 mV) the
sigma at VREF is about 7 mV. Four sigma is 28 mV, which leaves 4.6 mV below mid code and 7.4 mV
above it for the process spread of the untrimmed VREF. The untrimmed VREF at tt sits about 2 mV
above the fitted VGO, which r2 takes from the lower side, so the range is tight there; the trim
bench's r2 codes over the 30 mismatch samples show how much of it is used.
In the CI run of 2026-12-25 the trim picked r2 from 34 to 93 over the 30 samples at tt, so 34 codes
(about 18 mV) were left on each side.

**On the extracted core.** Once the core ran from its extraction, the 30 mismatch samples were
new draws, because the devices of the core are numbered anew. In the CI run on the drawn core
(2026-12-25) the trim of tt sample 22 ended at r2 = 0: at mid code VREF sat 29.7 mV above the
fitted VGO, and after the second r5 pass (17 to 13) VREF at r2 = 0 was still 0.5 mV above it. The
other 29 samples used r2 from 19 to 111, with a mean of 59 and a standard deviation of 20 codes,
about 10 mV at VREF against the 7 mV estimated above. The range is therefore about three sigma on
the low side instead of four. Either the error must shrink (the core OTA's offset through its
noise gain of 11.5 is the largest part) or r2 must span more at the same step, which takes an
eighth bit. Neither is done yet; tc_trimmed_mismatch and vref_trimmed_mismatch are on
signoff/pending until one is.

**Cause, measured.** A one-off command bench (not kept in the project) took the operating point at
mid codes, tt, 27 C, over the same 30 samples on the extracted core, and fitted VREF against the
core OTA's input difference INP - INN. VREF's sigma was 10.9 mV. The core OTA's offset (sigma
0.71 mV at its input, about -14 mV at VREF for each mV) explained 9.8 mV of it; the other 4.7 mV
was mostly the summer's. Rerunning the same samples with one part's area doubled split the core
OTA's offset into 0.67 mV from its input pair, 0.18 mV from the mirror load and 0.14 mV from the
rest. An eighth r2 bit would change the IP's ports, so the offsets were cut instead.

**Fix.** The core OTA's input pair went from W 80, L 2 to W 320, L 2 (four times the area, lower
VGS, so the tail gains margin), and the summer's pair from W 40, L 2 to W 80, L 4 (four times the
area at the same density, so its operating point stays). The same one-off bench then gave a core
OTA offset of 0.41 mV and a VREF sigma of 6.9 mV. Four times the pair's gate capacitance took
pm_core at tt from about 66 to 50.5 deg with the old feedforward capacitor (see
core_loop_phase_margin.md), so CFF went from 8 x 8 to 16 x 16 um (0.52 pF, a fifth of the pair's
gate again), with Cinp beside it; in the layout the larger capacitor sits in the free corner right
of the trees, below the routing channel, and the cell became narrower (106.9 x 174.8 um). With
the pair at W 160, L 4 instead, PSRR at 100 kHz at ss_1v62_m40 read 29.8 dB against the stretch's
30; W 320, L 2 gives 30.3 dB (signoff sim of psrr at ss_1v62_m40 on the extracted core,
2026-12-26).

In the trim of the 30 mismatch samples at tt on the extracted core (signoff sim trim --corner tt
--samples 30, 2026-12-25) every sample trimmed: r2 from 20 to 84 (mean 58, sigma 13.9 codes, about
7.4 mV), r5 from 13 to 18, r4 from 79 to 138, TC at most 9.38 ppm/C (sample 23) and VREF at most
0.261 mV from VGO (sample 9). The low side of r2 now holds 4.2 sigma below the mean.
