#!/usr/bin/env python3
"""Shares of the integrated output noise by device role, from ngspice's noise2 plot
and the netlist of the same run."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import capsym  # noqa: E402

LINE = re.compile(r"^([io]noise_total)(?:_(.+?))?\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CLOSURE = 0.01

ROLES = ("pair", "deg", "tail_mos", "tail_res", "load_mos", "load_res", "cmfb", "front", "other")
FLICKER = re.compile(r"(flicker|1/f noise|1overf)$")

# schematic view: the transconductor's devices by instance name
CELL_ROLES = (
    ("pair", re.compile(r"^xmpair_")),
    ("deg", re.compile(r"^x(rdeg_|mdeg_sw)")),
    ("tail_mos", re.compile(r"^xmtail_")),
    ("tail_res", re.compile(r"^xrtail_")),
    ("load_mos", re.compile(r"^xmloadc?_")),
    ("load_res", re.compile(r"^xrloadc?_")),
    ("cmfb", re.compile(r"^x[mr]dda_")),
)
TRANSCONDUCTOR = "gm_cell"
OTHER_CELLS = {"node_short", "integrator_cap", "bias"}

# the front stage's devices between its two choppers, whose flicker noise and
# offset chopping moves to 16.384 kHz; every other device of the stage sits at
# a chopper's outer side or after the output chopper
FRONT = "front"
FRONT_CHOPPED = re.compile(r"^x(mpair_|mtail_|rtail_|mcut_[ab]$|rs_|msinkc?_|rsinkc?_)")

# extracted view: a flat block keeps the transconductors' inner nets as
# labelled in the layout (xgin_xcore_ts_p) and renumbers every device
MOS_MODEL = re.compile(r"^sg13_lv_([np])mos$")
RESISTOR_MODEL = "rppd"
CAPACITOR_MODELS = {"cap_cmim", "cparasitic"}
INNER_NET = re.compile(r"^(x\w+?)_xcore_(\w+)$")
SOURCE = {"sp", "sn"}
TAIL = {"ts_p", "ts_n"}
LOAD = {"lf_p", "lf_n", "lc_p", "lc_n"}
DEGENERATION = {"ds1_p", "ds1_n", "ds2_p", "ds2_n", "ds3_p", "ds3_n", "dmid"}
CMFB = {"da", "db", "tda", "tdb", "dc_c", "dc_s", "cms", "cmc"}
SWITCH_GATES = {"shorten", "precharge"}
CHAIN_ENDS = (
    ("tail_res", "vdd", TAIL),
    ("load_res", "vss", LOAD),
    ("cmfb", "vdd", {"tda", "tdb"}),
    ("cmfb", "vss", {"dc_c", "dc_s"}),
)
# the extracted netlist ties a net that only capacitance reaches (Rfloat) to
# ground through 1e15 Ohm
FLOAT_TIE = 1e12


class Unassigned(ValueError):
    pass


def read_terms(path):
    """Totals and per-source terms of one noise run. The run may print several
    sweeps one after the other, each opening with its inoise_total line; their
    integrals cover adjoining bands, so each name's powers add. An OSDI device
    may print two sources under one name, so a name comes the same number of
    times in every sweep, and all of its powers add."""
    powers = {}
    segments = 0
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line.startswith(("onoise_total", "inoise_total")):
                continue
            match = LINE.match(line)
            if match is None:
                raise ValueError(f"unparsed noise line: {line}")
            kind, name, value = match.group(1), match.group(2), float(match.group(3))
            key = (kind, name)
            if key == ("inoise_total", None):
                segments += 1
            powers.setdefault(key, []).append(value * value)
    if ("onoise_total", None) not in powers:
        raise ValueError("no onoise_total line")
    if ("inoise_total", None) not in powers:
        raise ValueError("no inoise_total line")
    uneven = [key for key in powers if len(powers[key]) % segments]
    if uneven:
        kind, name = uneven[0]
        label = f"{kind}_{name}" if name else kind
        raise ValueError(f"{label} is printed {len(powers[uneven[0]])} times in {segments} sweeps")
    total = sum(powers[("onoise_total", None)]) ** 0.5
    input_total = sum(powers[("inoise_total", None)]) ** 0.5
    named = [(name, sum(values) ** 0.5) for (kind, name), values in powers.items()
             if kind == "onoise_total" and name is not None]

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


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = {}
        self.elements = {}
        self._chains = None

    def chains(self):
        if self._chains is None:
            self._chains = resistor_chains(self)
        return self._chains


def read_netlist(deck):
    """Subcircuits of a run's deck and of the files it includes by a relative path;
    the kit's libraries are left out. The top level is the subcircuit ''."""
    subcircuits = {"": Subcircuit("", [])}
    stack = [subcircuits[""]]
    control = False
    seen = set()
    files = [Path(deck)]
    while files:
        path = files.pop(0)
        if path in seen:
            continue
        seen.add(path)
        for _, line in capsym.logical_lines(path, keep_case=True):
            # names are matched in lower case, as ngspice does; an included
            # path keeps its own case
            spelled = re.findall(r"'[^']*'|\{[^}]*\}|\S+", line)
            words = [word.lower() for word in spelled]
            if not words or words[0].startswith("*"):
                continue
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
                continue
            if control:
                continue
            if words[0] == ".include":
                target = spelled[1].strip("'\"")
                if not os.path.isabs(target):
                    included = path.parent / target
                    if not included.exists():
                        raise ValueError(f"{path}: included {target} is missing")
                    files.append(included)
                continue
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                stack.append(subcircuits.setdefault(words[1], Subcircuit(words[1], ports)))
                continue
            if words[0] == ".ends":
                if len(stack) < 2:
                    raise ValueError(f"{path}: .ends without .subckt")
                stack.pop()
                continue
            if words[0].startswith("."):
                continue
            scope = stack[-1]
            nodes = [word for word in words[1:] if "=" not in word]
            if words[0].startswith("x"):
                scope.instances[words[0]] = (nodes[:-1], nodes[-1], words)
            elif words[0][0] in "rcvil":
                scope.elements[words[0]] = (nodes[:2], words[0][0], nodes[2:])
    return subcircuits


