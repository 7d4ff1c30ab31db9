# Supply rejection of the core OTA above its dominant pole

**Seen.** PSRR at 100 kHz read 13 to 18 dB. At tt the core OTA gave 132 of VREF's 145 mV/V, and a
VDD step from 1.62 to 1.98 V in 1 us put 58 mV on VREF.

**Cause.** The Miller capacitor tied the output PMOS's gate (gate2) to VO above the dominant
pole, so the whole supply step appeared across that device's VGS.

**Fix.** Current-buffer compensation. NMOS cascodes (Mcp, Mcn) sit on the input pair's drains,
and Cc (1 pF) runs from OUT to Mcp's source, a low-impedance node. gate2 carries no capacitor to
OUT, and its capacitance (mostly the output PMOS's gate) goes to VDD, so gate2 follows the supply.
The cascode gate line is a stack of two diodes at the cascodes' density, which holds the pair's
drains 0.19 to 0.23 V above the tail from ss, -40 C to ff, 125 C.

The results below are on the schematic at mid-scale codes. The step is a scratch copy of the
whole circuit at tt with the supply stepped from 1.62 to 1.98 V in 1 us.

| Figure | tt | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| PSRR at DC | 62.1 dB | 63.3 dB | 51.6 dB |
| PSRR at 100 kHz | 35.3 dB | 22.7 dB | 33.1 dB |
| pm_core | 67.9 deg | 78.4 deg | 61.3 deg |
| VREF glitch, 1.62 to 1.98 V in 1 us | 8.5 mV (VO 0.9 mV) | | |

At ss_1v62_m40 the 73 mV/V left at 100 kHz does not come through gate2, which follows VDD within
6 mV/V. VO carries 33 mV/V and VBE3 - VBE2 carries 11 mV/V there, which reaches VREF through G.
