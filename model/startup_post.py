#!/usr/bin/env python3
"""startup: VREF's settling time and overshoot after the supply ramp and after each dip, against
the DC operating point."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pepvgoref_model import event_figures, read_printed, read_wrdata, settle_time, supply_t0  # noqa: E402

POINT = ["tramp_s", "vdd_v", "vref_op_v", "live", "core_branch_ua", "dip_edge_s", "dip_hold_s",
         "dip0_start_s", "dip0_bottom_v", "dip1_start_s", "dip1_bottom_v"]
DIPS = [("dip_0v", "dip0"), ("dip_1v", "dip1")]


def events(point, end):
    """Each supply event as (name, t0, begin, end): the ramp from 0 V, then the dips in turn. t0
    is where the supply passes 1.62 V on its way back up."""
    found = [("ramp", supply_t0(point["tramp_s"], point["vdd_v"]), 0.0, point["dip0_start_s"])]
    starts = [point[f"{key}_start_s"] for _, key in DIPS] + [end]
    for (name, key), next_start in zip(DIPS, starts[1:]):
        rise = point[f"{key}_start_s"] + point["dip_edge_s"] + point["dip_hold_s"]
        t0 = supply_t0(point["dip_edge_s"], point["vdd_v"], bottom=point[f"{key}_bottom_v"], start=rise)
        found.append((name, t0, point[f"{key}_start_s"], next_start))
    return found


def figures(folder):
    """The bench's figures as (name, text) pairs, from startup_op.txt and startup.txt in folder."""
    point = read_printed(folder / "startup_op.txt", POINT)
    lines = [("vref_final_v", f"{point['vref_op_v']:.6f}")]
    # a dead or latched operating point is no final value, and the deck runs no ramp from it
    if point["live"] != 1.0:
        return lines + [("t_settle_us", "failed")]
    wave = read_wrdata(folder / "startup.txt", ["time", "vref", "vo", "nb", "vdd"])
    measured = []
    for name, t0, begin, end in events(point, wave["time"][-1]):
        if name == "ramp":
            inside = wave["time"] <= end
            for node, label in (("nb", "bias_settle_us"), ("vo", "vo_settle_us")):
                lines.append((label, f"{settle_time(wave['time'][inside], wave[node][inside], t0) * 1e6:.4f}"))
        event = event_figures(wave["time"], wave["vref"], point["vref_op_v"], t0, begin, end)
        measured.append(event)
        lines += [(f"{name}_settle_us", f"{event.settle * 1e6:.4f}"),
                  (f"{name}_overshoot_pct", f"{event.overshoot_pct:.4f}")]
    return lines + [("vref_end_error_pct", f"{max(event.end_error_pct for event in measured):.4g}"),
                    ("vref_overshoot_pct", f"{max(event.overshoot_pct for event in measured):.4f}"),
                    ("t_settle_us", f"{max(event.settle for event in measured) * 1e6:.4f}")]


def main():
    for name, text in figures(pathlib.Path(os.environ["SIGNOFF_DIR"])):
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"Error: startup measurement: {error}")
        sys.exit(1)
