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
