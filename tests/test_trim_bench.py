import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import live_standin  # noqa: E402
import trim_bench  # noqa: E402
from standin_chip import StandInChip  # noqa: E402
from pepvgoref_model import box_tc_ppm, vbe_model  # noqa: E402
from pepvgoref_model.vbe_fit import VbeFit  # noqa: E402


def figures(chip, vgo):
    return dict(trim_bench.run(chip, vgo))


def test_room_error_is_read_at_the_final_codes():
    # the fitted VGO sits 0.3 mV off the chip's own, so the final VREF cannot meet it exactly
    chip = StandInChip(summer_offset=0.003, core_error=0.008)
    printed = figures(chip, 1.1403)
    chip.set_temperature(27.0)
    assert printed["vref_err_mv"] == pytest.approx(abs(chip.vref() - 1.1403) * 1e3, abs=1e-9)
    assert printed["vref_room_v"] == pytest.approx(chip.vref(), abs=1e-12)
    assert printed["r4_code"] == chip.codes["r4"]
    assert printed["r2_final_code"] == chip.codes["r2"]


def test_tc_is_the_box_of_the_printed_curve():
    chip = StandInChip(summer_offset=-0.003, core_error=0.01)
    printed = figures(chip, 1.14)
    curve = [printed[f"vref_{celsius:+.0f}c_v".replace("+", "p").replace("-", "m")] for celsius in trim_bench.SWEEP_TEMPS]
    assert printed["tc_ppm"] == pytest.approx(box_tc_ppm(trim_bench.SWEEP_TEMPS, curve), rel=1e-12)
    assert 0.5 < printed["tc_ppm"] < 8.0


def test_fit_is_at_constant_current():
    # a sweep at a constant current carries eta itself, not eta - 1
    known = VbeFit(vgo=1.142, vbe0=0.705, eta=4.3, residual_max=0.0)
    vbe = vbe_model(known, trim_bench.SWEEP_TEMPS, x=0.0)
    fit = trim_bench.fit_constant_current(trim_bench.SWEEP_TEMPS, vbe)
    assert fit.vgo == pytest.approx(1.142, abs=1e-6)
    assert fit.eta == pytest.approx(4.3, abs=1e-4)


def test_live_commands_come_from_the_benches_file():
    commands = trim_bench.live_commands()
    assert "op" in commands
    assert any(line.startswith("let live =") for line in commands)
    assert not any(line.startswith("*") for line in commands)


def test_included_files_are_written_in_place(tmp_path):
    (tmp_path / "part.spice").write_text("* comment\nlet a = 1\n")
    (tmp_path / "main.spice").write_text("op\n.include part.spice\nlet b = a\n")
    assert trim_bench.deck_commands(tmp_path / "main.spice") == ["op", "let a = 1", "let b = a"]
    # the live test's branch current comes from benches/branch_current.spice
    assert any(line.startswith("let core_branch_ua =") for line in trim_bench.live_commands())


def test_missing_included_file_fails(tmp_path):
    (tmp_path / "main.spice").write_text("op\n.include gone.spice\n")
    with pytest.raises(FileNotFoundError):
        trim_bench.deck_commands(tmp_path / "main.spice")


def test_missing_live_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim_bench.live_commands(tmp_path / "op_live.spice")


HEADER = """* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.option seed=3
.temp 27
"""


def test_fit_runs_on_a_nominal_device(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck, fit_deck = trim_bench.write_decks(tmp_path, header, tmp_path / "cells.spice", 1.8, "tt sample 3")
    # the sample keeps its own draw; the fit's header is the same but for the switch
    assert f'.include "{header}"' in deck.read_text()
    fit_header = tmp_path / "fit_header.spice"
    assert f'.include "{fit_header}"' in fit_deck.read_text()
    assert fit_header.read_text() == HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    assert header.read_text() == HEADER


def test_nominal_header_keeps_a_nominal_run():
    nominal = HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    assert trim_bench.nominal_header(nominal) == nominal
    assert ".param mc_mm_switch = 0" in trim_bench.nominal_header(HEADER.replace("MC_MM_SWITCH=1", "mc_mm_switch = 1"))


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=1\n", ""),
                                    HEADER.replace(".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=1\n" * 2),
                                    HEADER.replace("MC_MM_SWITCH", "MC_MM_SWITCHED")])
def test_a_header_without_one_switch_fails(header):
    with pytest.raises(ValueError, match="MC_MM_SWITCH"):
        trim_bench.nominal_header(header)


def test_the_bench_stops_on_a_header_without_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param MC_MM_SWITCH=1\n", ""))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(trim_bench.ROOT / "model" / "trim_bench.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "Error: trim bench:" in result.stdout and "MC_MM_SWITCH" in result.stdout
    assert not (tmp_path / "fit.cir").exists()


def test_the_session_runs_every_line_of_the_live_test():
    commands = trim_bench.live_commands()
    for piece in ("branch_current.spice", "i3_current.spice", "tail_current.spice"):
        lines = trim_bench.deck_commands(trim_bench.ROOT / "benches" / piece)
        assert lines and all(line in commands for line in lines), piece
    assert not any(line.lower().startswith(".include") for line in commands)
    assert [line for line in commands if line.startswith("echo")] == [
        line for line in trim_bench.deck_commands(trim_bench.ROOT / "benches" / "op_live.spice")
        if line.startswith("echo")]


@pytest.fixture(scope="module")
def session_chip(tmp_path_factory):
    # libngspice is loaded once for the module, as the trim bench loads it once for a run
    folder = tmp_path_factory.mktemp("session")
    chip = trim_bench.Chip(folder, 1.8)
    yield chip, folder
    chip.close()


def test_the_session_judges_the_stand_in_as_the_benches_do(session_chip):
    chip, folder = session_chip
    chip.load(live_standin.write(folder / "live.cir", i3=3.6e-6, control=False))
    chip.set_temperature(27.0)
    assert chip.vref() == pytest.approx(1.12, abs=1e-9)
    value = chip.session.value
    assert value("live") == 1
    assert value("i3_ua") == pytest.approx(3.6, rel=1e-3)
    assert value("vref_r5_ua") == pytest.approx(4.0, rel=1e-4)
    assert value("tail_ua") == pytest.approx(live_standin.tail_nominal() * 1e6, rel=1e-3)


@pytest.mark.parametrize("case, name", [({"tail": 0.0}, "tail_ua"), ({"i3": 0.0}, "i3_ua")])
def test_the_session_stops_on_a_dead_block(session_chip, case, name):
    chip, folder = session_chip
    chip.load(live_standin.write(folder / "dead.cir", control=False, **case))
    chip.set_temperature(27.0)
    with pytest.raises(trim_bench.SimulationError, match="I3 .* summer tail"):
        chip.vref()
    assert chip.session.value(name) == pytest.approx(0.0, abs=1e-3)
