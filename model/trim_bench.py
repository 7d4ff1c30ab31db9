#!/usr/bin/env python3
"""trim: fits VGO on a nominal device at this corner, trims the transistors from VREF and ATB alone, and takes the box TC."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pepvgoref_model import box_tc_ppm, fit_vbe  # noqa: E402
from pepvgoref_model.ngspice import Session, SimulationError  # noqa: E402
from pepvgoref_model.procedure import ROOM, TrimError, trim, trimmed_curve  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = {"r2": 7, "r4": 8, "r5": 5}
SELECT_BITS = 2
SWEEP_TEMPS = [float(celsius) for celsius in np.linspace(-40, 125, 12)]

DECK = """* trim at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/netlist/pepvgoref.spice"
.param r2code=64 r4code=128 r5code=16 atb_code=0
.param vdd={vdd}
Vdd vdd 0 DC {vdd}
.options klu reltol=1e-5
.include "{root}/benches/dut.spice"
{nodeset}.end
"""

# The trim's 80 or so operating points each fell back to gmin stepping from the benches' two
# nodesets (about 3 s each). Near the live point at 27 and 80 C these let Newton start close;
# where they do not, ngspice still steps as before, and the live test judges every point.
# Values: tt, 27 C, 1.8 V, mid-scale codes; nodes that hang from VDD are held to it. With
# points reached by both paths, reltol 1e-5 keeps them alike: at the default 1e-3 the box TC at
# tt moved by 0.12 ppm/C between the two, at 1e-5 by under 0.001.
NODESET = {
    "xdut.xloops.inp": "0.716", "xdut.xloops.inn": "0.716", "xdut.xloops.vbe2": "0.716",
    "xdut.xloops.vbe3": "0.716", "xdut.xloops.nb": "0.673", "xdut.xloops.xbias.ngate": "0.550",
    "xdut.xloops.xboot.x": "1.112", "xdut.xloops.xota.tail": "0.281", "xdut.xloops.xsummer.nc": "0.415",
    "xdut.xloops.xsummer.ncc": "0.903", "xdut.xloops.xsummer.vcn": "1.007",
    "xdut.pass": "{vdd-0.576}", "xdut.xloops.su": "{vdd-0.210}", "xdut.xloops.xbias.pgate": "{vdd-0.681}",
    "xdut.xloops.xboot.da": "{vdd-0.574}", "xdut.xloops.xboot.ss": "{vdd-0.042}",
    "xdut.xloops.xboot.vcb": "{vdd-0.719}", "xdut.xloops.xota.gate2": "{vdd-0.595}",
    "xdut.xloops.xsummer.g": "{vdd-0.450}", "xdut.xloops.xsummer.gd": "{vdd-0.560}",
    "xdut.xloops.xsummer.pc": "{vdd-0.639}", "xdut.xloops.xsummer.vcp": "{vdd-0.640}",
}

FIT_DECK = """* VGO fit at {corner}: one nominal pnp_05v5_W3p40L3p40 at a constant 4 uA
.include "{header}"
Icharacter 0 character 4u
Xcharacter 0 0 character sky130_fd_pr__pnp_05v5_W3p40L3p40
.end
"""

# signoff's header turns the kit's mismatch on in a sample run with this parameter
MISMATCH_SWITCH = re.compile(r"^(\s*\.param\s+mc_mm_switch\s*=\s*)\S+[ \t]*$", re.I | re.M)


def fit_constant_current(temps_c, vbe):
    """VGO and eta of the pnp from a sweep at a constant current, so x = 0."""
    return fit_vbe(temps_c, vbe, t0_c=ROOM, x=0.0)


def nominal_header(text):
    """The header with the kit's mismatch switched off. A tester has no VGO of its own part, so
    every sample is trimmed to the VGO of a nominal device at the same corner."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise ValueError(f"the header sets MC_MM_SWITCH {len(found)} times, so the VGO fit cannot "
                         "turn mismatch off")
    return MISMATCH_SWITCH.sub(r"\g<1>0", text)


def write_decks(folder, header, netlist, vdd, corner=""):
    """The trim deck on the run's own header, and the fit deck on a copy with mismatch off."""
    header = pathlib.Path(header)
    deck = folder / "trim.cir"
    deck.write_text(DECK.format(corner=corner, header=header, netlist=netlist, root=ROOT, vdd=vdd,
                                nodeset="".join(f".nodeset v({node})={value}\n" for node, value in NODESET.items())))
    fit_header = folder / "fit_header.spice"
    fit_header.write_text(nominal_header(header.read_text()))
    fit_deck = folder / "fit.cir"
    fit_deck.write_text(FIT_DECK.format(corner=corner, header=fit_header))
    return deck, fit_deck


def deck_commands(path):
    """A control file's commands, with the files that it includes written in their place."""
    commands = []
    for line in (line.strip() for line in path.read_text().splitlines()):
        if line.lower().startswith(".include "):
            commands += deck_commands(path.parent / line.split(None, 1)[1])
        elif line and not line.startswith("*"):
            commands.append(line)
    return commands


