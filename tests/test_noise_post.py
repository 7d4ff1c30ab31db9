import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from noise_post import contributors, shares  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_blocks_add_in_power_and_detail_lines_are_dropped():
    found = contributors(CASES / "noise_contributors.txt")
    assert len(found) == 5
    result = shares(found)
    # the OTA pair: 0.3 and 0.4 uV/rtHz add to 0.5, not 0.7 and not 0.59 with the 1/f line counted twice
    assert result["ota"] == pytest.approx(5e-7, rel=1e-9)
    assert result["core"] == pytest.approx(1.2e-7, rel=1e-9)
    assert result["summer"] == pytest.approx(5e-8, rel=1e-9)
    assert result["testbench"] == pytest.approx(1e-9, rel=1e-9)
    assert result["boot"] == 0.0
    assert math.isclose(sum(value ** 2 for value in result.values()), sum(value ** 2 for value in found.values()))


def test_a_garbled_density_fails(tmp_path):
    with pytest.raises(ValueError):
        contributors(CASES / "noise_contributors_garbled.txt")


def test_a_file_without_devices_fails(tmp_path):
    empty = tmp_path / "contributors.txt"
    empty.write_text("frequency = 1.000000e+03\nonoise_spectrum = 1e-07\n")
    with pytest.raises(ValueError):
        contributors(empty)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        contributors(tmp_path / "contributors.txt")