def inner(net):
    match = INNER_NET.match(net)
    return (match.group(1), match.group(2)) if match else (None, net)


def resistor_chains(subcircuit):
    """Every rppd of a flat block, with the nets at the two ends of the series
    chain that holds it. A net inside a chain carries exactly two resistor ends
    and nothing else that conducts."""
    touches = {}
    resistors = {}
    for name, (nodes, model, _) in subcircuit.instances.items():
        if model in CAPACITOR_MODELS:
            continue
        ends = nodes[:2] if model == RESISTOR_MODEL else nodes
        if model == RESISTOR_MODEL:
            resistors[name] = nodes[:2]
            for net in nodes[2:]:
                touches.setdefault(net, []).append(("bulk", name))
        for net in ends:
            touches.setdefault(net, []).append((model, name))
    for name, (nodes, kind, _) in subcircuit.elements.items():
        if kind != "c":
            for net in nodes:
                touches.setdefault(net, []).append((kind, name))
    ports = set(subcircuit.ports)

    def interior(net):
        found = touches.get(net, [])
        return net not in ports and len(found) == 2 and all(model == RESISTOR_MODEL for model, _ in found)

    chains = {}
    # a chain with both ends on one net is a dummy, and its noise is shorted
    for start in resistors:
        if start in chains:
            continue
        members, ends, queue = {start}, set(), [start]
        while queue:
            current = queue.pop()
            for net in resistors[current]:
                if not interior(net):
                    ends.add(net)
                    continue
                for _, other in touches[net]:
                    if other not in members:
                        members.add(other)
                        queue.append(other)
        for member in members:
            chains[member] = frozenset(ends)
    return chains


def chain_role(ends):
    if len(ends) == 1:
        return "other"
    cells = {inner(net)[0] for net in ends} - {None}
    local = {inner(net)[1] for net in ends}
    if len(cells) != 1 or len(local) != 2:
        return None
    if local <= SOURCE | DEGENERATION:
        return "deg"
    for role, rail, nets in CHAIN_ENDS:
        if rail in local and local - {rail} <= nets:
            return role
    return None


def mos_role(channel, nodes):
    """The role of a transistor of a flat block from its type and nets. Exactly one
    rule must hold, so a device that two rules claim is not given either role."""
    drain, gate, source = nodes[:3]
    cells = {inner(net)[0] for net in (drain, gate, source)} - {None}
    diffusion = {inner(drain)[1] if inner(drain)[0] else None, inner(source)[1] if inner(source)[0] else None}
    outer = None in diffusion
    rules = {
        "tail_mos": channel == "p" and diffusion & TAIL and diffusion & SOURCE,
        "pair": channel == "p" and diffusion & SOURCE and outer,
        "load_mos": channel == "n" and diffusion & LOAD and outer,
        "deg": diffusion <= DEGENERATION,
        "cmfb": bool(diffusion & CMFB) and not diffusion & (LOAD | SOURCE | TAIL | DEGENERATION),
        "other": gate in SWITCH_GATES and not cells,
    }
    held = [role for role, holds in rules.items() if holds]
    if len(cells) > 1 or len(held) != 1:
        return None
    return held[0]


def device_role(subcircuit, device):
    """Role of one device of a flat extracted block, or None where no single rule holds."""
    if device in subcircuit.instances:
        nodes, model, _ = subcircuit.instances[device]
        if model == RESISTOR_MODEL:
            return chain_role(subcircuit.chains()[device])
        if model in CAPACITOR_MODELS:
            return "other"
        channel = MOS_MODEL.match(model)
        if channel:
            return mos_role(channel.group(1), nodes)
        return None
    if device in subcircuit.elements:
        nodes, kind, values = subcircuit.elements[device]
        if kind == "r" and "0" in nodes and values:
            try:
                resistance = capsym.value_of(values[0], device)
            except capsym.NetlistError:
                return None
            if resistance >= FLOAT_TIE:
                return "other"
    return None


