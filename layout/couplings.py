#!/usr/bin/env python3
"""Asymmetric couplings of the extracted biquad1, weighted by the common-mode
voltage across them in the block bench's common-mode AC run."""
import argparse
import collections
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import capsym  # noqa: E402

CELL = "biquad1"
FREQUENCY_HZ = 5e3
GM_UNIT_S = 1.26e-6
SELF_MIRROR_CELL_NETS = ("dmid",)

# mirrored in place although they are no differential pair (the CMFB
# amplifier's two diodes and their source resistors)
CELL_MIRRORS = capsym.CELL_PAIRS + (("cmc", "cms"), ("dc_c", "dc_s"))
BLOCK_MIRRORS = capsym.BLOCK_PAIRS + tuple(capsym.DEFAULT_NODES.values())

UNNAMED = re.compile(r"net_(n?\d+(?:_\d+)?)_(n?\d+(?:_\d+)?)$")
WIDEST_TILE_UM = 2.0
LANDED_SHOWN = 15

CONTROL = """.control
alterparam acc=1
reset
ac lin 1 {frequency:g} {frequency:g}
let acm = mag(v(midp)-v(midn))
echo "acm_5khz = $&acm"
set filetype=ascii
write couplings.raw
.endc"""


class CouplingError(Exception):
    pass


def coordinate(text):
    value = float(text.lstrip("n").replace("_", ".", 1))
    return -value if text.startswith("n") else value


def named_mirror(net, ports):
    for positive, negative in BLOCK_MIRRORS:
        if net in (positive, negative):
            return negative if net == positive else positive
    instance, separator, inner = net.partition("_xcore_")
    if separator and instance in capsym.CELLS:
        for positive, negative in CELL_MIRRORS:
            if inner in (positive, negative):
                return f"{instance}_xcore_{negative if inner == positive else positive}"
        if inner in SELF_MIRROR_CELL_NETS:
            return net
        raise CouplingError(f"cell net {net} has no known mirror image")
    if net in ports or net == "0":
        return net
    raise CouplingError(f"net {net} has no known mirror image")


def unnamed_mirrors(nets):
    # Magic names a net after the lower left corner of one of its tiles, so
    # the image of a tile of width w at x lies at -x - w on the same row. The
    # nearest such net on the row is taken, and only where the choice is mutual.
    rows = collections.defaultdict(list)
    for net in nets:
        match = UNNAMED.match(net)
        rows[coordinate(match.group(2))].append((coordinate(match.group(1)), net))
    nearest = {}
    for row in rows.values():
        for x, net in row:
            candidates = [(-(x + other_x), other) for other_x, other in row
                          if -1e-3 < -(x + other_x) < WIDEST_TILE_UM]
            if candidates:
                nearest[net] = min(candidates)[1]
    return {net: image for net, image in nearest.items() if nearest.get(image) == net}


def mirror_map(nets, ports):
    unnamed = [net for net in nets if UNNAMED.match(net)]
    mirror = {net: named_mirror(net, ports) for net in nets if not UNNAMED.match(net)}
    mirror.update(unnamed_mirrors(unnamed))
    return mirror, sorted(set(unnamed) - set(mirror))


def subcircuit_lines(path, cell):
    inside, ports, elements = False, None, []
    for number, text in capsym.logical_lines(path):
        tokens = text.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside, ports = True, tokens[2:]
        elif tokens[0] == ".ends" and inside:
            return ports, elements
        elif inside:
            elements.append((f"{path}:{number}", tokens))
    raise CouplingError(f"{path}: no complete subcircuit {cell}")


def device_signature(tokens, where, rename):
    positional, parameters = capsym.split_parameters(tokens[1:], where)
    nets, model = [rename(net) for net in positional[:-1]], positional[-1]
    size = tuple(parameters.get(key) for key in ("w", "l", "ng", "m"))
    if model.startswith("sg13_") and len(nets) == 4:
        return model, size, frozenset(nets[0::2]), nets[1], nets[3]
    if model.startswith("rppd") and len(nets) == 3:
        return model, size, frozenset(nets[:2]), nets[2]
    return (model, size, *nets)


