from pathlib import Path

import numpy as np
import pytest

from pepvgoref_model.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_header_lookup():
    data = read_wrdata(CASES / "vref_dc_vecnames.dat", ["temp-sweep", "v(vbe)", "v(vref)"])
    assert list(data) == ["temp-sweep", "v(vbe)", "v(vref)"]
    np.testing.assert_array_equal(data["temp-sweep"], [-40.0, 27.0, 85.0, 125.0])
    np.testing.assert_array_equal(data["v(vref)"], [1.1996125, 1.200205, 1.2000873, 1.1997418])
    np.testing.assert_array_equal(data["v(vbe)"], [0.8204868, 0.7, 0.5932441, 0.5140007])


def test_header_lookup_ignores_case_and_accepts_a_string_path():
    data = read_wrdata(str(CASES / "vref_dc_vecnames.dat"), ["V(VBE)"])
    assert data["V(VBE)"][1] == 0.7


def test_plain_pairs_take_scale_then_vectors():
    data = read_wrdata(CASES / "vref_tran_plain.dat", ["time", "v(vref)", "v(vdd)"])
    np.testing.assert_array_equal(data["time"], [0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    np.testing.assert_array_equal(data["v(vref)"], [0.0, 0.995, 1.03, 1.005, 1.0])
    np.testing.assert_array_equal(data["v(vdd)"], [0.0, 1.8, 1.8, 1.8, 1.8])


def test_plain_single_scale_gives_the_same_columns():
    names = ["time", "v(vref)", "v(vdd)"]
    single = read_wrdata(CASES / "vref_tran_singlescale.dat", names)
    paired = read_wrdata(CASES / "vref_tran_plain.dat", names)
    for name in names:
        np.testing.assert_array_equal(single[name], paired[name])


def test_non_finite_column_raises_only_when_requested():
    data = read_wrdata(CASES / "nan_value.dat", ["v(vbe)"])
    np.testing.assert_array_equal(data["v(vbe)"], [0.8204868, 0.7, 0.5140007])
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(CASES / "nan_value.dat", ["v(vref)"])


@pytest.mark.parametrize(
    "name, columns, message",
    [
        ("missing.dat", ["v(vref)"], "does not exist"),
        ("ragged.dat", ["v(vref)"], "line 3 has 1 fields"),
        ("non_numeric.dat", ["v(vref)"], "line 3 field 2"),
        ("header_only.dat", ["v(vref)"], "no data"),
        ("vref_dc_vecnames.dat", ["v(vout)"], "no column"),
        ("vref_dc_vecnames.dat", [], "no columns"),
        ("vref_tran_plain.dat", ["time", "v(vref)"], "does not fit"),
        ("vref_tran_plain.dat", ["v(vref)"], "scale"),
        ("scale_mismatch.dat", ["time", "v(a)", "v(b)"], "differing columns"),
    ],
)
def test_garbled_file_raises(name, columns, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, columns)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path, ["v(vref)"])
