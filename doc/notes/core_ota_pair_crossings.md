# Core OTA tail margin at the hot crossings

**Seen.** With the low-density tail the margin of the tail's drain over its vdsat was 70 to
72 mV at ff, 125 C, but 34.6 mV at fs, 1.62 V, 125 C and 41.3 mV at ss, 1.62 V, 125 C, both with
low passives (dcop at those corners of runs/crossings.toml, schematic). The floor of the input
common mode then sits under 50 mV below VBE2.

**Cause.** The tail node is VBE2 less the pair's VGS. With slow lvt NMOS the pair's threshold is
higher, and the W 40, L 4 pair ran at a current density that put its VGS 60 to 70 mV higher than
a wider, shorter device of the same area would need.

**Fix.** The pair went to W 80, L 2, the same area, so its offset, flicker noise and gate
capacitance stay where they were, and its VGS in weak inversion falls by about n VT ln 4. The
margin is now at least 74 mV at fs_rlow_1v62_125 and 113 mV at ff_1v98_125, and pm_core reads
66 to 81 deg at the locked corners (schematic).

**Since.** For its offset the pair grew to W 320, L 2, four times the area at twice the W/L
(doc/notes/r2_range.md). Its VGS fell again, and the margin is now at least 128.5 mV at
fs_rlow_1v62_125 and 167.5 mV at ff_1v98_125 (make crossings and dcop on the extracted core,
2026-12-26); the pair keeps 189 mV of VDS against a vdsat of 33 mV at ss, -40 C, 1.55 V.
