import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))

from records import RECORDS, extremes, markdown, order, spec_folders, table  # noqa: E402

FIGURES = {"startup": ["t_settle_us", "vref_overshoot_pct"]}
RECORD = {"title": "T", "source": "S", "figures": FIGURES}
TRIM = ["tc_ppm", "vref_err_mv", "r5_code", "r2_final_code", "r4_code"]


def run_folder(root, name, lines, bench="startup", log="run.log"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text("Doing analysis at TEMP = -40\n" + "".join(f"{line}\n" for line in lines))
    return folder


def two_runs(tmp_path, first, second):
    run_folder(tmp_path, "ss_1v62_m40", ["live = 1", f"t_settle_us = {first}", "vref_overshoot_pct = 2.5"])
    run_folder(tmp_path, "ff_1v98_125", ["live = 1", f"t_settle_us = {second}", "vref_overshoot_pct = 0.1"])
    return table(tmp_path / "spec", FIGURES)


def test_figures_and_state_read_from_the_logs(tmp_path):
    rows = two_runs(tmp_path, 7.99, 5.79)
    assert rows[0] == ("startup", "ss_1v62_m40", True, {"t_settle_us": 7.99, "vref_overshoot_pct": 2.5})
    text = markdown(RECORD, rows)
    assert "| Run | State | t_settle_us | vref_overshoot_pct |" in text
    assert "| ss_1v62_m40 | live | 7.99 | 2.5 |" in text


@pytest.mark.parametrize("first, second", [(7.99, 25.8), (25.8, 7.99)])
def test_greatest_found_in_either_order(tmp_path, first, second):
    found = extremes(two_runs(tmp_path, first, second))
    low, high = found[("startup", "t_settle_us")]
    assert high[0] == 25.8 and low[0] == 7.99
    assert high[1] == ("ff_1v98_125" if second > first else "ss_1v62_m40")


def test_a_run_that_is_not_live_is_named(tmp_path):
    run_folder(tmp_path, "tt", ["live = 0", "t_settle_us = 1", "vref_overshoot_pct = 0"])
    text = markdown(RECORD, table(tmp_path / "spec", FIGURES))
    assert "| tt | not live | 1 | 0 |" in text
    assert "Runs not live: startup tt." in text


def test_a_missing_figure_fails(tmp_path):
    run_folder(tmp_path, "short", ["live = 1", "t_settle_us = 4.2"])
    with pytest.raises(SystemExit, match="printed no vref_overshoot_pct"):
        table(tmp_path / "spec", FIGURES)


def test_a_folder_with_no_log_fails(tmp_path):
    (tmp_path / "spec" / "startup" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="holds no log"):
        table(tmp_path / "spec", FIGURES)


def test_a_missing_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="missing"):
        table(tmp_path / "spec", FIGURES)


def test_a_garbled_figure_fails(tmp_path):
    run_folder(tmp_path, "garbled", ["live = 1", "t_settle_us = fast", "vref_overshoot_pct = 0"])
    with pytest.raises(SystemExit, match="t_settle_us = fast, which is not a number"):
        table(tmp_path / "spec", FIGURES)


def test_a_figure_printed_as_failed_is_listed_without_figures(tmp_path):
    run_folder(tmp_path, "ss_1v62_m40", ["live = 0", "t_settle_us = failed", "vref_overshoot_pct = failed"])
    run_folder(tmp_path, "tt", ["live = 1", "t_settle_us = 3", "vref_overshoot_pct = 0"])
    rows = table(tmp_path / "spec", FIGURES)
    assert dict((row[1], row[3]) for row in rows)["ss_1v62_m40"] == "t_settle_us, vref_overshoot_pct failed"
    text = markdown(RECORD, rows)
    assert "Runs without figures: startup ss_1v62_m40." in text


def test_a_run_that_printed_an_error_is_recorded_with_it(tmp_path):
    run_folder(tmp_path, "ss_1v55_m40", ["live = 1", "Error: the supply ends at 1.55 V"])
    rows = table(tmp_path / "spec", FIGURES)
    assert rows[0][3] == "the supply ends at 1.55 V"
    text = markdown(RECORD, rows)
    assert "| ss_1v55_m40 | live | no figure: the supply ends at 1.55 V |  |" in text
    assert "Runs without figures: startup ss_1v55_m40." in text


