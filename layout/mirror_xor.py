#!/usr/bin/env python3
"""Area of each cell's shapes that have no mirror partner about the cell's axis (x = 0)."""
import argparse
import sys

import klayout.db as db


def mirror_xor(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"no cell {name} in the layout")
    areas = {}
    for index in layout.layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index))
        if shapes.is_empty():
            continue
        shapes.merge()
        alone = shapes ^ shapes.transformed(db.Trans(db.Trans.M90, 0, 0))
        area = alone.area() * layout.dbu ** 2
        if area > 0:
            info = layout.get_info(index)
            areas[f"{info.layer}/{info.datatype}"] = area
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="*", default=["gm_1u26", "gm_2u33"])
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    for name in args.cells:
        areas = mirror_xor(layout, name)
        print(f"{name}: {sum(areas.values()):.1f} um2")
        for key, area in sorted(areas.items(), key=lambda item: -item[1]):
            print(f"    {key:8s} {area:.1f}")


if __name__ == "__main__":
    sys.exit(main())
