import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"


def test_bias_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen_bias.py"), str(tmp_path / "bias.sch"), str(tmp_path / "bias.sym")],
                   check=True, cwd=ROOT)
    for name in ("bias.sch", "bias.sym"):
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name


def test_transconductor_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen_gm_cell.py"), str(tmp_path)], check=True, cwd=ROOT)
    names = sorted(p.name for p in tmp_path.iterdir())
    assert names, "the generator wrote nothing"
    for name in names:
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name


def test_integrator_cap_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen_integrator_cap.py"), str(tmp_path / "integrator_cap.sch")],
                   check=True, cwd=ROOT)
    assert (tmp_path / "integrator_cap.sch").read_text() == (XSCHEM / "integrator_cap.sch").read_text()


def test_front_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen_front.py"), str(tmp_path)], check=True, cwd=ROOT)
    for name in ("front.sch", "front.sym"):
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name
