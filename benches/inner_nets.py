#!/usr/bin/env python3
"""Figures from the voltages of nets inside the transconductors, read from an
ngspice raw file in which each net may carry its schematic name or the name of
the flat extracted netlist."""
import argparse
import os
import sys

import numpy as np

BOLTZMANN_Q = 8.617e-5
HOT = 343.15

# cell instance, positive and negative output (the pair drains), per biquad
CELLS = {
    "xbq1": [("xgin", "xbq1.x1p", "xbq1.x1n"), ("xdamp", "xbq1.x1n", "xbq1.x1p"),
             ("xgint", "mid_p", "mid_n"), ("xgfb", "xbq1.x1n", "xbq1.x1p")],
    "xbq2": [("xgin", "xbq2.x1p", "xbq2.x1n"), ("xgint", "outp", "outn"),
             ("xdamp", "outn", "outp"), ("xgfb", "xbq2.x1n", "xbq2.x1p")],
}
# the cells whose outputs share one node and whose CMFB loops pull on it together
PARALLEL_LOOPS = {"x1": ("xbq1", ("xgin", "xdamp", "xgfb")), "x3": ("xbq2", ("xgin", "xgfb")),
                  "x4": ("xbq2", ("xgint", "xdamp"))}


class RawError(Exception):
    pass


def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, binary or ascii, real part only."""
    with open(path, "rb") as handle:
        data = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no Binary: or Values: section")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        points = int(header["No. Points"])
        complex_values = "complex" in header.get("Flags", "")
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks {error}") from None
    if not names or points < 1:
        raise RawError(f"{path}: no vectors or no points")
    width = 2 if complex_values else 1
    if line.startswith("Binary:"):
        if len(data) - position < 8 * points * len(names) * width:
            raise RawError(f"{path}: binary section is short")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
        values = values.reshape(points, len(names), width)[:, :, 0]
    else:
        tokens = data[position:].decode("ascii").split()
        values = np.empty((points, len(names)))
        try:
            index = 0
            for point in range(points):
                if int(tokens[index]) != point:
                    raise RawError(f"{path}: point {point} out of order")
                index += 1
                for k in range(len(names)):
                    values[point, k] = float(tokens[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: garbled values ({error})") from None
    return {name: values[:, k] for k, name in enumerate(names)}


def net(vectors, path):
    """A net by its schematic path below the bench (xdut.xbq1.xgin.xcore.sp), found under
    that name or under the extracted name that flattens the levels inside a drawn block."""
    parts = path.lower().split(".")
    found = []
    for keep in range(len(parts), 0, -1):
        flattened = ["_".join(parts[keep:])] if keep < len(parts) else []
        name = ".".join(parts[:keep] + flattened)
        for key in (f"v({name})", name):
            if key in vectors and key not in found:
                found.append(key)
    if not found:
        raise RawError(f"no vector for net {path}")
    if len(found) > 1:
        raise RawError(f"net {path} is ambiguous: {found}")
    return vectors[found[0]]


def headroom(vectors):
    """Least source-drain (or drain-source) voltage of the pairs, loads and tails of
    every cell over the 4 kT/q that a device in weak inversion needs, kT/q at 70 C."""
    least = {"pair": np.inf, "load": np.inf, "tail": np.inf}
    for biquad, cells in CELLS.items():
        for cell, drain_p, drain_n in cells:
            inner = f"xdut.{biquad}.{cell}.xcore"
            for side, drain in (("p", drain_p), ("n", drain_n)):
                out = net(vectors, drain if drain.startswith("out") else f"xdut.{drain}")
                source = net(vectors, f"{inner}.s{side}")
                least["pair"] = min(least["pair"], np.min(source - out))
                least["load"] = min(least["load"], np.min(out - net(vectors, f"{inner}.lf_{side}")),
                                    np.min(out - net(vectors, f"{inner}.lc_{side}")))
                least["tail"] = min(least["tail"], np.min(net(vectors, f"{inner}.ts_{side}") - source))
    floor = 4 * BOLTZMANN_Q * HOT
    return {f"{role}_saturation_margin_mv": 1000 * (value - floor) for role, value in least.items()} | {
        "pair_vsd_min_mv": 1000 * least["pair"]}


def load_shift(vectors):
    """Spread, between the parallel CMFB loops of one node, of the share of each half
    load carried by its CMFB unit (20% when balanced). The currents are read as the
    drops over the load resistors, one unit under lc_p and four in parallel under lf_p."""
    result = {}
    for node, (biquad, cells) in PARALLEL_LOOPS.items():
        shares = []
        for cell in cells:
            inner = f"xdut.{biquad}.{cell}.xcore"
            control = float(net(vectors, f"{inner}.lc_p")[0])
            fixed = float(net(vectors, f"{inner}.lf_p")[0])
            if control + 4 * fixed <= 0:
                raise RawError(f"{inner}: no load current")
            shares.append(100 * control / (control + 4 * fixed))
        result[f"load_share_spread_pct_{node}"] = max(shares) - min(shares)
    result["load_shift_pct"] = max(result.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("headroom", "load_shift"))
    parser.add_argument("raw", nargs="?")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.figure}.raw")
    try:
        figures = {"headroom": headroom, "load_shift": load_shift}[args.figure](read_raw(raw))
    except (OSError, RawError) as error:
        print(f"inner_nets: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
