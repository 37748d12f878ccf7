import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402
from script_run import figures, run_script  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL, METAL1, METAL3, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (30, 0), (134, 0)


def gds(tmp_path, boxes, cell="biquad1"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "layout.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def nplus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (METAL1, (x, y, x + size, y + size))]


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def rule_entry(result, name):
    return next(entry for entry in result["spacing"] if entry["rule"] == name)


# LU.b

@pytest.mark.parametrize("gap, margin, violations", [(19.0, 1.0, 0), (21.0, -1.0, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_tie_distance(tmp_path, gap, margin, violations, side):
    # the far edge of the 1 um N+ square lies gap um from the tie
    x = gap if side == "right" else -gap
    result = rules.measure(gds(tmp_path, nplus(0, 0) + tie(x, 0)))
    assert result["lub"]["margin_um"] == pytest.approx(margin, abs=0.002)
    assert result["lub"]["violations"] == violations


def test_worst_of_two_areas_in_both_orders(tmp_path):
    for first, second in ((19.0, 21.0), (21.0, 19.0)):
        boxes = nplus(0, 0) + tie(first, 0) + nplus(0, 100) + tie(second, 100)
        result = rules.measure(gds(tmp_path, boxes))
        assert result["lub"]["margin_um"] == pytest.approx(-1.0, abs=0.002)
        assert result["lub"]["violations"] == 1
        assert result["lub"]["areas"] == 2


def test_distance_is_euclidean(tmp_path):
    # 12.2 um across and 16.2 um up is 20.28 um, over the limit on a diagonal
    boxes = [(ACTIV, (0, 0, 0.2, 0.2)), (METAL1, (0, 0, 0.2, 0.2))] + tie(12.2, 16.2)
    result = rules.measure(gds(tmp_path, boxes))
    assert result["lub"]["margin_um"] == pytest.approx(20.0 - 20.280, abs=0.003)
    assert result["lub"]["violations"] == 1


def test_nplus_inside_nwell_is_not_applicable(tmp_path):
    path = gds(tmp_path, nplus(0, 0) + [(NWELL, (-1, -1, 2, 2))])
    assert rules.measure(path)["lub"] is None
    completed = run(path)
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert "lub_margin_um" not in printed and "lub_violations" not in printed
    assert "not applicable" in completed.stdout


def test_nplus_without_any_tie_fails(tmp_path):
    assert run(gds(tmp_path, nplus(0, 0))).returncode != 0


def test_devices_without_metal1_fail(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1))] + tie(5, 0)
    completed = run(gds(tmp_path, boxes))
    assert completed.returncode != 0
    assert "Metal1" in completed.stderr


def test_missing_file_fails(tmp_path):
    completed = run(tmp_path / "absent.gds")
    assert completed.returncode != 0
    assert "margin" not in completed.stdout


def test_missing_top_cell_fails(tmp_path):
    assert run(gds(tmp_path, nplus(0, 0) + tie(5, 0), cell="other")).returncode != 0


# wide-metal spacing: rule, layer, wide line width, narrow line width, run used

SPACING_CASES = [
    ("M1.e", METAL1, 1.0, 0.2, 5.0),
    ("M3.e", METAL3, 0.5, 0.2, 5.0),
    ("M1.f", METAL1, 12.0, 1.0, 20.0),
    ("TM2.bR", TOPMETAL2, 6.0, 2.0, 60.0),
]
REQUIRED = {"M1.e": 0.22, "M3.e": 0.24, "M1.f": 0.6, "TM2.bR": 5.0}
RUN_LIMIT = {"M1.e": 1.0, "M1.f": 10.0, "TM2.bR": 50.0}


def pair(layer, wide, narrow, space, run, wide_left=True, length=None):
    length = length or run + 10
    if wide_left:
        return [(layer, (0, 0, wide, length)), (layer, (wide + space, 5, wide + space + narrow, 5 + run))]
    return [(layer, (0, 5, narrow, 5 + run)), (layer, (narrow + space, 0, narrow + space + wide, length))]


@pytest.mark.parametrize("rule, layer, wide, narrow, run", SPACING_CASES)
@pytest.mark.parametrize("inside", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
def test_space_just_inside_and_outside(tmp_path, rule, layer, wide, narrow, run, inside, wide_left):
    space = REQUIRED[rule] + (-0.01 if inside else 0.01)
    result = rules.measure(gds(tmp_path, pair(layer, wide, narrow, space, run, wide_left)))
    entry = rule_entry(result, rule)
    assert entry["margin_um"] == pytest.approx(-0.01 if inside else 0.01, abs=1e-6)
    assert entry["violations"] == (1 if inside else 0)


@pytest.mark.parametrize("rule, layer, wide, narrow, run", [case for case in SPACING_CASES if case[0] != "M3.e"])
@pytest.mark.parametrize("longer", [False, True])
def test_run_just_below_and_above(tmp_path, rule, layer, wide, narrow, run, longer):
    space = REQUIRED[rule] - 0.01
    parallel = RUN_LIMIT[rule] + (0.01 if longer else -0.01)
    boxes = pair(layer, wide, narrow, space, parallel, length=parallel + 10)
    entry = rule_entry(rules.measure(gds(tmp_path, boxes)), rule)
    assert entry["violations"] == (1 if longer else 0)


@pytest.mark.parametrize("width, violations", [(0.3, 0), (0.31, 1)])
def test_line_just_wide_enough(tmp_path, width, violations):
    boxes = [(METAL1, (0, 0, width, 5)), (METAL1, (width + 0.2, 0, width + 0.4, 5))]
    assert rule_entry(rules.measure(gds(tmp_path, boxes)), "M1.e")["violations"] == violations


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_two_wide_lines(tmp_path, space, violations):
    boxes = [(METAL1, (0, 0, 1, 5)), (METAL1, (1 + space, 0, 2 + space, 5))]
    entry = rule_entry(rules.measure(gds(tmp_path, boxes)), "M1.e")
    assert entry["violations"] == violations
    assert entry["margin_um"] == pytest.approx(space - 0.22, abs=1e-6)


def test_stub_of_a_wide_line_is_not_a_space(tmp_path):
    boxes = [(METAL1, (0, 0, 1, 5)), (METAL1, (1, 2, 4, 2.2))]
    result = rules.measure(gds(tmp_path, boxes))
    assert all(entry["pairs"] == 0 for entry in result["spacing"])


def test_command_line_figures(tmp_path):
    boxes = nplus(0, 0) + tie(19, 0) + pair(METAL3, 0.5, 0.2, 0.23, 5.0)
    completed = run(gds(tmp_path, boxes))
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["lub_margin_um"] == pytest.approx(1.0, abs=0.002)
    assert printed["lub_violations"] == 0
    assert printed["metal_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert printed["metal_space_violations"] == 1
    assert printed["m3_e_violations"] == 1


def labelled(tmp_path, names):
    layout = db.Layout()
    layout.read(str(gds(tmp_path, nplus(0, 0) + tie(5, 0))))
    top = layout.cell("biquad1")
    for number, name in enumerate(names):
        top.shapes(layout.layer(*METAL1)).insert(db.DText(name, db.DTrans(0.5, 0.5 + number * 0.01)))
    path = tmp_path / "labelled.gds"
    layout.write(str(path))
    return path


def test_netlist_ports_are_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt biquad1 inp inn\n+ outp outn\nX0 outp vss cap_cmim w=28.8u l=28.8u\n.ends\n")
    assert run("--netlist", netlist, labelled(tmp_path, ["inp", "inn", "outp", "OUTN"])).returncode == 0
    completed = run("--netlist", netlist, labelled(tmp_path, ["inp", "inn", "outp"]))
    assert completed.returncode != 0
    assert "outn" in completed.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt biquad2 inp inn\n.ends\n")
    assert run("--netlist", netlist, labelled(tmp_path, ["inp", "inn"])).returncode != 0
