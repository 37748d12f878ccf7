import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
FRONT_KNOWN = ROOT / "tests" / "cases" / "front_devices_known.txt"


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


@pytest.fixture(scope="module")
def front_netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("no xschem on PATH")
    folder = tmp_path_factory.mktemp("front")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    completed = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder), "-N", "front.spice",
         str(XSCHEM / "front.sch")],
        cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        check=False, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    netlist = (folder / "front.spice").read_text()
    assert "IS MISSING" not in netlist, netlist
    return [line for line in netlist.splitlines() if line.startswith(("X", ".subckt"))]


def test_front_schematic_is_drawn_with_wires():
    sheet = (XSCHEM / "front.sch").read_text().splitlines()
    assert any(line.startswith("N ") for line in sheet), "front.sch has no wires"


def test_front_netlist_has_no_unconnected_pin(front_netlist):
    # xschem names a net that reaches no label or port net1, net2 and so on
    unnamed = sorted({net for line in front_netlist for net in line.split()[1:] if re.fullmatch(r"net\d+", net)})
    assert not unnamed, f"unconnected pins on {unnamed}"


def test_front_devices_are_the_known_list(front_netlist):
    known = [line for line in FRONT_KNOWN.read_text().splitlines() if line and not line.startswith("*")]
    assert sorted(front_netlist) == known
