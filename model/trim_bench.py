#!/usr/bin/env python3
"""trim: fits VGO at this corner, trims r5, r2 and r4 on the transistors, and takes the box TC."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pepvgoref_model import box_tc_ppm, fit_vbe, search_code  # noqa: E402
from pepvgoref_model.ngspice import Session, SimulationError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = {"r2": 7, "r4": 6, "r5": 5}
ROOM, HOT = 27.0, 80.0
SWEEP_TEMPS = [float(celsius) for celsius in np.linspace(-40, 125, 12)]
MAX_PASSES = 4
R2B_OHMS = 99.7e3
DEAD_UA = 0.8

DECK = """* trim at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/netlist/pepvgoref.spice"
{pins}
Vdd vdd 0 {vdd}
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p
.end
"""

FIT_DECK = """* VGO fit at {corner}: one pnp_05v5_W3p40L3p40 at a constant 4 uA
.include "{header}"
Icharacter 0 character 4u
Xcharacter 0 0 character sky130_fd_pr__pnp_05v5_W3p40L3p40
.end
"""


def pin_sources(vdd):
    """Trim pins as plain DC levels through 1 kOhm, at mid-scale codes. They hold no transient
    function, so that an operating point found by ngspice's transient fallback sees the codes."""
    lines = []
    for name, bits in BITS.items():
        for bit in range(bits):
            level = vdd if bit == bits - 1 else 0.0
            lines += [f"V{name}_{bit} {name}_drive{bit} 0 DC {level:g}", f"R{name}_{bit} {name}_drive{bit} {name}[{bit}] 1k"]
    return "\n".join(lines)


class Chip:
    """The whole reference in one ngspice session: one corner, one mismatch sample."""

    def __init__(self, folder, vdd):
        self.vdd = vdd
        self.session = Session(folder / "trim_ngspice.log")
        self.codes = {name: 2 ** (bits - 1) for name, bits in BITS.items()}
        self.temperature = None

    def fit(self, deck):
        """VGO and eta of this corner's pnp, from its own small circuit in the same session."""
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set norefvalue", f"source {deck}"):
            self.session.command(line)
        self.session.command(f"dc temp {SWEEP_TEMPS[0]:g} {SWEEP_TEMPS[-1]:g} {SWEEP_TEMPS[1] - SWEEP_TEMPS[0]:g}")
        temps = self.session.vector("temp-sweep")
        if len(temps) != len(SWEEP_TEMPS) or max(abs(a - b) for a, b in zip(temps, SWEEP_TEMPS)) > 1e-6:
            raise SimulationError(f"the fit's temperature sweep ran at {temps}")
        return fit_vbe(SWEEP_TEMPS, self.session.vector("v(character)"), t0_c=ROOM, x=0.0)

    def load(self, deck):
        self.session.command(f"source {deck}")
        # Self-biased blocks put a fold in the supply path of source stepping, so some codes
        # only converge by ngspice's transient operating point. It runs 100 us, where the
        # slowest start-up settles in about 20 us, so that its result is the settled one.
        self.session.command("optran 1 1 1 100n 100u 0")

    def set_temperature(self, celsius):
        if celsius != self.temperature:
            self.session.command(f"option temp={celsius:g}")
            self.temperature = celsius

    def set_code(self, name, code):
        for bit in range(BITS[name]):
            level = self.vdd * ((code >> bit) & 1)
            self.session.command(f"alter v{name}_{bit} dc={level:g}")
        self.codes[name] = code

    def solve(self):
        self.session.command("op")
        branch_ua = (self.session.value("v(xdut.vo)") - self.session.value("v(xdut.xloops.vbe2)")) / R2B_OHMS * 1e6
        if branch_ua < DEAD_UA:
            raise SimulationError(f"the core carries {branch_ua:.3g} uA at {self.temperature} C, codes {self.codes}: dead zone")

    def vref(self):
        self.solve()
        return self.session.value("v(vref)")

    def vnl(self):
        self.solve()
        return self.session.value("v(xdut.xloops.vbe3)") - self.session.value("v(xdut.xloops.vbe2)")



def trial(chip, name, measure, trace):
    def at(code):
        chip.set_code(name, code)
        value = measure()
        trace.write(f"{chip.temperature:g} C {name} {code}: {value:.7f}\n")
        trace.flush()
        return value
    return at


def report(name, pick, scale, unit):
    print(f"{name}_code = {pick.code}")
    print(f"{name}_pinned = {dict(low=-1, high=1).get(pick.pinned, 0)}")
    for side, step in (("below", pick.step_below), ("above", pick.step_above)):
        if step is not None:
            print(f"{name}_step_{side}_{unit} = {step * scale:.6g}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "trim.cir"
    deck.write_text(DECK.format(corner=os.environ.get("SIGNOFF_CORNER", ""), header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, pins=pin_sources(vdd)))
    fit_deck = folder / "fit.cir"
    fit_deck.write_text(FIT_DECK.format(corner=os.environ.get("SIGNOFF_CORNER", ""), header=os.environ["SIGNOFF_HEADER"]))
    chip = Chip(folder, vdd)
    fit = chip.fit(fit_deck)
    chip.load(deck)
    trace = open(folder / "trim_search.log", "w")

    print(f"vgo_v = {fit.vgo:.6f}")
    print(f"eta = {fit.eta:.4f}")

    # r5 then r2 at room temperature, until neither moves
    chip.set_temperature(ROOM)
    passes = 0
    while True:
        passes += 1
        before = (chip.codes["r5"], chip.codes["r2"])
        r5 = search_code(trial(chip, "r5", chip.vnl, trace), 0.0, BITS["r5"])
        chip.set_code("r5", r5.code)
        r2 = search_code(trial(chip, "r2", chip.vref, trace), fit.vgo, BITS["r2"])
        chip.set_code("r2", r2.code)
        if (r5.code, r2.code) == before or passes == MAX_PASSES:
            break
    settled = (r5.code, r2.code) == before
    vref_room = chip.vref()

    # r4 at the hot temperature, onto VREF at room temperature
    chip.set_temperature(HOT)
    r4 = search_code(trial(chip, "r4", chip.vref, trace), vref_room, BITS["r4"])
    chip.set_code("r4", r4.code)

    # trimmed curve
    curve = []
    for celsius in SWEEP_TEMPS:
        chip.set_temperature(celsius)
        curve.append(chip.vref())
    chip.set_temperature(ROOM)
    vref_trimmed = chip.vref()
    chip.session.close()

    report("r5", r5, 1e3, "mv")
    report("r2", r2, 1e3, "mv")
    report("r4", r4, 1e3, "mv")
    print(f"passes = {passes}")
    print(f"passes_settled = {int(settled)}")
    for celsius, volts in zip(SWEEP_TEMPS, curve):
        print(f"vref_{celsius:+.0f}c_v = {volts:.6f}".replace("+", "p").replace("-", "m"))
    print(f"vref_room_v = {vref_trimmed:.6f}")
    print(f"vref_err_mv = {abs(vref_trimmed - fit.vgo) * 1e3:.6f}")
    print(f"tc_ppm = {box_tc_ppm(SWEEP_TEMPS, curve):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"Error: trim bench: {error}")
        sys.exit(1)