def test_trim_is_recorded_from_its_command_log(tmp_path):
    figures = {"trim": TRIM}
    run_folder(tmp_path, "fs_1v98_125", ["vgo_v = 1.110069", "r5_code = 15", "r2_code = 58", "r4_code = 102",
                                         "r2_final_code = 57", "vref_err_mv = 0.15", "tc_ppm = 3.7", "live = 1"],
               bench="trim", log="command.log")
    run_folder(tmp_path, "ss_1v62_m40", ["Error: trim bench: r4 ends at code 255, a rail of 0 to 255"],
               bench="trim", log="command.log")
    rows = table(tmp_path / "spec", figures)
    assert rows[1] == ("trim", "fs_1v98_125", True, {"tc_ppm": 3.7, "vref_err_mv": 0.15, "r5_code": 15,
                                                     "r2_final_code": 57, "r4_code": 102})
    text = markdown({"title": "T", "source": "S", "figures": figures}, rows)
    assert "| fs_1v98_125 | live | 3.7 | 0.15 | 15 | 57 | 102 |" in text
    assert "| ss_1v62_m40 | not live | no figure: trim bench: r4 ends at code 255" in text


def test_crossings_record_trim_with_its_codes():
    assert RECORDS["crossings"]["figures"]["trim"] == TRIM


def test_corners_sort_by_process_then_temperature_supply_and_passives():
    folders = ["fs_1v98_125", "tt", "ss_1v62_m40_rlow", "tt_1v62_125", "ss_1v55_m40", "ff_1v62_125_rhigh",
               "tt_1v98_m40", "ss_1v62_m40", "ff_1v62_125", "sf_1v62_m40", "tt_1v62_m40", "odd"]
    assert sorted(folders, key=order) == [
        "tt_1v62_m40", "tt_1v98_m40", "tt", "tt_1v62_125", "ss_1v55_m40", "ss_1v62_m40", "ss_1v62_m40_rlow",
        "ff_1v62_125", "ff_1v62_125_rhigh", "sf_1v62_m40", "fs_1v98_125", "odd"]


def test_settings_and_samples_sort_as_numbers():
    folders = ["tt_sample_10", "tt_sample_2", "tt_temp_125_tramp_1e-06", "tt_temp_-40_tramp_0.0001",
               "tt_temp_-40_tramp_1e-06", "tt_vdd_1.98", "tt_vdd_1.55"]
    assert sorted(folders, key=order) == [
        "tt_sample_2", "tt_sample_10", "tt_temp_-40_tramp_1e-06", "tt_temp_-40_tramp_0.0001",
        "tt_temp_125_tramp_1e-06", "tt_vdd_1.55", "tt_vdd_1.98"]


def test_a_record_gathers_the_runs_of_one_make_target(tmp_path):
    run_folder(tmp_path / "trim", "tt_1v62_m40", ["tc_ppm = 3", "vref_err_mv = 0.1", "r5_code = 16",
                                                   "r2_final_code = 64", "r4_code = 128", "live = 1"],
               bench="trim", log="command.log")
    run_folder(tmp_path / "loops", "tt", ["live = 1", "t_settle_us = 4", "vref_overshoot_pct = 0.1"])
    runs = spec_folders(tmp_path)
    rows = table(runs, {"trim": TRIM, "startup": FIGURES["startup"]})
    assert [(bench, folder) for bench, folder, _, _ in rows] == [("trim", "tt_1v62_m40"), ("startup", "tt")]


def test_a_folder_run_twice_fails(tmp_path):
    for run in ("first", "second"):
        run_folder(tmp_path / run, "tt", ["live = 1", "t_settle_us = 4", "vref_overshoot_pct = 0.1"])
    with pytest.raises(SystemExit, match="in two runs"):
        table(spec_folders(tmp_path), FIGURES)


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no spec folder"):
        spec_folders(tmp_path)
