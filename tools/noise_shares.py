#!/usr/bin/env python3
"""Shares of the integrated output noise by device role, from ngspice's noise2 plot."""
import os
import re
import sys

ROLES = ("tail", "load", "pair", "deg")
LINE = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# ngspice prints a whole-device line beside each device's own sources; with
# OSDI devices that line is not the sum of the sources, so only the sources
# are added up
DEVICE_TOTAL = re.compile(r"\.n(sg13_lv_pmos|sg13_lv_nmos|r1)$")
CLOSURE = 0.01


def read_terms(path):
    total = None
    terms = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line.startswith("onoise_total"):
                continue
            match = LINE.match(line)
            if match is None:
                raise ValueError(f"unparsed noise line: {line}")
            name, value = match.group(1), float(match.group(2))
            if name is None:
                total = value
            elif not DEVICE_TOTAL.search(name):
                terms.append((name, value))
    if total is None:
        raise ValueError("no onoise_total line")
    return total, terms


def role_of(term):
    parts = term.split(".")
    instance = parts[-2] if len(parts) > 1 else parts[0]
    for role in ROLES:
        if role in instance:
            return role
    return "other"


def shares(total, terms):
    if total <= 0:
        raise ValueError("onoise_total is not positive")
    if not terms:
        raise ValueError("no per-device noise terms")
    power = {role: 0.0 for role in ROLES + ("other",)}
    for name, value in terms:
        power[role_of(name)] += value * value
    summed = sum(power.values())
    if abs(summed - total * total) > CLOSURE * total * total:
        raise ValueError(f"noise terms add up to {summed ** 0.5:.4g} V, not onoise_total {total:.4g} V")
    result = {role: 100.0 * p / (total * total) for role, p in power.items()}
    flicker = sum(v * v for name, v in terms if "flicker" in name or "1/f" in name)
    result["flicker"] = 100.0 * flicker / (total * total)
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    for role, share in shares(*read_terms(path)).items():
        print(f"{role}_share_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
