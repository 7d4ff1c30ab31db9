import re
import shutil
import subprocess

import pytest

import live_standin

PRINTED = ("live", "core_branch_ua", "live_vref_v", "inputs_mv", "i3_ua", "vref_r5_ua", "tail_ua",
           "tail_nominal_ua", "r2_code", "r4_code", "r5_code")


def run(tmp_path, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = live_standin.write(tmp_path / "live.sp", **values)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)), result


def live(tmp_path, **values):
    found, result = run(tmp_path, **values)
    for name in PRINTED:
        assert name in found, f"the live test printed no {name}:\n{result.stdout}\n{result.stderr}"
    return {name: float(value) for name, value in found.items()}


def test_live_part(tmp_path):
    printed = live(tmp_path, branch=4e-6, inputs=0.3e-3)
    assert printed["live"] == 1
    assert printed["core_branch_ua"] == pytest.approx(4.0, rel=1e-4)
    assert printed["inputs_mv"] == pytest.approx(0.3, rel=1e-4)
    assert printed["live_vref_v"] == pytest.approx(1.12, abs=1e-9)


def test_i3_and_its_nominal(tmp_path):
    # R5 of 280 kOhm under 1.12 V: 4 uA, and the mirror gives 3.6 uA
    printed = live(tmp_path, i3=3.6e-6, r5_ohms=280e3)
    assert printed["vref_r5_ua"] == pytest.approx(4.0, rel=1e-4)
    assert printed["i3_ua"] == pytest.approx(3.6, rel=1e-3)
    assert printed["live"] == 1


def test_tail_and_its_nominal(tmp_path):
    nominal = live_standin.tail_nominal() * 1e6
    printed = live(tmp_path, tail=3e-6)
    assert printed["tail_nominal_ua"] == pytest.approx(nominal, rel=1e-4)
    assert printed["tail_ua"] == pytest.approx(3.0, rel=1e-3)
    assert printed["live"] == 1


def test_tail_nominal_follows_the_unit_temperature(tmp_path):
    # the stand-in's unit holds 7 kOhm, so only VT moves the nominal
    printed = live(tmp_path, celsius=80.0, tail=live_standin.tail_nominal(80.0))
    assert printed["tail_nominal_ua"] == pytest.approx(live_standin.tail_nominal(80.0) * 1e6, rel=1e-4)


def test_currents_are_read_from_the_unit(tmp_path):
    # a unit of 9 kOhm: the same drops mean other currents, and the tail's nominal moves with it
    printed = live(tmp_path, unit_ohms=9e3, branch=3e-6, r5_ohms=320e3, i3=3.5e-6)
    assert printed["core_branch_ua"] == pytest.approx(3.0, rel=1e-4)
    assert printed["vref_r5_ua"] == pytest.approx(3.5, rel=1e-4)
    assert printed["tail_nominal_ua"] == pytest.approx(live_standin.tail_nominal(unit_ohms=9e3) * 1e6, rel=1e-4)
    assert printed["live"] == 1


def test_codes_are_read_back_from_the_pins(tmp_path):
    printed = live(tmp_path, r2=37, r4=21, r5=6)
    assert (printed["r2_code"], printed["r4_code"], printed["r5_code"]) == (37, 21, 6)
    printed = live(tmp_path, r2=90, r4=42, r5=25)
    assert (printed["r2_code"], printed["r4_code"], printed["r5_code"]) == (90, 42, 25)


@pytest.mark.parametrize("case", [{"branch": 0.6e-6}, {"vref": 1.71}, {"vref": 0.9}, {"inputs": 6e-3},
                                  {"inputs": -6e-3}, {"i3": 0.0}, {"i3": 2.6e-6}, {"i3": 5.4e-6},
                                  {"tail": 0.0}, {"tail": 0.45 * live_standin.tail_nominal()},
                                  {"r5_ohms": -280e3}])
def test_dead_or_latched_parts_are_not_live(tmp_path, case):
    assert live(tmp_path, **case)["live"] == 0


def test_i3_is_judged_against_vref_not_the_top_of_r5(tmp_path):
    # the bootstrap holds x at 0.6 VREF and the mirror copies what flows in R5
    assert live(tmp_path, x=0.672, i3=2.4e-6)["live"] == 0


def test_edges_of_the_live_window(tmp_path):
    assert live(tmp_path, branch=0.9e-6)["live"] == 1
    assert live(tmp_path, vref=1.29)["live"] == 1
    assert live(tmp_path, inputs=4.5e-3)["live"] == 1
    assert live(tmp_path, i3=2.9e-6)["live"] == 1
    assert live(tmp_path, i3=5.1e-6)["live"] == 1
    assert live(tmp_path, tail=0.55 * live_standin.tail_nominal())["live"] == 1


@pytest.mark.parametrize("missing", [{"boot": False}, {"summer": False}])
def test_a_missing_block_is_not_live(tmp_path, missing):
    found, _ = run(tmp_path, **missing)
    assert found.get("live") != "1"
