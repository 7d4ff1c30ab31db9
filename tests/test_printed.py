import pytest

from pepvgoref_model import read_printed


def test_values_by_name(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("tramp_s = 1.0000000000e-06\n\nVDD_V = 1.62\nlive = 1.0\n")
    assert read_printed(path, ["vdd_v", "tramp_s"]) == {"vdd_v": 1.62, "tramp_s": 1e-6}


@pytest.mark.parametrize("text", ["live = one\n", "live 1\n", "live = nan\n", "live = 1\nlive = 0\n", "tramp_s = 1\n"])
def test_garbled_repeated_or_missing_values_fail(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_printed(path, ["live"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_printed(tmp_path / "op.txt", ["live"])
