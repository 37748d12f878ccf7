import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import centroid  # noqa: E402
from script_run import figures, run_script  # noqa: E402

SCRIPT = ROOT / "layout" / "centroid.py"
ACTIV, GATPOLY, CONT, NWELL, POLYRES = (1, 0), (5, 0), (6, 0), (31, 0), (128, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
LABELS = {METAL1: (8, 25), METAL2: (10, 25)}

# every gate is 2 um long (x) and 4 um wide (y) unless given, on a 5 um column
# and 7 um row pitch
LENGTH, WIDTH, PITCH_X, PITCH_Y = 2.0, 4.0, 5.0, 7.0

# device A (gate inn) is wired on Metal1, device B (gate inp) on Metal2
RINGS = {"A": (METAL1, 3.0, "inn"), "B": (METAL2, 5.0, "inp")}


def box(top, layer, x1, y1, x2, y2):
    top.shapes(top.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def gate(top, x, y, length, width, up, layers):
    # source and drain beside the gate, the poly head with its contact above
    # the top row and below the bottom row
    if ACTIV in layers:
        box(top, ACTIV, x - 1, y, x + length + 1, y + width)
    if NWELL in layers:
        box(top, NWELL, x - 1.5, y - 1, x + length + 1.5, y + width + 1)
    head = y + width + 1.0 if up else y - 1.0
    box(top, GATPOLY, x, y - (0.5 if up else 1.5), x + length, y + width + (1.5 if up else 0.5))
    center = x + length / 2
    if CONT in layers:
        box(top, CONT, center - 0.08, head - 0.08, center + 0.08, head + 0.08)
    box(top, METAL1, center - 0.2, head - 0.2, center + 0.2, head + 0.2)
    return center, head


def wire(top, device, pads, frame):
    metal, distance, name = RINGS[device]
    left, bottom, right, upper = (frame[0] - distance, frame[1] - distance,
                                  frame[2] + distance, frame[3] + distance)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + 0.3), (left, upper - 0.3, right, upper),
                           (left, bottom, left + 0.3, upper), (right - 0.3, bottom, right, upper)):
        box(top, metal, x1, y1, x2, y2)
    for x, y, up in pads:
        if metal == METAL2:
            box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(top, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if up:
            box(top, metal, x - 0.15, y, x + 0.15, upper)
        else:
            box(top, metal, x - 0.15, bottom, x + 0.15, y)
    top.shapes(top.layout().layer(*LABELS[metal])).insert(db.DText(name, db.DTrans(left + 0.15, bottom + 1)))


def draw_quad(top, rows, origin=(0.0, 0.0), widths=None, lengths=None, pitch_x=PITCH_X, pitch_y=PITCH_Y,
              layers=(ACTIV, NWELL, CONT)):
    # rows ("AB/BA") give the top row first, and widths and lengths go by position ("TL")
    widths, lengths = widths or {}, lengths or {}
    pads = {}
    extent = [math.inf, math.inf, -math.inf, -math.inf]
    for row, text in enumerate(rows.split("/")):
        for column, device in enumerate(text):
            position = ("T" if row == 0 else "B") + ("L" if column == 0 else "R")
            x = origin[0] + column * pitch_x
            y = origin[1] + (pitch_y if row == 0 else 0.0)
            length = lengths.get(position, LENGTH)
            pad = gate(top, x, y, length, widths.get(position, WIDTH), row == 0, layers)
            pads.setdefault(device, []).append((*pad, row == 0))
            extent = [min(extent[0], x), min(extent[1], pad[1]), max(extent[2], x + length), max(extent[3], pad[1])]
    for device, device_pads in pads.items():
        wire(top, device, device_pads, extent)


def write(tmp_path, draw, cell="biquad1", name="layout.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    draw(top)
    path = tmp_path / name
    layout.write(str(path))
    return path


def quad_gds(tmp_path, rows, **options):
    return write(tmp_path, lambda top: draw_quad(top, rows, **options))


def center(position, width=WIDTH):
    x = (0.0 if position[1] == "L" else PITCH_X) + LENGTH / 2
    y = (PITCH_Y if position[0] == "T" else 0.0) + width / 2
    return x, y


def weighted(halves):
    area = sum(width for _, width in halves)
    points = [center(position, width) for position, width in halves]
    return (sum(width * x for (x, _), (_, width) in zip(points, halves)) / area,
            sum(width * y for (_, y), (_, width) in zip(points, halves)) / area)


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def only_quad(path):
    result = centroid.measure(path)
    assert len(result["quads"]) == 1
    return result["quads"][0]


# placements with known answers

@pytest.mark.parametrize("rows, distance", [
    ("AB/BA", 0.0), ("BA/AB", 0.0),
    ("AB/AB", PITCH_X), ("BA/BA", PITCH_X),
    ("AA/BB", PITCH_Y), ("BB/AA", PITCH_Y),
    ("AB/BB", None),
])
def test_placements(tmp_path, rows, distance):
    path = quad_gds(tmp_path, rows)
    if distance is None:
        # three gates on one net is no quad
        assert run(path).returncode != 0
        return
    quad = only_quad(path)
    assert quad["distance_um"] == pytest.approx(distance, abs=1e-6)
    assert quad["deviation_pct"] == pytest.approx(0.0, abs=1e-9)
    assert quad["nets"] == ["inn", "inp"]


@pytest.mark.parametrize("widths", [
    {"TL": 4.04}, {"BR": 4.04}, {"TR": 4.04},
    {"TL": 6.0, "BR": 2.0},
    {"TL": 2.0},
    {"TL": 4.04, "TR": 3.96},
])
def test_unequal_halves(tmp_path, widths):
    quad = only_quad(quad_gds(tmp_path, "AB/BA", widths=widths))
    halves = {device: [(position, widths.get(position, WIDTH)) for position in positions]
              for device, positions in (("A", ("TL", "BR")), ("B", ("TR", "BL")))}
    deviation = max(max(w for _, w in pair) / min(w for _, w in pair) - 1 for pair in halves.values()) * 100
    assert quad["deviation_pct"] == pytest.approx(deviation, rel=1e-6)
    assert quad["distance_um"] == pytest.approx(math.dist(weighted(halves["A"]), weighted(halves["B"])), abs=1e-6)


def test_one_percent_halves(tmp_path):
    # 4.04 against 4 um is exactly the 1% of the half-area row
    quad = only_quad(quad_gds(tmp_path, "AB/BA", widths={"BL": 4.04}))
    assert quad["deviation_pct"] == pytest.approx(1.0, abs=1e-6)
    a_x, a_y = 3.5, 5.5
    b_x = (4.04 * 1.0 + 4.0 * 6.0) / 8.04
    b_y = (4.04 * 2.02 + 4.0 * 9.0) / 8.04
    assert quad["distance_um"] == pytest.approx(math.hypot(a_x - b_x, a_y - b_y), abs=1e-6)


# the worst quad, named, in both orders

@pytest.mark.parametrize("upper, lower, worst", [("AB/BA", "AB/AB", 2), ("AB/AB", "AB/BA", 1)])
def test_worst_of_two_quads_in_both_orders(tmp_path, upper, lower, worst):
    def draw(top):
        draw_quad(top, upper, origin=(0.0, 40.0))
        draw_quad(top, lower)
    completed = run(write(tmp_path, draw))
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["quads"] == 2
    assert printed["centroid_distance_um"] == pytest.approx(PITCH_X, abs=1e-4)
    assert printed[f"quad{worst}_centroid_distance_um"] == pytest.approx(PITCH_X, abs=1e-4)
    assert printed[f"quad{3 - worst}_centroid_distance_um"] == pytest.approx(0.0, abs=1e-4)
    assert f"worst centroid distance in quad {worst}: biquad1" in completed.stdout


def test_command_line_figures(tmp_path):
    completed = run("--quads", 1, quad_gds(tmp_path, "AB/BA", widths={"TR": 4.08}))
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["quads"] == 1
    assert printed["half_area_deviation_pct"] == pytest.approx(2.0, abs=1e-4)
    assert printed["quad1_half_area_deviation_pct"] == printed["half_area_deviation_pct"]
    assert "gates inn and inp" in completed.stdout


def test_other_cell_name(tmp_path):
    path = write(tmp_path, lambda top: draw_quad(top, "AB/BA"), cell="gm_1u26")
    assert run(path).returncode != 0
    assert run("--cell", "gm_1u26", path).returncode == 0


def test_quad_inside_a_child_cell_is_named_after_it(tmp_path):
    def draw(top):
        layout = top.layout()
        child = layout.create_cell("gm_1u26")
        draw_quad(child, "AB/BA")
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100.0, -50.0)))
    quad = only_quad(write(tmp_path, draw))
    assert quad["cell"] == "gm_1u26"
    assert quad["x_um"] == pytest.approx(100.0 + (PITCH_X + LENGTH) / 2, abs=1e-6)