def live_commands(path=ROOT / "benches" / "op_live.spice"):
    """The benches' operating point and live test, as commands for one session."""
    return ["set dut = xdut.xloops", "set vo = xdut.vo"] + deck_commands(path)


class Chip:
    """The whole reference in one ngspice session: one corner, one mismatch sample. It is read
    only at its pins, VREF and the meter on ATB."""

    def __init__(self, folder, vdd):
        self.vdd = vdd
        self.session = Session(folder / "trim_ngspice.log")
        self.trace = open(folder / "trim_search.log", "w")
        self.temperature = None
        self.codes = {}
        self.live = live_commands()

    def fit(self, deck):
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set norefvalue", f"source {deck}"):
            self.session.command(line)
        self.session.command(f"dc temp {SWEEP_TEMPS[0]:g} {SWEEP_TEMPS[-1]:g} {SWEEP_TEMPS[1] - SWEEP_TEMPS[0]:g}")
        temps = self.session.vector("temp-sweep")
        if len(temps) != len(SWEEP_TEMPS) or max(abs(a - b) for a, b in zip(temps, SWEEP_TEMPS)) > 1e-6:
            raise SimulationError(f"the fit's temperature sweep ran at {temps}")
        return fit_constant_current(SWEEP_TEMPS, self.session.vector("v(character)"))

    def load(self, deck):
        self.session.command(f"source {deck}")

    def set_temperature(self, celsius):
        if celsius != self.temperature:
            self.session.command(f"option temp={celsius:g}")
            self.temperature = celsius

    def _pins(self, name, width, code):
        for bit in range(width):
            self.session.command(f"alter e{name}_{bit} gain={(code >> bit) & 1}")

    def set_code(self, name, code):
        self._pins(name, BITS[name], code)
        self.codes[name] = code

    def _solve(self):
        for line in self.live:
            self.session.command(line)
        if self.session.value("live") != 1.0:
            value = self.session.value
            raise SimulationError(f"the reference is not live at {self.temperature} C, codes {self.codes}: "
                                  f"branch {value('core_branch_ua'):.3g} uA, VREF {value('live_vref_v'):.4f} V, "
                                  f"inputs {value('inputs_mv'):.3g} mV, I3 {value('i3_ua'):.3g} uA against "
                                  f"VREF/R5 {value('vref_r5_ua'):.3g} uA, summer tail {value('tail_ua'):.3g} uA "
                                  f"against {value('tail_nominal_ua'):.3g} uA")

    def _read(self, select, node):
        self._pins("atb_sel", SELECT_BITS, select)
        self._solve()
        value = self.session.value(node)
        self.trace.write(f"{self.temperature:g} C {self.codes} atb_sel {select}: {node} {value:.7f}\n")
        self.trace.flush()
        return value

    def vref(self):
        return self._read(0, "v(vref)")

    def atb(self, select):
        return self._read(select, "v(meter)")

    def close(self):
        self.trace.close()
        self.session.close()


def run(chip, vgo, temps=SWEEP_TEMPS):
    """Trim chip onto vgo and measure it: the printed figures as (name, value) pairs."""
    result = trim(chip, vgo, BITS)
    curve, vref_room = trimmed_curve(chip, temps)
    lines = []
    for name, pick in (("r5", result.r5), ("r2", result.r2), ("r4", result.r4)):
        lines += [(f"{name}_code", pick.code), (f"{name}_step_below_mv", pick.step_below * 1e3),
                  (f"{name}_step_above_mv", pick.step_above * 1e3)]
    lines += [("passes", result.passes), ("r2_step_mv", result.r2_step * 1e3),
              ("r2_correction_mv", result.correction * 1e3), ("r2_move", result.r2_move),
              ("r2_final_code", result.codes["r2"])]
    lines += [(f"vref27_r4_{code}_v", value) for code, value in result.table.items()]
    for celsius, volts in zip(temps, curve):
        lines.append((f"vref_{celsius:+.0f}c_v".replace("+", "p").replace("-", "m"), volts))
    lines += [("vref_room_v", vref_room), ("vref_err_mv", abs(vref_room - vgo) * 1e3),
              ("tc_ppm", box_tc_ppm(temps, curve))]
    return lines


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck, fit_deck = write_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                 os.environ.get("SIGNOFF_CORNER", ""))

    chip = Chip(folder, vdd)
    fit = chip.fit(fit_deck)
    print(f"vgo_v = {fit.vgo:.6f}")
    print(f"eta = {fit.eta:.4f}")
    chip.load(deck)
    try:
        lines = run(chip, fit.vgo)
    finally:
        chip.close()
    for name, value in lines:
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")

    # the search stops at the first point that fails the live test, so a finished trim was live throughout
    print("live = 1")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, ValueError) as error:
        print(f"Error: trim bench: {error}")
        sys.exit(1)