def unmatched_devices(elements, mirror):
    signatures = collections.Counter()
    images = collections.Counter()
    for where, tokens in elements:
        if tokens[0][0] != "x":
            continue
        signatures[device_signature(tokens, where, lambda net: capsym.net_of(net, ()))] += 1
        images[device_signature(tokens, where, lambda net: mirror.get(capsym.net_of(net, ()), "?"))] += 1
    return sum((signatures - images).values())


def read_raw(path):
    text = Path(path).read_text()
    header, separator, values = text.partition("\nValues:\n")
    if not separator or "Flags: complex" not in header:
        raise CouplingError(f"{path}: not a complex ASCII raw file")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], re.MULTILINE)
    fields = values.split()
    if len(fields) != len(names) + 1:
        raise CouplingError(f"{path}: {len(names)} variables but {len(fields) - 1} values")
    voltages = {}
    for name, field in zip(names, fields[1:]):
        real, imaginary = (float(part) for part in field.split(","))
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = complex(real, imaginary)
    return voltages


def simulate(run_folder, out, spiceinit):
    deck = (run_folder / "run.sp").read_text()
    start, end = deck.find("\n.control"), deck.find("\n.endc")
    if start < 0 or end < 0:
        raise CouplingError(f"{run_folder / 'run.sp'}: no .control section")
    deck = deck[:start + 1] + CONTROL.format(frequency=FREQUENCY_HZ) + deck[end + len("\n.endc"):]

    # every node voltage is needed, so the bench's own .save goes
    lines = [line for line in deck.splitlines() if not line.lower().startswith(".save")]
    lines = [f'.include "{run_folder.resolve() / "cells.spice"}"' if line.strip() == ".include cells.spice"
             else line for line in lines]
    out.mkdir(parents=True, exist_ok=True)
    (out / "couplings.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(spiceinit, out / ".spiceinit")
    (out / "couplings.raw").unlink(missing_ok=True)
    with open(out / "couplings.log", "w") as log:
        completed = subprocess.run(["ngspice", "-b", "couplings.sp"], cwd=out, stdout=log,
                                   stderr=subprocess.STDOUT, check=False)
    log_text = (out / "couplings.log").read_text()
    if completed.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise CouplingError(f"ngspice failed, see {out / 'couplings.log'}")
    own = re.findall(r"^acm_5khz = (\S+)", log_text, re.MULTILINE)
    bench = re.findall(r"^acm_5khz = (\S+)", (run_folder / "run.log").read_text(), re.MULTILINE)
    if len(own) != 1 or len(bench) != 1:
        raise CouplingError("acm_5khz missing from the bench's or the own run's log")
    if abs(float(own[0]) - float(bench[0])) > 1e-3 * abs(float(bench[0])):
        raise CouplingError(f"acm_5khz is {own[0]} here but {bench[0]} in the bench, so the circuits differ")
    return float(own[0]), float(bench[0]), read_raw(out / "couplings.raw")


def instance_nets(run_folder, ports):
    for _, text in capsym.logical_lines(run_folder / "run.sp"):
        tokens = text.split()
        if tokens[0].startswith("x") and tokens[-1] == CELL:
            if len(tokens) - 2 != len(ports):
                raise CouplingError(f"instance {tokens[0]} of {CELL} has the wrong number of nets")
            return tokens[0], dict(zip(ports, tokens[1:-1]))
    raise CouplingError(f"no instance of {CELL} in {run_folder / 'run.sp'}")


def analyse(run_folder, out, spiceinit, top):
    netlist = capsym.read_netlist(run_folder / "cells.spice", CELL)
    ports, elements = subcircuit_lines(run_folder / "cells.spice", CELL)
    nets = {capsym.net_of(net, ()) for net in netlist.nets}
    mirror, unmapped = mirror_map(nets, set(ports))

    # coupling per net pair, split pieces joined to their net
    couplings = collections.defaultdict(float)
    for first, second, farads in netlist.capacitors:
        first, second = capsym.net_of(first, ()), capsym.net_of(second, ())
        if first != second:
            couplings[frozenset((first, second))] += farads
    for first, second, width, length, count in netlist.mims:
        first, second = capsym.net_of(first, ()), capsym.net_of(second, ())
        if first != second:
            couplings[frozenset((first, second))] += count * capsym.mim_farads(width, length, "typ")

    acm, acm_bench, voltages = simulate(run_folder, out, spiceinit)
    instance, outside = instance_nets(run_folder, ports)

    def voltage(net):
        node = "0" if net == "0" else outside.get(net, f"{instance}.{net}")
        if node in ("0", "gnd"):
            return 0j
        if node not in voltages:
            raise CouplingError(f"no voltage of {node} in the raw file")
        return voltages[node]

    # each term is a coupling and its mirror image once, the difference of
    # the two times the mean common-mode voltage across them
    omega = 2 * math.pi * FREQUENCY_HZ
    terms, seen = [], set()
    for pair, farads in couplings.items():
        if pair in seen:
            continue
        first, second = sorted(pair)
        image = frozenset((mirror.get(first, f"?{first}"), mirror.get(second, f"?{second}")))
        seen.update((pair, image))
        delta = farads - couplings.get(image, 0.0)
        if image == pair or abs(delta) < 1e-21:
            continue
        across = voltage(first) - voltage(second)
        if image <= nets:
            image_first = mirror[first]
            across = (across + voltage(image_first) - voltage(mirror[second])) / 2
        current = omega * abs(delta) * abs(across)
        terms.append((current, first, second, delta, across, farads, couplings.get(image, 0.0)))
    terms.sort(reverse=True)

    # where the terms land: current into each net less that into its image
    landed = collections.defaultdict(complex)
    for _, first, second, delta, across, _, _ in terms:
        for net, sign in ((first, -1), (second, 1)):
            image = mirror.get(net, net)
            if image != net:
                key = tuple(sorted((net, image)))
                landed[key] += (1 if net == key[0] else -1) * sign * 1j * omega * delta * across

    print(f"acm_5khz = {acm:.6g}")
    print(f"acm_5khz_bench = {acm_bench:.6g}")
    print(f"nets = {len(nets)}")
    print(f"unmapped_nets = {len(unmapped)}")
    print(f"devices_without_mirror = {unmatched_devices(elements, mirror)}")
    print(f"asymmetric_terms = {len(terms)}")
    total = sum(term[0] for term in terms)
    print(f"current_sum_pa = {total * 1e12:.4g}")
    print()
    print(f"{'rank':>4}  {'net a':<26} {'net b':<26} {'C (fF)':>9} {'image (fF)':>10} {'dC (fF)':>9}"
          f" {'|V| (mV)':>9} {'I (pA)':>8} {'dB re gm':>8}")
    for rank, (current, first, second, delta, across, farads, image) in enumerate(terms[:top], start=1):
        level = 20 * math.log10(current / GM_UNIT_S) if current > 0 else -math.inf
        print(f"{rank:>4}  {first:<26} {second:<26} {farads * 1e15:>9.4f} {image * 1e15:>10.4f}"
              f" {delta * 1e15:>+9.4f} {abs(across) * 1e3:>9.3f} {current * 1e12:>8.3f} {level:>8.1f}")

    print()
    print(f"{'rank':>4}  {'net':<26} {'image':<26} {'I (pA)':>8} {'dB re gm':>8}")
    ranked = sorted(landed.items(), key=lambda item: -abs(item[1]))
    for rank, ((net, image), current) in enumerate(ranked[:LANDED_SHOWN], start=1):
        level = 20 * math.log10(abs(current) / GM_UNIT_S) if current else -math.inf
        print(f"{rank:>4}  {net:<26} {image:<26} {abs(current) * 1e12:>8.3f} {level:>8.1f}")
    if unmapped:
        print()
        print("nets without a mirror image: " + " ".join(unmapped[:20]) + (" ..." if len(unmapped) > 20 else ""))
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path, help="the block bench's run folder at tt (spec/block/tt)")
    parser.add_argument("--out", type=Path, default=Path("build/couplings"))
    parser.add_argument("--spiceinit", type=Path, help="default: the signoff run's spice/.spiceinit")
    parser.add_argument("--top", type=int, default=30)
    arguments = parser.parse_args(argv)
    spiceinit = arguments.spiceinit or arguments.run_folder.resolve().parents[2] / "spice" / ".spiceinit"
    try:
        for needed in (arguments.run_folder / "run.sp", arguments.run_folder / "run.log",
                       arguments.run_folder / "cells.spice", spiceinit):
            if not needed.is_file():
                raise CouplingError(f"no file {needed}")
        analyse(arguments.run_folder, arguments.out, spiceinit, arguments.top)
    except (OSError, capsym.NetlistError, CouplingError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
