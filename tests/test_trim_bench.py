import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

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
