#!/usr/bin/env python3
"""Writes doc/pnp_array_resistance.md from resistive extractions of the bipolar array."""

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "array_resistance"
RECORD = ROOT / "doc" / "pnp_array_resistance.md"
CORNER = "ff_1v98_125"

# The last drawing with the collector rings joined in local interconnect alone. Its top level
# routed one VSS pad of the array, at the lower right corner (array coordinates, um).
BEFORE = "06f365e"
BEFORE_GROUND = [(38.4, 3.35)]

# Magic's internal unit is 5 nm here, and the kit's unit cell is 6.70 um with its n-base 0.765 um in
MAGIC_UNIT = 0.005
UNIT = 6.70
BASE_INSET = 0.765

# Each unit's currents leave through its own rings, shared by points along the ring's middle
# line: the collector ring (0 to 0.765 um in from the unit's edge, the substrate carrying the
# current to it) and the base ring (0.945 to 1.305 um in). The base voltage is the mean over
# the base ring's points. The n-tap and its contacts under the ring are the device's own, in
# its model, so the record starts at the ring's local interconnect.
COLLECTOR_BAND = (0.0, 0.765)
BASE_BAND = (0.945, 1.305)
RING_POINTS = 5
# nodes joined by less than this are metal or local interconnect, not diffusion or p-well
WIRE_OHMS = 50.0

MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")]

EXTRACT = """crashbackups stop
drc off
load kuijk_core_pnp
select top cell
expand
flatten array_flat
load array_flat
select top cell
extract do local
extract no capacitance
extract no coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice extresist on
ext2spice cthresh infinite
ext2spice -o array_flat.spice
quit -noprompt
"""


def run(command, folder, log):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        raise SystemExit(f"{' '.join(map(str, command))} failed, see {folder / log}")


# Currents of each unit at the corner, read from the whole reference's operating point

