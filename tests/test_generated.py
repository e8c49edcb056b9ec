import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_trim_dac_matches_its_generator(tmp_path):
    written = tmp_path / "trim_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "circuits" / "make_trim_dac.py"), str(written)],
                   check=True)
    assert written.read_text() == (ROOT / "circuits" / "trim_dac.spice").read_text()