def locate(netlist, term):
    """The subcircuits that a noise term's path passes through and the device in
    the last of them (an instance of a kit cell or a plain element)."""
    parts = term.split(".")
    if len(parts) == 1:
        element = re.sub(r"_(thermal|1overf)$", "", parts[0])
        return [netlist[""]], element
    chain, leaf = parts[1:-1], re.sub(r"_(thermal|1overf)$", "", parts[-1])
    scopes = [netlist[""]]
    for depth, name in enumerate(chain):
        if name not in scopes[-1].instances:
            raise Unassigned(f"{term}: no instance {name} in {scopes[-1].name or 'the deck'}")
        model = scopes[-1].instances[name][1]
        if model not in netlist:
            if depth != len(chain) - 1:
                raise Unassigned(f"{term}: {name} is a {model}, which the netlist does not define")
            return scopes, name
        scopes.append(netlist[model])
    return scopes, leaf


def role_of(netlist, term):
    """(role, view, block) of one noise term; the block is the instance below the
    bench's device under test that holds it."""
    scopes, device = locate(netlist, term)
    names = [scope.name for scope in scopes]
    block = ".".join(term.split(".")[1:3]) if len(scopes) > 2 else "testbench"
    parent = scopes[-1]
    if parent.name == "":
        return "other", "schematic", block
    if OTHER_CELLS & set(names):
        return "other", "schematic", block
    if parent.name == FRONT:
        return "front", "schematic", block
    if parent.name == TRANSCONDUCTOR:
        for role, pattern in CELL_ROLES:
            if pattern.match(device):
                return role, "schematic", block
        raise Unassigned(f"{term}: no role for {device} of the transconductor schematic")
    role = device_role(parent, device)
    if role is None:
        raise Unassigned(f"{term}: no single rule of {parent.name}'s extracted devices holds for {device}")
    return role, "extracted", block


def shares(total, input_total, terms, netlist):
    if total <= 0 or input_total <= 0:
        raise ValueError("noise total is not positive")
    if not terms:
        raise ValueError("no per-device noise terms")
    white = {role: 0.0 for role in ROLES}
    views = {"schematic": 0.0, "extracted": 0.0}
    blocks = {}
    flicker = 0.0
    chopped = {}
    for name, value in terms:
        role, view, block = role_of(netlist, name)
        power = value * value
        views[view] += power
        blocks.setdefault(block, set()).add(view)
        if FLICKER.search(name):
            flicker += power
            if role == "front" and FRONT_CHOPPED.match(locate(netlist, name)[1]):
                chopped[name] = power
        else:
            white[role] += power
    summed = sum(white.values()) + flicker
    if abs(summed - total * total) > CLOSURE * total * total:
        raise ValueError(f"noise terms add up to {summed ** 0.5:.4g} V, not onoise_total {total:.4g} V")
    result = {f"{role}_share_pct": 100.0 * p / (total * total) for role, p in white.items()}
    result["flicker_share_pct"] = 100.0 * flicker / (total * total)
    result["flicker_uvrms"] = 1e6 * input_total * (flicker / (total * total)) ** 0.5
    for view, power in views.items():
        result[f"{view}_view_pct"] = 100.0 * power / (total * total)
    removed = sum(chopped.values())
    result["front_noise_uvrms"] = 1e6 * input_total * ((total * total - removed) / (total * total)) ** 0.5
    result["front_flicker_removed_uvrms"] = 1e6 * input_total * (removed / (total * total)) ** 0.5
    result["front_flicker_removed_terms"] = len(chopped)
    return result, blocks, sorted(chopped)


def describe(blocks):
    lines = []
    for block, views in sorted(blocks.items()):
        if block == "testbench":
            continue
        how = {"schematic": "its schematic, by instance name", "extracted": "its extracted netlist, by model and nets"}
        lines.append(f"noise shares of {block} from " + " and ".join(how[view] for view in sorted(views, reverse=True)))
    return lines


def front_mode(deck):
    """Whether the run's deck selects front mode; the last definition of the
    parameter wins, as in ngspice."""
    mode = None
    for _, line in capsym.logical_lines(Path(deck)):
        words = line.lower().split()
        if not words or words[0] != ".param":
            continue
        for word in re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(words[1:])):
            if word[0] == "front_mode":
                mode = word[1]
    if mode is None:
        return False
    return float(mode) != 0


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    terms_path = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_terms.txt")
    deck = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(terms_path), "run.sp")
    try:
        result, blocks, removed = shares(*read_terms(terms_path), read_netlist(deck))
        front = front_mode(deck)
    except (OSError, ValueError, capsym.NetlistError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for line in describe(blocks):
        print(line)
    front_figures = {name for name in result if name.startswith("front_") and name != "front_share_pct"}
    for name, value in result.items():
        if name in front_figures and not front:
            continue
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if front:
        # ngspice has no periodic noise analysis, so the chopped figure is an
        # estimate: every white term is kept and the flicker terms of the
        # devices between the choppers are removed
        print("front_noise_uvrms is an estimate from .noise with the choppers static; "
              f"noise_uvrms is the unchopped figure; removed flicker terms: {' '.join(removed) or 'none'}")
        if not removed:
            print("noise_shares: front mode, but no flicker term of the front stage was found", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