def currents():
    out = WORK / "dcop"
    subprocess.run(["signoff", "sim", "signoff/pepvgoref.toml", "dcop", "--corner", CORNER, "--out", str(out),
                    "-j", "2"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folder = out / "spec" / "dcop" / CORNER
    cells = (folder / "cells.spice").read_text()
    units = {}
    for line in cells.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" and fields[3] != "VSS":
            units[fields[0].lower()] = fields[3]

    # probes after the first operating point, which is the one at the corner's own supply
    probes = []
    for name in units:
        device = f"@q.xdut.xloops.xcore.{name}.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
        probes.append(f'echo "unit {name} $&{device}[ie] $&{device}[ib] $&{device}[ic] $&live"')
    deck = (folder / "run.sp").read_text()
    first_op = deck.index("\nop\n") + len("\nop\n")
    live = deck.index("echo \"live = $&live\"", first_op)
    end = deck.index("\n", live) + 1
    deck = deck[:end] + "\n".join(probes) + "\nquit\n" + deck[end:]
    (folder / "probe.sp").write_text(deck)
    run(["ngspice", "-b", "probe.sp"], folder, "probe.log")

    found = {"e1": [], "VBE2": [], "VBE3": []}
    for name, emitter, base, collector, state in re.findall(
            r"^unit (\S+) (\S+) (\S+) (\S+) (\S+)$", (folder / "probe.log").read_text(), re.M):
        if float(state) != 1:
            raise SystemExit(f"{folder}: the operating point is not live")
        found[units[name]].append((float(emitter), -float(base), -float(collector)))
    if len(found["e1"]) != 8 or len(found["VBE2"]) != 1 or len(found["VBE3"]) != 1:
        raise SystemExit(f"{folder}: expected eight Q1 units, Q2 and Q3")
    return {net: [sum(values) / len(values) for values in zip(*rows)] for net, rows in found.items()} | \
        {"q1_group": sum(row[0] for row in found["e1"])}


# Drawing and extraction

def draw_before(folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = subprocess.run(["git", "show", f"{BEFORE}:layout/kuijk_core.tcl"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    (folder / "kuijk_core.tcl").write_text(script)
    run(MAGIC + ["kuijk_core.tcl"], folder, "draw.log")
    return folder / "kuijk_core_pnp.mag"


def extract(array, folder):
    folder.mkdir(parents=True, exist_ok=True)
    if array.parent != folder:
        (folder / array.name).write_text(array.read_text())
    (folder / "extract.tcl").write_text(EXTRACT)
    run(MAGIC + ["extract.tcl"], folder, "extract.log")
    return folder


def vss_labels(array):
    """Centres of the VSS labels of the array cell, um: the array's joins to the cell's VSS."""
    points = []
    for match in re.finditer(r"^flabel \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* VSS$", array.read_text(), re.M):
        x0, y0, x1, y1 = map(int, match.groups())
        points.append(((x0 + x1) / 2 * MAGIC_UNIT, (y0 + y1) / 2 * MAGIC_UNIT))
    return points


def ring(x, y, band, where, nodes):
    """Nodes nearest to points along a unit's ring, the ring lying band um in from its edge."""
    inset = sum(band) / 2
    step = (UNIT - 2 * inset) / RING_POINTS
    points = []
    for k in range(RING_POINTS):
        points += [(x + inset + step * k, y + inset), (x + UNIT - inset, y + inset + step * k),
                   (x + UNIT - inset - step * k, y + UNIT - inset), (x + inset, y + UNIT - inset - step * k)]

    def inside(node):
        px, py = where[node][0] - x, where[node][1] - y
        if not (0 <= px <= UNIT and 0 <= py <= UNIT):
            return False
        return band[0] <= min(px, py, UNIT - px, UNIT - py) <= band[1]

    candidates = [node for node in nodes if inside(node)]
    if not candidates:
        raise SystemExit(f"no wiring node on the ring {band} of the unit at {x:.2f}, {y:.2f}")
    return [min(candidates, key=lambda node: (where[node][0] - px) ** 2 + (where[node][1] - py) ** 2)
            for px, py in points]


# The ground network with the units' currents

def network(folder, ground, current):
    spice = (folder / "array_flat.spice").read_text()
    details = (folder / "array_flat.res.ext").read_text()
    where = {name: (float(x) * MAGIC_UNIT, float(y) * MAGIC_UNIT)
             for name, x, y in re.findall(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', details, re.M)}

    resistors = []
    least = {}
    for line in spice.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R") and fields[1].startswith("VSS") and fields[2].startswith("VSS"):
            ohms = float(fields[3])
            resistors.append((fields[1], fields[2], ohms))
            for node in fields[1:3]:
                least[node] = min(least.get(node, math.inf), ohms)
    wires = [node for node, ohms in least.items() if ohms < WIRE_OHMS and node in where]

    # units: origin and emitter net from the extracted devices
    units = []
    for x, y, emitter in re.findall(
            r'^device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 (-?\d+) (-?\d+) \S+ \S+ +"None" "[^"]+" \S+ \S+ "([^"]+)"',
            details, re.M):
        net = emitter.split(".")[0]
        if net in ("e1", "VBE2", "VBE3"):
            units.append((int(x) * MAGIC_UNIT - BASE_INSET, int(y) * MAGIC_UNIT - BASE_INSET, net))
    if sorted(net for *_, net in units) != ["VBE2", "VBE3"] + ["e1"] * 8:
        raise SystemExit(f"{folder}: expected eight Q1 units, Q2 and Q3 in the extraction")

    lines = ["* bipolar array's ground network with the units' base and collector currents"]
    lines += [f"R{index} {a} {b} {ohms}" for index, (a, b, ohms) in enumerate(resistors)]
    for index, (x, y) in enumerate(ground):
        nearest = min(wires, key=lambda node: (where[node][0] - x) ** 2 + (where[node][1] - y) ** 2)
        lines.append(f"Vground{index} {nearest} 0 0")
    probes = []
    for number, (x, y, net) in enumerate(units):
        _, base_current, collector_current = current[net]
        base_nodes = ring(x, y, BASE_BAND, where, wires)
        collector_nodes = ring(x, y, COLLECTOR_BAND, where, wires)
        for index, node in enumerate(base_nodes):
            lines.append(f"Ibase{number}_{index} 0 {node} {base_current / len(base_nodes)}")
        for index, node in enumerate(collector_nodes):
            lines.append(f"Icollector{number}_{index} 0 {node} {collector_current / len(collector_nodes)}")
        mean = " + ".join(f"v({node})" for node in base_nodes)
        probes.append(f'let base{number} = ({mean})/{len(base_nodes)}')
        probes.append(f'echo "base {net} {x:.2f} {y:.2f} $&base{number}"')
    lines += [".control", "set num_threads=1", "op", *probes, ".endc", ".end"]
    (folder / "ground.sp").write_text("\n".join(lines) + "\n")
    run(["ngspice", "-b", "ground.sp"], folder, "ground.log")

    bases = {}
    for net, x, y, volts in re.findall(r"^base (\S+) (\S+) (\S+) (\S+)$", (folder / "ground.log").read_text(), re.M):
        bases.setdefault(net, []).append((float(x), float(y), float(volts) * 1e6))
    q1 = sum(volts for *_, volts in bases["e1"]) / len(bases["e1"])
    q2 = bases["VBE2"][0][2]
    q3 = bases["VBE3"][0][2]
    return {"q1": q1, "q2": q2, "q3": q3, "q1_spread": (min(v for *_, v in bases["e1"]), max(v for *_, v in bases["e1"])),
            "resistors": len(resistors), "ground": len(ground)}


def write(current, before, after):
    rows = [("Q1, each of 8 units", current["e1"]), ("Q2", current["VBE2"]), ("Q3", current["VBE3"])]
    group = current["q1_group"]
    lines = [
        "# Bipolar array: base-to-base drops in its ground",
        "",
        "Generated by doc/pnp_array_resistance.py (`make array-resistance`); edit the generator, not this file.",
        "",
        "The array kuijk_core_pnp is extracted alone with Magic's resistance extraction (extresist, the",
        "tech file's sheet and contact resistances), flattened. Its VSS network is then driven by each unit's",
        "base and collector currents from the dcop bench at " + CORNER + " (kuijk_core from its extracted",
        "layout, the other cells from their schematics), and held at 0 V where the array joins the cell's VSS.",
        "A unit's collector current enters its own collector ring and its base current its own base ring, each",
        f"shared by {4 * RING_POINTS} points along the ring, and its base voltage is the mean over the base",
        "ring's points. The n-tap under the base ring and its contacts belong to the device and its model, so",
        "they are left out. The strapped array is the one that layout/kuijk_core.tcl draws now, and the one",
        f"before the straps is drawn by the same script at commit {BEFORE}, whose top level routed only the",
        "lower right VSS pad of the array.",
        "",
        "| Unit | Emitter (uA) | Base (uA) | Collector (uA) |",
        "|---|---|---|---|",
    ]
    for name, (emitter, base, collector) in rows:
        lines.append(f"| {name} | {emitter * 1e6:.3f} | {base * 1e6:.4f} | {collector * 1e6:.3f} |")
    lines += [
        "",
        f"The Q1 group carries {group * 1e6:.3f} uA.",
        "",
        "Base voltages above the array's VSS joins, in uV:",
        "",
        "| Drawing | VSS joins | Q1 average | Q1 least to greatest | Q2 | Q3 | Q2 - Q1 average | Q2 - Q3 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, result in ((f"before the straps ({BEFORE})", before), ("strapped", after)):
        low, high = result["q1_spread"]
        lines.append(f"| {name} | {result['ground']} | {result['q1']:.2f} | {low:.2f} to {high:.2f} | "
                     f"{result['q2']:.2f} | {result['q3']:.2f} | {result['q2'] - result['q1']:.2f} | "
                     f"{result['q2'] - result['q3']:.2f} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    array = ROOT / "build" / "layout" / "kuijk_core_pnp.mag"
    if not array.exists():
        raise SystemExit("build/layout/kuijk_core_pnp.mag is missing: make layout first")
    current = currents()
    before = network(extract(draw_before(WORK / "before"), WORK / "before"), BEFORE_GROUND, current)
    after = network(extract(array, WORK / "after"), vss_labels(array), current)
    write(current, before, after)


if __name__ == "__main__":
    main()
