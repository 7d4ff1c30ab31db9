import pathlib
import re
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


def shared_points(sheet):
    """Points where labels of different nets meet. xschem joins labels that land on the same
    point, so a device placed over another's pins silently shorts their nets."""
    nets = {}
    for match in re.finditer(r"C \{lab_pin\.sym\} (\S+) (\S+) 0 0 \{name=\S+ lab=(\S+)\}", sheet):
        nets.setdefault((match[1], match[2]), set()).add(match[3])
    return {point: names for point, names in nets.items() if len(names) > 1}


@pytest.mark.parametrize("cell", GENERATORS)
def test_no_two_nets_share_a_label_point(cell):
    assert not shared_points((XSCHEM / f"{cell}.sch").read_text())


def test_a_shared_label_point_is_found():
    sheet = "C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VSS}\nC {lab_pin.sym} 20 30 0 0 {name=l2 lab=vcb}\n" \
            "C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VSS}\nC {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}\n"
    assert shared_points(sheet) == {("20", "30"): {"VSS", "vcb"}}
