#!/usr/bin/env python3
"""Centroid distance and half-area match of the cross-coupled input pair quads on a GDS cell."""
import argparse
import itertools
import math
import sys

import klayout.db as db

from rules import LayoutError, check_labels, load, netlist_ports

# layer numbers of the kit's KLayout layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
RES = (24, 0)
POLYRES = (128, 0)
MIM = (36, 0)
METALS = [("Metal1", (8, 0), (8, 25)), ("Metal2", (10, 0), (10, 25)), ("Metal3", (30, 0), (30, 25)),
          ("Metal4", (50, 0), (50, 25)), ("Metal5", (67, 0), (67, 25)),
          ("TopMetal1", (126, 0), (126, 25)), ("TopMetal2", (134, 0), (134, 25))]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
REQUIRED = [("Activ", ACTIV), ("GatPoly", GATPOLY), ("NWell", NWELL), ("Cont", CONT), ("Metal1", METALS[0][1])]


class Gate:
    def __init__(self, polygon, source_drain, dbu):
        self.area = polygon.area() * dbu * dbu
        self.center = centroid(polygon.each_point_hull(), dbu)
        box = polygon.bbox()
        self.polygon = polygon
        self.box = box
        self.width, self.height = box.width(), box.height()

        # the channel runs toward the source and drain beside the gate
        beside = db.Region(box.enlarged(1, 0)) - db.Region(box)
        self.across = not (beside & source_drain).is_empty()
        self.length = self.width if self.across else self.height
        self.probe = inside_point(polygon, dbu)
        self.net = None
        self.name = None


def centroid(points, dbu):
    points = list(points)
    twice_area = x_sum = y_sum = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        twice_area += cross
        x_sum += (first.x + second.x) * cross
        y_sum += (first.y + second.y) * cross
    return (x_sum / (3 * twice_area) * dbu, y_sum / (3 * twice_area) * dbu)


def inside_point(polygon, dbu):
    # a trapezoid is convex, so its centroid lies inside it and inside the gate
    piece = polygon.decompose_trapezoids()[0]
    x, y = centroid(piece.each_point(), 1.0)
    return db.DPoint(x * dbu, y * dbu)


def connectivity(layout, cell):
    for name, layer in REQUIRED:
        index = layout.find_layer(*layer)
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            raise LayoutError(f"{cell.name} has no {name} {layer[0]}/{layer[1]}")

    net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    net.threads = 1

    def polygons(layer, name):
        index = layout.find_layer(*layer)
        return net.make_layer(index, name) if index is not None else net.make_layer(name)

    def texts(layer, name):
        index = layout.find_layer(*layer)
        return net.make_text_layer(index, name) if index is not None else net.make_text_layer(name)

    # poly under a resistor marker is a resistor body, which must not join its two ends
    poly = polygons(GATPOLY, "gatpoly") - (polygons(POLYRES, "polyres") + polygons(RES, "res"))
    net.register(poly, "poly")
    activ = polygons(ACTIV, "activ")
    nwell = polygons(NWELL, "nwell")
    contacts = polygons(CONT, "cont")

    metals = []
    for name, drawing, label in METALS:
        metal = polygons(drawing, name)
        net.connect(metal)
        net.connect(metal, texts(label, name + "_text"))
        metals.append(metal)
    net.connect(poly)
    net.connect(contacts)
    net.connect(poly, contacts)
    net.connect(contacts, metals[0])

    # TopVia1 on MIM lands on the top plate, not on Metal5
    for (name, layer), lower, upper in zip(VIAS, metals, metals[1:]):
        via = polygons(layer, name)
        if name == "TopVia1":
            via = via - polygons(MIM, "mim")
            net.register(via, "topvia1_off_mim")
        net.connect(via)
        net.connect(lower, via)
        net.connect(via, upper)
    net.extract_netlist()

    transistors = (poly & activ).merged()
    return net, poly, transistors & nwell, transistors, activ - poly


def overlap(low_a, high_a, low_b, high_b):
    return low_a < high_b and low_b < high_a


def same_row(first, second):
    return overlap(first.box.bottom, first.box.top, second.box.bottom, second.box.top)


def same_column(first, second):
    return overlap(first.box.left, first.box.right, second.box.left, second.box.right)


def span(gates, low, high):
    return min(getattr(gate.box, low) for gate in gates), max(getattr(gate.box, high) for gate in gates)


# a quad is four PMOS gates on a 2x2 grid with nothing between them, two on
# each of two gate nets; which net sits where is left open, so that a quad
# drawn A B over A B or A A over B B is found and measured, not missed
def is_quad(top_left, top_right, bottom_left, bottom_right, transistors):
    rows = [(top_left, top_right), (bottom_left, bottom_right)]
    columns = [(top_left, bottom_left), (top_right, bottom_right)]
    quad = [top_left, top_right, bottom_left, bottom_right]

    # two rows and two columns, each holding exactly two of the four
    for first, second in itertools.combinations(quad, 2):
        in_row = (first, second) in rows or (second, first) in rows
        in_column = (first, second) in columns or (second, first) in columns
        if same_row(first, second) != in_row or same_column(first, second) != in_column:
            return False

    # one channel length in one direction, while the widths may differ
    if len({(gate.across, gate.length) for gate in quad}) != 1:
        return False

    # exactly two gate nets, two gates each
    nets = [gate.net for gate in quad]
    if len(set(nets)) != 2 or any(nets.count(net) != 2 for net in nets):
        return False

    upper, lower = span(rows[0], "bottom", "top"), span(rows[1], "bottom", "top")
    left, right = span(columns[0], "left", "right"), span(columns[1], "left", "right")

    # nothing between them: no other gate of either type inside their box,
    # which keeps out grids of small gates in different cells (the trim switches)
    box = db.Region(db.Box(left[0], lower[0], right[1], upper[1]))
    return ((transistors & box) - db.Region([gate.polygon for gate in quad])).is_empty()