# what is not a quad

def test_other_pmos_are_no_quads(tmp_path):
    def draw(top):
        draw_quad(top, "AB/BA")
        # one gate net on a 2x2 grid, as the DDA pairs
        draw_quad(top, "AA/AA", origin=(40.0, 0.0))
        # two nets on a grid with an NMOS gate between its rows, as the trim
        # switches of two cells with the load fingers between them
        draw_quad(top, "AB/AB", origin=(80.0, 0.0), pitch_y=60.0)
        box(top, ACTIV, 75.0, 30.0, 95.0, 33.0)
        box(top, GATPOLY, 70.0, 31.0, 100.0, 32.0)
        # one row A B B A
        draw_quad(top, "ABBA", origin=(120.0, 0.0))
    completed = run("--quads", 1, write(tmp_path, draw))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["quads"] == 1


def test_quad_split_by_the_axis(tmp_path):
    # the columns of the drawn quad sit on either side of the cell's axis, far
    # apart for their size, with nothing between them
    quad = only_quad(quad_gds(tmp_path, "AB/AB", pitch_x=72.0))
    assert quad["distance_um"] == pytest.approx(72.0, abs=1e-6)


@pytest.mark.parametrize("rows", ["AB", "A/B", "ABBA", "AA/AA"])
def test_missing_quad_fails(tmp_path, rows):
    completed = run(quad_gds(tmp_path, rows))
    assert completed.returncode != 0
    assert "no cross-coupled quad" in completed.stderr
    assert "centroid_distance_um" not in completed.stdout


