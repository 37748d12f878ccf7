#!/usr/bin/env python3
"""Shares of the integrated output noise by device role, from ngspice's noise2 plot."""
import os
import re
import sys

LINE = re.compile(r"^([io]noise_total)(?:_(.+?))?\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CLOSURE = 0.01

# roles of the transconductor's devices, by instance name inside the cell
CELL_ROLES = (
    ("pair", re.compile(r"^xmpair_")),
    ("deg", re.compile(r"^x(rdeg_|mdeg_sw)")),
    ("tail_mos", re.compile(r"^xmtail_")),
    ("tail_res", re.compile(r"^xrtail_")),
    ("load_mos", re.compile(r"^xmloadc?_")),
    ("load_res", re.compile(r"^xrloadc?_")),
    ("cmfb", re.compile(r"^x[mr]dda_")),
)
ROLES = tuple(role for role, _ in CELL_ROLES) + ("other", "unassigned")

# the rest of the schematic: bias block, node shorts, capacitor units and the
# testbench's own sources
NODE_SHORT = re.compile(r"^xs\d+$")
NODE_SHORT_DEVICE = re.compile(r"^xm(short|pre_[ab])$")
CAP_ARRAY = re.compile(r"^xc\d+[pn]$")
CAP_UNIT = re.compile(r"^xc\d+$")

FLICKER = re.compile(r"(flicker|1/f noise|1overf)$")


def read_terms(path):
    total = None
    input_total = None
    named = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line.startswith(("onoise_total", "inoise_total")):
                continue
            match = LINE.match(line)
            if match is None:
                raise ValueError(f"unparsed noise line: {line}")
            kind, name, value = match.group(1), match.group(2), float(match.group(3))
            if kind == "inoise_total":
                if name is None:
                    input_total = value
                continue
            if name is None:
                total = value
            else:
                named.append((name, value))
    if total is None:
        raise ValueError("no onoise_total line")
    if input_total is None:
        raise ValueError("no inoise_total line")

    # ngspice prints a whole-device line beside each device's own sources
    # (name, then name_source); with OSDI devices that line is not the sum of
    # the sources, so only the sources are added up
    names = {name for name, _ in named}
    prefixes = set()
    for name in names:
        for cut in range(len(name)):
            if name[cut] == "_":
                prefixes.add(name[:cut])
    terms = [(name, value) for name, value in named if name not in prefixes]
    return total, input_total, terms


def role_of(term):
    parts = term.split(".")
    if len(parts) < 3:
        return "other"
    instances = parts[1:-1]
    leaf = instances[-1]
    if "xbias" in instances:
        return "other"
    if len(instances) >= 2 and instances[-2] == "xcore":
        for role, pattern in CELL_ROLES:
            if pattern.match(leaf):
                return role
        return "unassigned"
    if len(instances) >= 2 and NODE_SHORT.match(instances[-2]) and NODE_SHORT_DEVICE.match(leaf):
        return "other"
    if len(instances) >= 2 and CAP_ARRAY.match(instances[-2]) and CAP_UNIT.match(leaf):
        return "other"
    return "unassigned"


def shares(total, input_total, terms):
    if total <= 0 or input_total <= 0:
        raise ValueError("noise total is not positive")
    if not terms:
        raise ValueError("no per-device noise terms")
    white = {role: 0.0 for role in ROLES}
    flicker = 0.0
    for name, value in terms:
        if FLICKER.search(name):
            flicker += value * value
        else:
            white[role_of(name)] += value * value
    summed = sum(white.values()) + flicker
    if abs(summed - total * total) > CLOSURE * total * total:
        raise ValueError(f"noise terms add up to {summed ** 0.5:.4g} V, not onoise_total {total:.4g} V")
    result = {f"{role}_share_pct": 100.0 * p / (total * total) for role, p in white.items()}
    result["flicker_share_pct"] = 100.0 * flicker / (total * total)
    result["flicker_uvrms"] = 1e6 * input_total * (flicker / (total * total)) ** 0.5
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    for name, value in shares(*read_terms(path)).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