def find_quads(gates, transistors):
    quads = []
    for top_left in gates:
        for top_right in gates:
            if top_right is top_left or not same_row(top_left, top_right) \
                    or top_right.box.left < top_left.box.right:
                continue
            for bottom_left in gates:
                if bottom_left in (top_left, top_right) or not same_column(top_left, bottom_left) \
                        or bottom_left.box.top > top_left.box.bottom:
                    continue
                for bottom_right in gates:
                    if bottom_right in (top_left, top_right, bottom_left):
                        continue
                    if is_quad(top_left, top_right, bottom_left, bottom_right, transistors):
                        quads.append([top_left, top_right, bottom_left, bottom_right])

    used = {}
    for number, quad in enumerate(quads):
        for gate in quad:
            if gate in used:
                x, y = gate.center
                raise LayoutError(f"the gate at ({x:.3f}, {y:.3f}) um belongs to two quads, so the quads are ambiguous")
            used[gate] = number
    return quads


def holder(layout, cell, box):
    # the child cell whose instance holds the quad, else the measured cell itself
    for instance in cell.each_inst():
        if instance.bbox().contains(box.p1) and instance.bbox().contains(box.p2):
            return instance.cell.name
    return cell.name


def measure_quad(quad, layout, cell):
    devices = {}
    for gate in quad:
        devices.setdefault(gate.net, []).append(gate)
    centers, deviations = [], []
    for halves in devices.values():
        area = sum(gate.area for gate in halves)
        centers.append((sum(gate.area * gate.center[0] for gate in halves) / area,
                        sum(gate.area * gate.center[1] for gate in halves) / area))
        small, large = sorted(gate.area for gate in halves)
        deviations.append((large / small - 1) * 100)
    box = db.Box()
    for gate in quad:
        box += gate.box
    center = box.center()
    return {"cell": holder(layout, cell, box),
            "x_um": center.x * layout.dbu, "y_um": center.y * layout.dbu,
            "nets": sorted(halves[0].name for halves in devices.values()),
            "distance_um": math.dist(*centers),
            "deviation_pct": max(deviations)}


def measure(path, cell_name="biquad1", expected=None, netlist=None):
    layout, cell = load(path, cell_name)
    if netlist is not None:
        check_labels(layout, cell, netlist_ports(netlist, cell_name))
    net, poly, region, transistors, source_drain = connectivity(layout, cell)
    gates = [Gate(polygon, source_drain, layout.dbu) for polygon in region.each()]
    for gate in gates:
        probed = net.probe_net(poly, gate.probe)
        if probed is None:
            raise LayoutError(f"no net found on the gate at ({gate.center[0]:.3f}, {gate.center[1]:.3f}) um")
        gate.net = probed.cluster_id
        gate.name = probed.expanded_name()

    quads = [measure_quad(quad, layout, cell) for quad in find_quads(gates, transistors)]
    quads.sort(key=lambda quad: (-round(quad["y_um"], 3), round(quad["x_um"], 3)))
    if not quads:
        raise LayoutError(f"{cell_name} has no cross-coupled quad among its {len(gates)} PMOS gates")
    if expected is not None and len(quads) != expected:
        found = "; ".join(describe(quad) for quad in quads)
        raise LayoutError(f"{cell_name} has {len(quads)} quads where {expected} are expected: {found}")
    return {"gates": len(gates), "quads": quads}


def describe(quad):
    return f"{quad['cell']} at ({quad['x_um']:.3f}, {quad['y_um']:.3f}) um, gates {' and '.join(quad['nets'])}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="biquad1")
    parser.add_argument("--quads", type=int, help="number of quads the cell must hold")
    parser.add_argument("--netlist", help="netlist whose ports the GDS top cell must label")
    arguments = parser.parse_args(argv)

    try:
        result = measure(arguments.gds, arguments.cell, arguments.quads, arguments.netlist)
    except LayoutError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1

    quads = result["quads"]
    print(f"quads = {len(quads)}")
    for number, quad in enumerate(quads, start=1):
        print(f"quad {number}: {describe(quad)}")
        print(f"quad{number}_centroid_distance_um = {quad['distance_um']:.4f}")
        print(f"quad{number}_half_area_deviation_pct = {quad['deviation_pct']:.4f}")

    distance = max(range(len(quads)), key=lambda number: quads[number]["distance_um"])
    deviation = max(range(len(quads)), key=lambda number: quads[number]["deviation_pct"])
    print(f"centroid_distance_um = {quads[distance]['distance_um']:.4f}")
    print(f"half_area_deviation_pct = {quads[deviation]['deviation_pct']:.4f}")
    print(f"worst centroid distance in quad {distance + 1}: {describe(quads[distance])}")
    print(f"worst half-area deviation in quad {deviation + 1}: {describe(quads[deviation])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
