#!/usr/bin/env python3
"""noise: each block's share of the output noise at 1 kHz, and the largest devices."""

import math
import os
import pathlib
import re
import sys

LINE = re.compile(r"^onoise[._](\S+?) = (\S+)$")
DETAIL = re.compile(r"(_1overf|_thermal|\.(1overf|id|ig[bds]|r\w+))$")
BLOCKS = ("xcore", "xota", "xsummer", "xboot", "xbias")


def contributors(path):
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match[1] != "spectrum" and not DETAIL.search(match[1]):
            found[match[1]] = float(match[2])
    if not found:
        raise ValueError(f"{path} lists no device noise")
    return found


def main():
    found = contributors(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "contributors.txt")
    shares = dict.fromkeys([name[1:] for name in BLOCKS] + ["testbench"], 0.0)
    for device, density in found.items():
        block = next((name[1:] for name in BLOCKS if f".{name}." in f".{device}."), "testbench")
        shares[block] += density ** 2
    for block, power in shares.items():
        print(f"noise_{block}_uv = {math.sqrt(power) * 1e6:.4f}")
    for device, density in sorted(found.items(), key=lambda item: -item[1])[:6]:
        print(f"largest: {device} {density * 1e6:.4f} uV/rtHz")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"Error: noise contributors: {error}")
        sys.exit(1)
