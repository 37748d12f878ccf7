#!/usr/bin/env python3
"""Shares of the integrated output noise by device role, from ngspice's noise2 plot."""
import os
import re
import sys

ROLES = ("tail", "load", "pair", "deg")
DEVICE_ENDINGS = (".nsg13_lv_pmos", ".nsg13_lv_nmos", ".nr1")
LINE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_terms(path):
    terms = {}
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line.startswith("onoise_total"):
                continue
            match = LINE.match(line)
            if match is None:
                # sub-terms such as "nr1_body thermal noise" carry spaces; only
                # whole-device and total lines are used
                if " " in line.split("=")[0].strip():
                    continue
                raise ValueError(f"unparsed noise line: {line}")
            terms[match.group(1)] = float(match.group(2))
    return terms


def role_of(device):
    instance = device.split(".")[-2] if "." in device else device
    for role in ROLES:
        if role in instance:
            return role
    return "other"


def shares(terms):
    if "onoise_total" not in terms:
        raise ValueError("no onoise_total line")
    total = terms["onoise_total"]
    if total <= 0:
        raise ValueError("onoise_total is not positive")
    power = {role: 0.0 for role in ROLES + ("other",)}
    devices = 0
    for name, value in terms.items():
        if not name.startswith("onoise_total_"):
            continue
        device = name[len("onoise_total_"):]
        if not device.endswith(DEVICE_ENDINGS):
            continue
        power[role_of(device)] += value * value
        devices += 1
    if devices == 0:
        raise ValueError("no per-device noise terms")
    return {role: 100.0 * p / (total * total) for role, p in power.items()}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    for role, share in shares(read_terms(path)).items():
        print(f"{role}_share_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
