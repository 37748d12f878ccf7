#!/usr/bin/env python3
"""Least margin to the kit's LU.b and wide-metal spacing rules on a flattened GDS cell."""
import argparse
import math
import os
import re
import sys

import klayout.db as db

# layer numbers of the kit's KLayout layer table and DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
GATPOLY = (5, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# SG13G2 Layout Rules, section 7.2 (LU.b) and sections 5.16, 5.17 and 5.25:
# rule, layer, line wider than (um), parallel run above (um), least space (um)
LU_B_UM = 20.0
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{letter}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# spaces are searched up to this far beyond each rule's own value, so a
# layout with no pair that close prints this as its margin, a lower bound
SEARCH_UM = 5.0
DISK_POINTS = 256
BISECTION_STEPS = 64


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    # vertices on the circle, so the reach is never overstated by more than
    # the rounding to the database grid
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    digisub = shapes(layout, cell, DIGISUB)
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK) + (digisub - digisub.sized(-1))
    psd = shapes(layout, cell, PSD)
    nplus = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise LayoutError("N+ Activ outside NWell but no substrate tie (P+ Activ outside NWell) at all")

    # every part of an N+ area must lie within reach of a tie, which is
    # stricter than the kit's deck, where one part within reach clears the area
    limit = round(LU_B_UM / layout.dbu)
    uncovered = nplus - reach(ties, limit)
    violations = nplus.interacting(uncovered).count()

    # largest distance from any point of N+ to its nearest tie, by bisection
    # on the covering radius in database units
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    largest = high * layout.dbu
    return {"areas": nplus.count(), "largest_um": largest, "margin_um": LU_B_UM - largest,
            "violations": violations}


def spacing(layout, cell, metals, rule):
    name, layer, width, run, space = rule
    metal = metals[layer]
    if layer == "TopMetal2":
        metal = metal - shapes(layout, cell, IND)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return {"rule": name, "pairs": 0, "margin_um": None, "violations": 0}
    required = round(space / layout.dbu)

    # a space check on the whole layer, kept where one side lies on a wide
    # line, because a separation check against the wide lines alone lets each
    # wide line shield itself and finds no space between two wide lines
    pairs = metals[layer].space_check(required + round(SEARCH_UM / layout.dbu), False, db.Region.Euclidian,
                                      None, round(run / layout.dbu) + 1, None)
    wide_edges = wide.edges()
    distances = [pair.distance() for pair in pairs.each()
                 if not (db.Edges([pair.first, pair.second]) & wide_edges).is_empty()]
    if not distances:
        return {"rule": name, "pairs": 0, "margin_um": None, "violations": 0}
    return {"rule": name, "pairs": len(distances),
            "margin_um": (min(distances) - required) * layout.dbu,
            "violations": sum(1 for distance in distances if distance < required)}


def netlist_ports(path, cell_name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"netlist {path} cannot be read: {error}") from None
    header = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\b((?:.*\n\+)*.*)$", text,
                       re.IGNORECASE | re.MULTILINE)
    if header is None:
        raise LayoutError(f"netlist {path} has no subcircuit {cell_name}")
    return [port.lower() for port in header.group(1).replace("\n+", " ").split() if "=" not in port]


def check_labels(layout, cell, ports):
    # the measured GDS must be the netlist's circuit: every port is labelled in its top cell
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} of the netlist have no label in the GDS top cell")


def measure(path, cell_name="biquad1", netlist=None):
    layout, cell = load(path, cell_name)
    if netlist is not None:
        check_labels(layout, cell, netlist_ports(netlist, cell_name))
    metals = {layer: shapes(layout, cell, number) for layer, number in METALS.items()}
    devices = not shapes(layout, cell, ACTIV).is_empty() or not shapes(layout, cell, GATPOLY).is_empty()
    if devices and metals["Metal1"].is_empty():
        raise LayoutError(f"{cell_name} has devices but no Metal1 {METALS['Metal1'][0]}/{METALS['Metal1'][1]}")
    if not devices and all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"{cell_name} has neither devices nor metal")
    return {"lub": latchup(layout, cell),
            "spacing": [spacing(layout, cell, metals, rule) for rule in SPACING_RULES]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="biquad1")
    parser.add_argument("--netlist", help="netlist whose ports the GDS top cell must label")
    arguments = parser.parse_args(argv)

    try:
        result = measure(arguments.gds, arguments.cell, arguments.netlist)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    lub = result["lub"]
    if lub is None:
        # no figure at all, so that a row on it fails as unmeasured instead of passing
        print("lub_nplus_areas = 0")
        print("LU.b not applicable: no N+ Activ outside NWell, so no margin or count is given")
    else:
        print(f"lub_nplus_areas = {lub['areas']}")
        print(f"lub_largest_distance_um = {lub['largest_um']:.3f}")
        print(f"lub_margin_um = {lub['margin_um']:.3f}")
        print(f"lub_violations = {lub['violations']}")

    measured = [entry for entry in result["spacing"] if entry["margin_um"] is not None]
    for entry in measured:
        label = entry["rule"].lower().replace(".", "_")
        print(f"{label}_margin_um = {entry['margin_um']:.3f}")
        print(f"{label}_violations = {entry['violations']}")
    if measured:
        margin = min(entry["margin_um"] for entry in measured)
    else:
        margin = SEARCH_UM
        print(f"no line within {SEARCH_UM} um beyond a wide-metal spacing rule, so its margin is at least that")
    print(f"metal_space_margin_um = {margin:.3f}")
    print(f"metal_space_violations = {sum(entry['violations'] for entry in result['spacing'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