def test_unequal_lengths_are_no_quad(tmp_path):
    assert run(quad_gds(tmp_path, "AB/BA", lengths={"BR": 2.5})).returncode != 0


def test_wrong_count_fails(tmp_path):
    completed = run("--quads", 4, quad_gds(tmp_path, "AB/BA"))
    assert completed.returncode != 0
    assert "1 quads where 4 are expected" in completed.stderr


def test_halves_left_unjoined_are_no_quad(tmp_path):
    # each gate on a net of its own
    def draw(top):
        for position, (x, y) in enumerate(((0, PITCH_Y), (PITCH_X, PITCH_Y), (0, 0), (PITCH_X, 0))):
            gate(top, x, y, LENGTH, WIDTH, y > 0, (ACTIV, NWELL, CONT))
    assert run(write(tmp_path, draw)).returncode != 0


@pytest.mark.parametrize("marked", [True, False])
def test_poly_resistor_does_not_join_the_gates(tmp_path, marked):
    def draw(top):
        draw_quad(top, "AB/BA")
        # a poly bar from the left side of the Metal1 ring to that of the Metal2 ring
        for y, metal, reach in ((0.0, METAL1, -2.7), (3.0, METAL2, -4.7)):
            box(top, CONT, -10.08, y - 0.08, -9.92, y + 0.08)
            box(top, METAL1, -10.2, y - 0.2, -9.8, y + 0.2)
            if metal == METAL2:
                box(top, VIA1, -10.095, y - 0.095, -9.905, y + 0.095)
            box(top, metal, -10.2, y - 0.15, reach, y + 0.15)
        box(top, GATPOLY, -10.3, -0.3, -9.7, 3.3)
        if marked:
            box(top, POLYRES, -10.3, 0.6, -9.7, 2.4)
    completed = run(write(tmp_path, draw))
    assert (completed.returncode == 0) == marked, completed.stderr


# a GDS that cannot be measured

def test_empty_gds_fails(tmp_path):
    completed = run(write(tmp_path, lambda top: None))
    assert completed.returncode != 0
    assert "has no Activ" in completed.stderr


def test_unreadable_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert run(empty).returncode != 0
    assert run(tmp_path / "absent.gds").returncode != 0


@pytest.mark.parametrize("missing, name", [(NWELL, "NWell"), (CONT, "Cont"), (ACTIV, "Activ")])
def test_missing_layer_fails(tmp_path, missing, name):
    layers = tuple(layer for layer in (ACTIV, NWELL, CONT) if layer != missing)
    completed = run(quad_gds(tmp_path, "AB/BA", layers=layers))
    assert completed.returncode != 0
    assert f"has no {name}" in completed.stderr
    assert "=" not in completed.stdout


def test_netlist_ports_are_labelled(tmp_path):
    path = quad_gds(tmp_path, "AB/BA")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt biquad1 inp\n+ inn\n.ends\n")
    assert run("--netlist", netlist, path).returncode == 0
    netlist.write_text(".subckt biquad1 inp inn outp\n.ends\n")
    completed = run("--netlist", netlist, path)
    assert completed.returncode != 0
    assert "outp" in completed.stderr
