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

# every net pair present, with its halves bridged so that they match
BALANCED = BALANCED.replace(".ends", "".join(
    f"Cb_{name} {positive} {negative} 1f\n" for name, (positive, negative) in capsym.default_pairs().items())
    + ".ends")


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


def balanced(extra=""):
    return BALANCED.format(x1p=1, x1n=1, outp=1, outn=1).replace(".ends", extra + ".ends")


def test_known_pairs():
    result = capsym.measure(CASES / "capsym_known.spice")
    expected = {"xgin_sp": 0.675, "xgfb_tda": 0.2, "inp": 0.05, "xdamp_lc_p": 0.1, "xdamp_lf_p": 0.1,
                "x1p": 2.0, "outp": 0.0}
    assert len(result["pairs"]) == 2 + 1 + 4 * 9
    for name, pair in result["pairs"].items():
        assert pair["fF"] == pytest.approx(expected.get(name, 0.0), abs=1e-9), name
    assert not result["pairs"]["x1p"]["inner"] and result["pairs"]["inp"]["inner"]
    assert result["pairs"]["xgint_da"]["halves"] == ("xgint_xcore_da", "xgint_xcore_db")
    assert result["inner_pair_worst"] == "xgin_sp"
    assert result["inner_pair_worst_fF"] == pytest.approx(0.675, abs=1e-9)


def test_command_line_prints_every_pair():
    completed = run(CASES / "capsym_known.spice")
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["pair_fF_xgin_sp"] == pytest.approx(0.675)
    assert printed["pair_fF_xgfb_tda"] == pytest.approx(0.2)
    assert printed["pair_fF_inp"] == pytest.approx(0.05)
    assert printed["pair_fF_x1p"] == pytest.approx(2.0)
    assert printed["pair_fF_xgint_ds3_p"] == 0
    assert printed["inner_pair_worst_fF"] == pytest.approx(0.675)
    assert "inner pair worst: xgin_sp" in completed.stdout.splitlines()
    assert sum(name.startswith("pair_fF_") for name in printed) == 39


@pytest.mark.parametrize("net", ["xgint_xcore_ds2_p", "xgint_xcore_ds2_n", "inp", "inn"])
def test_unequal_pair_in_both_orders(tmp_path, net):
    result = capsym.measure(write(tmp_path, balanced(f"Cx0 {net} vss 0.3f\n")))
    name = "inp" if net in ("inp", "inn") else "xgint_ds2_p"
    assert result["pairs"][name]["fF"] == pytest.approx(0.3, rel=1e-9)
    assert result["inner_pair_worst"] == name
    assert result["inner_pair_worst_fF"] == pytest.approx(0.3, rel=1e-9)


def test_worst_inner_pair_leaves_out_the_integrating_nodes(tmp_path):
    extra = "Cx0 x1n vss 5f\nCx1 xgfb_xcore_tdb vss 0.1f\nCx2 xgin_xcore_lf_p vss 0.2f\n"
    result = capsym.measure(write(tmp_path, balanced(extra)))
    assert result["pairs"]["x1p"]["fF"] == pytest.approx(5.0, rel=1e-9)
    assert result["inner_pair_worst"] == "xgin_lf_p"
    assert result["inner_pair_worst_fF"] == pytest.approx(0.2, rel=1e-9)


def test_pair_counts_pieces_and_not_its_own_bridge(tmp_path):
    extra = "Cx0 xgin_xcore_sp__1 vss 0.3f\nCx1 xgin_xcore_sp__2 xgin_xcore_sn 4f\nCx2 xgin_xcore_sn__1 x1p 0.3f\n"
    result = capsym.measure(write(tmp_path, balanced(extra)))
    assert result["pairs"]["xgin_sp"]["fF"] == pytest.approx(0.0, abs=1e-9)
    assert result["pairs"]["x1p"]["fF"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("net", ["xgfb_xcore_tdb", "xdamp_xcore_ds3_p", "inn"])
def test_missing_pair_net_fails(tmp_path, net):
    path = write(tmp_path, balanced().replace(net, net + "x"))
    with pytest.raises(capsym.NetlistError, match=f"no net {net}"):
        capsym.measure(path)
    completed = run(path)
    assert completed.returncode != 0
    assert net in completed.stderr
    assert "inner_pair_worst_fF" not in completed.stdout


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
