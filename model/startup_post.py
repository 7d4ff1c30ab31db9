#!/usr/bin/env python3
"""startup: settle times of VREF, VO and the bias line, counted from the supply passing 1.62 V."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pepvgoref_model import read_wrdata, settle_time, supply_t0  # noqa: E402

R2B_OHMS = 99.7e3
DEAD_UA = 0.8


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    tramp, vdd = float(os.environ["SIGNOFF_TRAMP"]), float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "startup.txt", ["time", "vref", "vo", "nb", "vbe2"])
    t0 = supply_t0(tramp, vdd)
    branch_ua = (wave["vo"][-1] - wave["vbe2"][-1]) / R2B_OHMS * 1e6
    print(f"core_branch_ua = {branch_ua:.4g}")
    print(f"vref_final_v = {wave['vref'][-1]:.6f}")
    for name, label in (("nb", "bias_settle_us"), ("vo", "vo_settle_us")):
        print(f"{label} = {settle_time(wave['time'], wave[name], t0) * 1e6:.4f}")
    # a core left in its dead zone settles too, at the wrong level
    if branch_ua < DEAD_UA:
        print("t_settle_us = failed")
    else:
        print(f"t_settle_us = {settle_time(wave['time'], wave['vref'], t0) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"Error: startup measurement: {error}")
        sys.exit(1)
