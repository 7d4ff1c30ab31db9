import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from startup_post import figures  # noqa: E402

# VREF rests at 0 V until 1 us, peaks at 1.3 V at 3 us, falls linearly to 1.12 V at 13 us and stays
TIMES = [0.0, 1e-6, 3e-6, 13e-6, 40e-6]
VREF = [0.0, 0.0, 1.3, 1.12, 1.12]


def folder(tmp_path, vref=VREF, final=1.12, live=1, tramp=1e-6, vdd=1.8):
    lines = [f" {t:.10e}  {v:.10e}  {t:.10e}  {v:.10e}  {t:.10e}  0.6  {t:.10e}  {vdd:.4f}"
             for t, v in zip(TIMES, vref)]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "startup_op.txt").write_text(
        f"tramp_s = {tramp:.10e}\nvdd_v = {vdd:.10e}\nvref_op_v = {final:.10e}\nlive = {live:.10e}\n"
        "core_branch_ua = 3.9\n")
    return tmp_path


def test_known_settling_time_and_overshoot(tmp_path):
    printed = dict(figures(folder(tmp_path)))
    # upper band edge 1.1312 V crossed at 3 us + 0.1688/0.018 us = 12.378 us; t0 = 0.9 us
    assert float(printed["t_settle_us"]) == pytest.approx(11.4778, abs=1e-3)
    assert float(printed["vref_overshoot_pct"]) == pytest.approx(16.0714, abs=1e-3)
    assert float(printed["vref_end_error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_t0_on_a_slow_ramp_at_the_high_supply(tmp_path):
    # t0 = 10 us * 1.62 / 1.98 = 8.1818 us
    printed = dict(figures(folder(tmp_path, tramp=10e-6, vdd=1.98)))
    assert float(printed["t_settle_us"]) == pytest.approx(12.378 - 8.1818, abs=1e-3)


def test_final_value_comes_from_the_operating_point(tmp_path):
    # the record ends 0.05 % above a final of 1.11944 V: within 0.1 %, and the band moves with it
    printed = dict(figures(folder(tmp_path, final=1.11944)))
    assert float(printed["vref_end_error_pct"]) == pytest.approx(0.05002, abs=1e-4)
    assert float(printed["vref_overshoot_pct"]) == pytest.approx((1.3 / 1.11944 - 1) * 100, abs=1e-3)


def test_a_dead_operating_point_gives_no_figure(tmp_path):
    assert dict(figures(folder(tmp_path, live=0)))["t_settle_us"] == "failed"


def test_no_ramp_is_read_from_a_dead_operating_point(tmp_path):
    path = folder(tmp_path, live=0)
    (path / "startup.txt").unlink()
    assert dict(figures(path))["t_settle_us"] == "failed"


def test_a_live_point_without_its_ramp_fails(tmp_path):
    path = folder(tmp_path)
    (path / "startup.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        figures(path)


def test_a_plateau_is_not_final(tmp_path):
    with pytest.raises(ValueError, match="from the operating point"):
        figures(folder(tmp_path, vref=[0.0, 0.0, 0.9, 0.9, 0.9]))


def test_a_supply_below_the_specified_range_fails(tmp_path):
    with pytest.raises(ValueError, match="never reaches"):
        figures(folder(tmp_path, vdd=1.55))


def test_missing_or_garbled_inputs_fail(tmp_path):
    path = folder(tmp_path)
    (path / "startup_op.txt").write_text("tramp_s = 1e-6\nvdd_v = 1.8\nvref_op_v = abc\nlive = 1\ncore_branch_ua = 3\n")
    with pytest.raises(ValueError):
        figures(path)
    (path / "startup_op.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        figures(path)
