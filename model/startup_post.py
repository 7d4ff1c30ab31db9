#!/usr/bin/env python3
"""startup: VREF's settling time from the supply passing 1.62 V, against the DC operating point."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pepvgoref_model import read_printed, read_wrdata, settle_time, startup_figures, supply_t0  # noqa: E402


def figures(folder):
    """The bench's figures as (name, text) pairs, from startup_op.txt and startup.txt in folder."""
    point = read_printed(folder / "startup_op.txt", ["tramp_s", "vdd_v", "vref_op_v", "live", "core_branch_ua"])
    lines = [("vref_final_v", f"{point['vref_op_v']:.6f}")]
    # a dead or latched operating point is no final value, and the deck runs no ramp from it
    if point["live"] != 1.0:
        return lines + [("t_settle_us", "failed")]
    wave = read_wrdata(folder / "startup.txt", ["time", "vref", "vo", "nb", "vdd"])
    t0 = supply_t0(point["tramp_s"], point["vdd_v"])
    for name, label in (("nb", "bias_settle_us"), ("vo", "vo_settle_us")):
        lines.append((label, f"{settle_time(wave['time'], wave[name], t0) * 1e6:.4f}"))
    start = startup_figures(wave["time"], wave["vref"], point["vref_op_v"], t0)
    return lines + [("vref_end_error_pct", f"{start.end_error_pct:.4g}"),
                    ("vref_overshoot_pct", f"{start.overshoot_pct:.4f}"),
                    ("t_settle_us", f"{start.settle * 1e6:.4f}")]


def main():
    for name, text in figures(pathlib.Path(os.environ["SIGNOFF_DIR"])):
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"Error: startup measurement: {error}")
        sys.exit(1)
