"""benches/core_r2.sp on a stand-in core of ideal elements whose VO at each r2 code is known."""

import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "core_r2.sp"

# The stand-in holds INP at VBE2 = 0.7 V and INN at VO * 0.7 / target(code), so INP = INN
# exactly where VO = target(code). One unit resistor is 10 kOhm, so the branch reads 2.8 uA.
STANDIN = """
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po a b body W=1 L=20
R1 a b 10k
.ends
.subckt kuijk_core VO INP INN VBE2 VBE3 r2_6 r2_5 r2_4 r2_3 r2_2 r2_1 r2_0 VDD VSS
Vvbe2 VBE2 VSS DC {vbe2}
Rinp INP VBE2 1
Rvbe3 VBE3 VSS 100k
Rload VO VSS 100k
Bcode code VSS V = (v(r2_0) > v(VDD)/2) + 2*(v(r2_1) > v(VDD)/2) + 4*(v(r2_2) > v(VDD)/2)
+ + 8*(v(r2_3) > v(VDD)/2) + 16*(v(r2_4) > v(VDD)/2) + 32*(v(r2_5) > v(VDD)/2) + 64*(v(r2_6) > v(VDD)/2)
Binn INN VSS V = v(VO)*{vbe2}/({target})
.ends
"""


def run(target, vbe2=0.7, tmp_path=None):
    standin = STANDIN.replace("{target}", target).replace("{vbe2}", str(vbe2))
    deck = DECK.read_text().splitlines()
    # the title line stays first, the stand-in takes the place of the models and cells
    text = "\n".join([deck[0], standin, *deck[1:]]) + "\n"
    path = tmp_path / "core_r2.sp"
    path.write_text(text)
    shutil.copy(DECK.parent / "branch_current.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing: the bench cannot run")


def test_known_steps(tmp_path):
    # 0.5 mV a code, and one step of 0.7 mV from 63 to 64
    figures = run("1.08 + 0.0005*v(code) + 0.0002*(v(code) > 63.5)", tmp_path=tmp_path)
    assert figures["live_points"] == "20"
    assert figures["codes_off"] == "0"
    assert float(figures["vo_step_max_mv"]) == pytest.approx(0.7, abs=1e-3)
    assert float(figures["vo_step_min_mv"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["vo_mid_v"]) == pytest.approx(1.08 + 0.032 + 0.0002, abs=1e-5)


@pytest.mark.parametrize("bump", ["(v(code) > 0.5)", "(v(code) > 126.5)"])
def test_largest_step_at_either_end(bump, tmp_path):
    figures = run(f"1.08 + 0.0005*v(code) + 0.0003*{bump}", tmp_path=tmp_path)
    assert float(figures["vo_step_max_mv"]) == pytest.approx(0.8, abs=1e-3)
    assert float(figures["vo_step_min_mv"]) == pytest.approx(0.5, abs=1e-3)


def test_falling_step_fails(tmp_path):
    figures = run("1.08 + 0.0005*v(code) - 0.002*(v(code) > 95.5)", tmp_path=tmp_path)
    assert float(figures["vo_step_min_mv"]) < 0
    assert figures["vo_step_max_mv"] == "failed"


def test_dead_core_fails(tmp_path):
    # VO sits 10 mV above VBE2: the branch carries 0.07 uA, far below 0.8
    figures = run("1.08 + 0.0005*v(code)", vbe2=1.07, tmp_path=tmp_path)
    assert figures["live_points"] != "20"
    assert figures["vo_step_max_mv"] == "failed"


def test_missing_core_prints_no_step(tmp_path):
    deck = DECK.read_text()
    path = tmp_path / "core_r2.sp"
    path.write_text(deck.replace("\n", "\n.param vdd=1.8\n", 1))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert not re.search(r"vo_step_max_mv = [0-9.]+", result.stdout)
