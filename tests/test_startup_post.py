import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from startup_post import figures  # noqa: E402

# Three events in one record, each against the same final value of 1.12 V:
# the ramp: VREF rests at 0 V until 1 us, peaks at 1.3 V at 3 us and falls linearly to 1.12 V at 13 us;
# the dip to 0 V from 20 us: VREF falls to 0.3 V, rises to 1.2 V at 24 us and back to 1.12 V at 30 us;
# the dip to 1.0 V from 40 us: VREF falls to 0.95 V at 42.2 us and rises linearly to 1.12 V at 44 us.
RAMP = [(0.0, 0.0), (1e-6, 0.0), (3e-6, 1.3), (13e-6, 1.12), (20e-6, 1.12)]
DIP_0V = [(22.2e-6, 0.3), (24e-6, 1.2), (30e-6, 1.12), (40e-6, 1.12)]
DIP_1V = [(42.2e-6, 0.95), (44e-6, 1.12), (60e-6, 1.12)]
EVENTS = "dip_edge_s = 1e-7\ndip_hold_s = 2e-6\ndip0_start_s = 2e-5\ndip0_bottom_v = 0\ndip1_start_s = 4e-5\ndip1_bottom_v = 1\n"


def folder(tmp_path, wave=RAMP + DIP_0V + DIP_1V, final=1.12, live=1, tramp=1e-6, vdd=1.8, events=EVENTS):
    lines = [f" {t:.10e}  {v:.10e}  {t:.10e}  {v:.10e}  {t:.10e}  0.6  {t:.10e}  {vdd:.4f}" for t, v in wave]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "startup_op.txt").write_text(
        f"tramp_s = {tramp:.10e}\nvdd_v = {vdd:.10e}\nvref_op_v = {final:.10e}\nlive = {live:.10e}\n"
        "core_branch_ua = 3.9\n" + events)
    return tmp_path


def test_known_settling_time_and_overshoot_of_each_event(tmp_path):
    printed = dict(figures(folder(tmp_path)))
    # ramp: upper band edge 1.1312 V crossed at 3 us + 0.1688/0.018 us = 12.378 us; t0 = 0.9 us
    assert float(printed["ramp_settle_us"]) == pytest.approx(11.4778, abs=1e-3)
    assert float(printed["ramp_overshoot_pct"]) == pytest.approx(16.0714, abs=1e-3)
    # dip to 0 V: the supply is back at 1.62 V at 22.1 + 0.1 * 1.62/1.8 = 22.19 us; the band edge
    # is crossed at 24 + 0.0688/0.013333 = 29.16 us
    assert float(printed["dip_0v_settle_us"]) == pytest.approx(6.97, abs=1e-3)
    assert float(printed["dip_0v_overshoot_pct"]) == pytest.approx(7.1429, abs=1e-3)
    # dip to 1.0 V: back at 1.62 V at 42.1 + 0.1 * 0.62/0.8 = 42.1775 us; the lower edge 1.1088 V
    # is crossed at 42.2 + 0.1588/0.094444 = 43.8814 us
    assert float(printed["dip_1v_settle_us"]) == pytest.approx(1.7039, abs=1e-3)
    assert float(printed["dip_1v_overshoot_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["t_settle_us"]) == pytest.approx(11.4778, abs=1e-3)
    assert float(printed["vref_overshoot_pct"]) == pytest.approx(16.0714, abs=1e-3)
    assert float(printed["vref_end_error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_the_worst_event_wins_whichever_comes_first(tmp_path):
    # a quiet ramp, so that the dip to 0 V sets both figures: VREF rises with the supply and
    # enters the band at 0.99 us, 0.09 us after t0
    quiet = [(0.0, 0.0), (1e-6, 1.12), (20e-6, 1.12)]
    printed = dict(figures(folder(tmp_path, wave=quiet + DIP_0V + DIP_1V)))
    assert float(printed["ramp_settle_us"]) == pytest.approx(0.09, abs=1e-3)
    assert float(printed["t_settle_us"]) == pytest.approx(6.97, abs=1e-3)
    assert float(printed["vref_overshoot_pct"]) == pytest.approx(7.1429, abs=1e-3)


def test_t0_on_a_slow_ramp_at_the_high_supply(tmp_path):
    # t0 = 10 us * 1.62 / 1.98 = 8.1818 us
    printed = dict(figures(folder(tmp_path, tramp=10e-6, vdd=1.98)))
    assert float(printed["ramp_settle_us"]) == pytest.approx(12.378 - 8.1818, abs=1e-3)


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
        figures(folder(tmp_path, wave=[(0.0, 0.0), (1e-6, 0.0), (3e-6, 0.9), (13e-6, 0.9), (20e-6, 0.9)] + DIP_0V + DIP_1V))


def test_a_dip_that_does_not_recover_before_the_next_fails(tmp_path):
    # VREF still at 1.0 V when the second dip starts
    stuck = [(22.2e-6, 0.3), (24e-6, 1.0), (40e-6, 1.0)]
    with pytest.raises(ValueError, match="from the operating point"):
        figures(folder(tmp_path, wave=RAMP + stuck + DIP_1V))


def test_a_supply_below_the_specified_range_fails(tmp_path):
    with pytest.raises(ValueError, match="never reaches"):
        figures(folder(tmp_path, vdd=1.55))


def test_missing_or_garbled_inputs_fail(tmp_path):
    path = folder(tmp_path, events=EVENTS.replace("dip1_start_s = 4e-5\n", ""))
    with pytest.raises(ValueError, match="lacks dip1_start_s"):
        figures(path)
    path = folder(tmp_path)
    (path / "startup_op.txt").write_text("tramp_s = 1e-6\nvdd_v = 1.8\nvref_op_v = abc\nlive = 1\ncore_branch_ua = 3\n" + EVENTS)
    with pytest.raises(ValueError):
        figures(path)
    (path / "startup_op.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        figures(path)
