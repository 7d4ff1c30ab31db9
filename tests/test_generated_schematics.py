import pathlib
import shutil
import subprocess
import sys

import pytest

XSCHEM = pathlib.Path(__file__).resolve().parents[1] / "xschem"
GENERATORS = sorted(path.stem for path in XSCHEM.glob("*.py") if path.stem != "schematic")


def test_every_generated_cell_has_its_script():
    assert {"kuijk_core", "atb_mux", "summer", "bootstrap", "core_ota"} <= set(GENERATORS)


@pytest.mark.parametrize("cell", GENERATORS)
def test_committed_schematic_is_the_script_output(tmp_path, cell):
    shutil.copy(XSCHEM / "schematic.py", tmp_path)
    shutil.copy(XSCHEM / f"{cell}.py", tmp_path)
    subprocess.run([sys.executable, str(tmp_path / f"{cell}.py"), str(tmp_path)], check=True, cwd=tmp_path)
    written = sorted(path.name for path in tmp_path.glob(f"{cell}.s[cy][hm]"))
    assert f"{cell}.sch" in written
    for name in written:
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), f"{name} differs from its generator's output"
