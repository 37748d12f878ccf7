import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import capsym  # noqa: E402
from script_run import figures, run_script  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "capsym.py"

# one 28.8 um unit: 1.5 fF/um^2 times the area (0.9 and 1.1 times at bcs and
# wcs) plus 0.04 fF/um of perimeter
UNIT_TYP = 1.24416e-12 + 4.608e-15
UNIT_BCS = 1.119744e-12 + 4.608e-15

BALANCED = """\
.subckt biquad1 outp outn
X0 x1p vss cap_cmim w=28.8u l=28.8u
X1 x1n vss cap_cmim w=28.8u l=28.8u
X2 outp vss cap_cmim w=28.8u l=28.8u
X3 outn vss cap_cmim w=28.8u l=28.8u
Cw0 x1p vss {x1p}f
Cw1 x1n vss {x1n}f
Cw2 outp vss {outp}f
Cw3 outn vss {outn}f
.ends biquad1
"""


def write(tmp_path, text, name="biquad1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def test_known_netlist():
    result = capsym.measure(CASES / "capsym_known.spice")
    x1 = result["nodes"]["x1"]
    assert x1["halves"]["x1p"]["c_pf"] == pytest.approx((2 * UNIT_TYP + 17.5e-15) * 1e12, rel=1e-9)
    assert x1["halves"]["x1n"]["c_pf"] == pytest.approx((2 * UNIT_TYP + 15.5e-15) * 1e12, rel=1e-9)
    assert x1["halves"]["x1p"]["units"] == 2 and x1["halves"]["x1n"]["units"] == 2
    bcs_total = 4 * UNIT_BCS + 33e-15
    assert x1["imbalance_pct"] == pytest.approx(200 * 2e-15 / bcs_total, rel=1e-9)
    assert result["nodes"]["x2"]["halves"]["outp"]["units"] == 2
    assert result["nodes"]["x2"]["imbalance_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["imbalance_pct"] == pytest.approx(0.0882928, rel=1e-5)


def test_command_line_prints_every_figure():
    completed = run(CASES / "capsym_known.spice")
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["imbalance_pct"] == pytest.approx(0.08829, abs=1e-5)
    assert printed["imbalance_pct_x1"] == printed["imbalance_pct"]
    assert printed["imbalance_pct_x2"] == 0
    assert printed["c_x1p_pf"] == pytest.approx(2.515036, abs=1e-6)
    assert printed["mim_units_outn"] == 2


@pytest.mark.parametrize("larger", ["x1p", "x1n"])
def test_unequal_halves_in_both_orders(tmp_path, larger):
    loads = {"x1p": 1, "x1n": 1, "outp": 1, "outn": 1}
    loads[larger] = 21
    result = capsym.measure(write(tmp_path, BALANCED.format(**loads)))
    expected = 200 * 20e-15 / (2 * UNIT_BCS + 22e-15)
    assert result["nodes"]["x1"]["imbalance_pct"] == pytest.approx(expected, rel=1e-9)
    assert result["imbalance_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("worse", ["x1", "x2"])
def test_worst_node_in_both_orders(tmp_path, worse):
    loads = {"x1p": 11, "x1n": 1, "outp": 6, "outn": 1} if worse == "x1" else \
        {"x1p": 6, "x1n": 1, "outp": 11, "outn": 1}
    result = capsym.measure(write(tmp_path, BALANCED.format(**loads)))
    other = "x2" if worse == "x1" else "x1"
    assert result["imbalance_pct"] == result["nodes"][worse]["imbalance_pct"]
    assert result["nodes"][worse]["imbalance_pct"] > 1.9 * result["nodes"][other]["imbalance_pct"]


def test_capacitor_between_halves_loads_both(tmp_path):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1)
    bridged = text.replace(".ends", "Cw4 x1p x1n 100f\n.ends")
    before = capsym.measure(write(tmp_path, text))["nodes"]["x1"]["halves"]
    after = capsym.measure(write(tmp_path, bridged, "bridged.spice"))
    for half in ("x1p", "x1n"):
        assert after["nodes"]["x1"]["halves"][half]["c_pf"] == pytest.approx(before[half]["c_pf"] + 0.1)
    assert after["imbalance_pct"] == pytest.approx(0.0, abs=1e-12)


def test_node_names_from_the_command_line(tmp_path):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace("outp", "x2p").replace("outn", "x2n")
    completed = run(write(tmp_path, text), "--node", "x1=x1p,x1n", "--node", "x2=x2p,x2n")
    assert completed.returncode == 0, completed.stderr
    assert "c_x2p_pf" in figures(completed.stdout)


def test_missing_node_fails(tmp_path):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace("outn", "out_n")
    path = write(tmp_path, text)
    with pytest.raises(capsym.NetlistError, match="outn"):
        capsym.measure(path)
    assert run(path).returncode != 0


@pytest.mark.parametrize("line", [
    "Cw9 x1p vss 1.3q",
    "Cw9 x1p 1.3f",
    "X9 x1p vss cap_cmim w=28.8u",
    "V1 x1p 0 1",
    "garbage here",
    ".include other.spice",
])
def test_garbled_line_fails(tmp_path, line):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace(".ends", line + "\n.ends")
    path = write(tmp_path, text)
    with pytest.raises(capsym.NetlistError):
        capsym.measure(path)
    assert run(path).returncode != 0


def test_missing_file_fails(tmp_path):
    completed = run(tmp_path / "absent.spice")
    assert completed.returncode != 0
    assert "imbalance_pct" not in completed.stdout


def test_half_without_mim_fails(tmp_path):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace("X1 x1n vss cap_cmim w=28.8u l=28.8u\n", "")
    with pytest.raises(capsym.NetlistError, match="x1n has no cap_cmim"):
        capsym.measure(write(tmp_path, text))


def test_hierarchical_netlist_fails(tmp_path):
    text = (".subckt unit top bottom\nX0 top bottom cap_cmim w=28.8u l=28.8u\n.ends\n"
            + BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace(".ends", "Xu1 x1p vss unit\n.ends"))
    with pytest.raises(capsym.NetlistError, match="not flat"):
        capsym.measure(write(tmp_path, text))


def test_missing_cell_fails(tmp_path):
    text = BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace("biquad1", "biquad2")
    with pytest.raises(capsym.NetlistError, match="no subcircuit biquad1"):
        capsym.measure(write(tmp_path, text))
