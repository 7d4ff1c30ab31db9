import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))

from records import extremes, markdown, table  # noqa: E402

FIGURES = {"startup": ["t_settle_us", "vref_overshoot_pct"]}


def run_folder(root, name, lines):
    folder = root / "spec" / "startup" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = -40\n" + "".join(f"{line}\n" for line in lines))
    return folder


def two_runs(tmp_path, first, second):
    run_folder(tmp_path, "a_cold", ["live = 1", f"t_settle_us = {first}", "vref_overshoot_pct = 2.5"])
    run_folder(tmp_path, "b_hot", ["live = 1", f"t_settle_us = {second}", "vref_overshoot_pct = 0.1"])
    return table(tmp_path / "spec", FIGURES)


def test_figures_and_state_read_from_the_logs(tmp_path):
    rows = two_runs(tmp_path, 7.99, 5.79)
    assert rows[0] == ("startup", "a_cold", True, {"t_settle_us": 7.99, "vref_overshoot_pct": 2.5})
    assert "| startup | a_cold | live | t_settle_us 7.99, vref_overshoot_pct 2.5 |" in markdown(
        {"title": "T", "source": "S"}, rows)


@pytest.mark.parametrize("first, second", [(7.99, 25.8), (25.8, 7.99)])
def test_greatest_found_in_either_order(tmp_path, first, second):
    found = extremes(two_runs(tmp_path, first, second))
    low, high = found[("startup", "t_settle_us")]
    assert high[0] == 25.8 and low[0] == 7.99
    assert high[1] == ("b_hot" if second > first else "a_cold")


def test_a_run_that_is_not_live_is_named(tmp_path):
    run_folder(tmp_path, "dead", ["live = 0", "t_settle_us = 1", "vref_overshoot_pct = 0"])
    text = markdown({"title": "T", "source": "S"}, table(tmp_path / "spec", FIGURES))
    assert "| startup | dead | not live |" in text
    assert "Runs not live: dead." in text


def test_a_missing_figure_fails(tmp_path):
    run_folder(tmp_path, "short", ["live = 1", "t_settle_us = 4.2"])
    with pytest.raises(SystemExit, match="printed no vref_overshoot_pct"):
        table(tmp_path / "spec", FIGURES)


def test_a_missing_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="missing"):
        table(tmp_path / "spec", FIGURES)


def test_a_garbled_figure_fails(tmp_path):
    run_folder(tmp_path, "garbled", ["live = 1", "t_settle_us = fast", "vref_overshoot_pct = 0"])
    with pytest.raises(ValueError):
        table(tmp_path / "spec", FIGURES)


def test_a_run_that_printed_an_error_is_recorded_with_it(tmp_path):
    run_folder(tmp_path, "low_supply", ["live = 1", "Error: the supply ends at 1.55 V"])
    rows = table(tmp_path / "spec", FIGURES)
    assert rows[0][3] == "the supply ends at 1.55 V"
    text = markdown({"title": "T", "source": "S"}, rows)
    assert "| startup | low_supply | live | no figure: the supply ends at 1.55 V |" in text
    assert "Runs without figures: low_supply." in text
