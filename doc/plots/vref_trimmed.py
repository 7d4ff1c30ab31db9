#!/usr/bin/env python3
"""Plots trimmed VREF(T) at each corner from a signoff run's trim logs: doc/plots/vref_trimmed.png."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the locked corners from the main sign-off, the skewed corner from its own
RUNS = {"build/signoff/pepvgoref/spec/trim": ("tt", "ss_1v62_m40", "ff_1v98_125"),
        "build/signoff/pepvgoref_skewed/spec/trim": ("fs_1v98_rhigh",)}


def curve(log):
    """Temperatures, VREF and the box TC that a trim bench's log prints."""
    text = log.read_text()
    points = [(float(sign.replace("m", "-").replace("p", "") + number), float(volts))
              for sign, number, volts in re.findall(r"^vref_([mp])(\d+)c_v = (\S+)$", text, re.M)]
    if len(points) != 12:
        sys.exit(f"{len(points)} temperatures in {log}")
    temps, volts = zip(*sorted(points))
    return temps, volts, float(re.search(r"^tc_ppm = (\S+)$", text, re.M)[1])


root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ".")
figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
for folder, corners in RUNS.items():
    for corner in corners:
        temps, volts, tc = curve(root / folder / corner / "command.log")
        axes.plot(temps, [value * 1e3 for value in volts], marker="o", markersize=3, label=f"{corner}, {tc:.1f} ppm/C")
axes.set_xlabel("temperature (C)")
axes.set_ylabel("VREF (mV)")
axes.set_title("VREF after trim, extracted core")
axes.grid(True, alpha=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(pathlib.Path(__file__).with_suffix(".png"))
