# r2 range against its step

Seven bits with every step at most 0.8 mV span at most 127 x 0.8 = 102 mV, so the plan's
+-60 mV cannot be met with r2[6:0]. The tapped section of R1 is four units in parallel with a
string of 127 pieces (W 2, L 1) across it. A tap moves VREF by about 45 uV/Ohm, growing as the
tap moves towards Q1, so the steps run from 0.53 to 0.66 mV and the range is about +-39 mV around
mid code (behavioural core with an ideal amplifier at tt, 27 C, and the trim bench's printed
steps). The core OTA's offset (sigma about 0.5 mV at its input, 6 mV at VREF) and the summer's
(sigma 3.9 mV at VREF) leave the range about four sigma wide. Whether that covers the
mismatch run at every sample is read from the trim bench's r2_pinned over the 30 samples.
