import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "natsym_place.sch"
MACRO = ROOT / "spice" / "natsym.spice"

# the macro's ports once the front stage lands, as the symbol draws them
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "bias_en", "short",
         "trim2", "trim1", "trim0", "bias_good", "front_en", "chop"]


def subckt_ports():
    text = re.sub(r"\n\+", " ", MACRO.read_text())
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt natsym ")]
    assert len(lines) == 1, f"{MACRO} holds {len(lines)} .subckt natsym lines"
    return [port.lower() for port in lines[0][2:] if "=" not in port]


@pytest.fixture(scope="module")
def instance_ports(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("no xschem on PATH")
    folder = tmp_path_factory.mktemp("natsym_symbol")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    completed = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory", "-o", str(folder), "-N", "natsym_place.spice",
         str(SCHEMATIC)],
        cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        check=False, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    netlist = (folder / "natsym_place.spice").read_text()
    assert "IS MISSING" not in netlist, netlist
    calls = [line.split() for line in netlist.splitlines() if line.startswith("xfilter ")]
    assert len(calls) == 1, netlist
    assert ".subckt natsym " not in netlist.lower(), "xschem wrote a body for the hand-written natsym"
    return calls[0]


def test_instance_calls_natsym(instance_ports):
    assert instance_ports[-1] == "natsym"


def test_instance_port_order_is_the_symbol_list(instance_ports):
    assert instance_ports[1:-1] == PORTS


def test_macro_ports_lead_the_symbol_list():
    ports = subckt_ports()
    assert ports == PORTS[:len(ports)]


def test_instance_port_order_is_the_macro(instance_ports):
    assert instance_ports[1:-1] == subckt_ports()
