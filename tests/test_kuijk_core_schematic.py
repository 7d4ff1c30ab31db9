import pathlib
import subprocess
import sys

XSCHEM = pathlib.Path(__file__).resolve().parents[1] / "xschem"


def test_committed_schematic_is_the_script_output(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "kuijk_core.py"), str(tmp_path)], check=True)
    for name in ("kuijk_core.sch", "kuijk_core.sym"):
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), f"{name} differs from its generator's output"
