import pathlib
import re
import shutil
import subprocess

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"

# A stand-in for the blocks: VO, VBE2 and the OTA's inputs as sources, R2b as 14.5 plain units of
# 7 kOhm, whose value the live test must read from the unit resistor with 1 V across it.
DECK = """* live test on a stand-in
.param vdd=1.8 r2code={r2} r4code={r4} r5code={r5} atb_code=2
.include {benches}/pins.spice
Vdd vdd 0 DC 1.8
Vunit unit 0 DC 1
Runit unit 0 7k
.subckt standin vo vref
Vvo vo 0 DC 1.12
Vvbe2 vbe2 0 DC {{1.12 - {branch}*14.5*7k}}
Vinp inp 0 DC 0.7
Vinn inn 0 DC {{0.7 - {inputs}}}
Vvref vref 0 DC {vref}
.ends
Xdut vo vref standin
.control
set dut = xdut
set vo = vo
.include {benches}/op_live.spice
.endc
.end
"""


def live(tmp_path, branch=4e-6, vref=1.12, inputs=0.0, r2=37, r4=21, r5=6):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "live.sp"
    deck.write_text(DECK.format(benches=BENCHES, branch=branch, vref=vref, inputs=inputs, r2=r2, r4=r4, r5=r5))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    for name in ("live", "core_branch_ua", "live_vref_v", "inputs_mv", "r2_code", "r4_code", "r5_code"):
        assert name in found, f"the live test printed no {name}:\n{run.stdout}\n{run.stderr}"
    return {name: float(value) for name, value in found.items()}


def test_live_part(tmp_path):
    printed = live(tmp_path, branch=4e-6, inputs=0.3e-3)
    assert printed["live"] == 1
    assert printed["core_branch_ua"] == pytest.approx(4.0, rel=1e-4)
    assert printed["inputs_mv"] == pytest.approx(0.3, rel=1e-4)
    assert printed["live_vref_v"] == pytest.approx(1.12, abs=1e-9)


def test_codes_are_read_back_from_the_pins(tmp_path):
    printed = live(tmp_path, r2=37, r4=21, r5=6)
    assert (printed["r2_code"], printed["r4_code"], printed["r5_code"]) == (37, 21, 6)
    printed = live(tmp_path, r2=90, r4=42, r5=25)
    assert (printed["r2_code"], printed["r4_code"], printed["r5_code"]) == (90, 42, 25)


@pytest.mark.parametrize("case", [{"branch": 0.6e-6}, {"vref": 1.71}, {"vref": 0.9}, {"inputs": 6e-3},
                                  {"inputs": -6e-3}])
def test_dead_or_latched_parts_are_not_live(tmp_path, case):
    assert live(tmp_path, **case)["live"] == 0


def test_edges_of_the_live_window(tmp_path):
    assert live(tmp_path, branch=0.9e-6)["live"] == 1
    assert live(tmp_path, vref=1.29)["live"] == 1
    assert live(tmp_path, inputs=4.5e-3)["live"] == 1
