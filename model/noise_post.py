#!/usr/bin/env python3
"""noise: each block's share of the output noise at 1 kHz, and the largest devices."""

import math
import os
import pathlib
import re
import sys

LINE = re.compile(r"^onoise[._](\S+?) = (\S+)$")
BLOCKS = ("xcore", "xota", "xsummer", "xboot", "xbias")


def contributors(path):
    """Each device's total density. ngspice adds each generator of a device under the device's
    own name plus a suffix (.1overf, .id, _thermal, _ib), so a name that extends another is a part."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path} ({error.strerror})") from None
    every = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match[1] != "spectrum":
            try:
                every[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} has no number") from None
    names = set(every)
    found = {name: value for name, value in every.items()
             if not any(name[:cut] in names and name[cut] in "._" for cut in range(1, len(name)))}
    if not found:
        raise ValueError(f"{path} lists no device noise")
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {name} has no valid density")
    return found


def shares(found):
    """Each block's noise density, the root of its devices' summed squares."""
    power = dict.fromkeys([name[1:] for name in BLOCKS] + ["testbench"], 0.0)
    for device, density in found.items():
        block = next((name[1:] for name in BLOCKS if f".{name}." in f".{device}."), "testbench")
        power[block] += density ** 2
    return {block: math.sqrt(total) for block, total in power.items()}


def main():
    found = contributors(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "contributors.txt")
    for block, density in shares(found).items():
        print(f"noise_{block}_uv = {density * 1e6:.4f}")
    for device, density in sorted(found.items(), key=lambda item: -item[1])[:6]:
        print(f"largest: {device} {density * 1e6:.4f} uV/rtHz")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"Error: noise contributors: {error}")
        sys.exit(1)
