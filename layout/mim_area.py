#!/usr/bin/env python3
"""MIM area of drawn cells, each and together, against the PDK's MIM.gR."""
import argparse
import sys

import klayout.db as db

MIM = (36, 0)

# MIM.gR: the PDK's recommended total MIM area per chip
MIM_GR_UM2 = 174800.0


class LayoutError(Exception):
    pass


def mim_area_um2(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    index = layout.find_layer(*MIM)
    if index is None:
        raise LayoutError(f"{path}: no MIM layer")
    region = db.Region(tops[0].begin_shapes_rec(index))
    region.merge()
    if region.is_empty():
        raise LayoutError(f"{path}: no MIM shape under {tops[0].name}")
    return tops[0].name, region.area() * layout.dbu ** 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    try:
        cells = [mim_area_um2(path) for path in args.gds]
    except LayoutError as error:
        sys.exit(str(error))

    total = 0.0
    for name, area in cells:
        total += area
        print(f"{name}: mim_um2={area:.0f}, of_mim_gr_pct={100 * area / MIM_GR_UM2:.1f}")
    print(f"together: mim_um2={total:.0f}, of_mim_gr_pct={100 * total / MIM_GR_UM2:.1f}")


if __name__ == "__main__":
    main()
