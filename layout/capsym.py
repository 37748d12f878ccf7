#!/usr/bin/env python3
"""Half-to-half capacitance of a biquad's integrating nodes and differential net pairs, from its flat extracted netlist."""
import argparse
import re
import sys

# cap_cmim from the kit's ngspice models: model cmim_core in the capacitor
# models (CJ = cap_carea, CJSW = 40e-18) and cap_carea of the capacitor
# corners cap_typ, cap_bcs and cap_wcs (1.5e-15, 0.9 and 1.1 times that)
MIM_MODELS = ("cap_cmim",)
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

DEFAULT_NODES = {"x1": ("x1p", "x1n"), "x2": ("outp", "outn")}

# differential net pairs, p net first; a cell's inner nets are labelled
# <instance>_xcore_<net> in the top cell
CELLS = ("xgin", "xdamp", "xgint", "xgfb")
CELL_PAIRS = (("sp", "sn"), ("ts_p", "ts_n"), ("ds1_p", "ds1_n"), ("ds2_p", "ds2_n"), ("ds3_p", "ds3_n"),
              ("lc_p", "lc_n"), ("lf_p", "lf_n"), ("da", "db"), ("tda", "tdb"))
BLOCK_PAIRS = (("inp", "inn"),)


def default_pairs():
    pairs = {positive: (positive, negative) for positive, negative in BLOCK_PAIRS}
    for cell in CELLS:
        for positive, negative in CELL_PAIRS:
            pairs[f"{cell}_{positive}"] = (f"{cell}_xcore_{positive}", f"{cell}_xcore_{negative}")
    return pairs

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$", re.IGNORECASE)
IGNORED_ELEMENTS = "rmdq"
LARGEST_SIDE_M = 1e-3


class NetlistError(Exception):
    pass


def value_of(text, where):
    match = NUMBER.match(text)
    if match is None:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path, keep_case=False):
    """Joined lines without comments, each as (first line number, text), in lower
    case unless keep_case is set."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            text = re.split(r"\s[$;]", raw.rstrip("\n"), maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"line {number}: continuation with nothing before it")
                lines[-1][1] += " " + text[1:].strip()
                continue
            lines.append([number, text])
    joined = [(number, re.sub(r"\s*=\s*", "=", text)) for number, text in lines]
    return joined if keep_case else [(number, text.lower()) for number, text in joined]


def split_parameters(tokens, where):
    positional, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: bad parameter '{token}'")
            parameters[key] = text
        elif parameters:
            raise NetlistError(f"{where}: '{token}' after the parameters")
        else:
            positional.append(token)
    return positional, parameters


class Netlist:
    def __init__(self):
        self.mims = []        # (net, net, w_um, l_um, count)
        self.capacitors = []  # (net, net, farads)
        self.nets = set()
        self.instances = []   # (where, subcircuit)
        self.subcircuits = set()


def read_netlist(path, cell):
    netlist = Netlist()
    scale = 1.0
    inside = None
    found = False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        keyword = tokens[0]

        # statements
        if keyword == ".subckt":
            if len(tokens) < 2 or inside is not None:
                raise NetlistError(f"{where}: unexpected .subckt")
            inside = tokens[1]
            netlist.subcircuits.add(inside)
            if inside == cell:
                found = True
                netlist.nets.update(tokens[2:])
            continue
        if keyword == ".ends":
            if inside is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            inside = None
            continue
        if keyword in (".end", ".global"):
            continue
        if keyword in (".option", ".options"):
            _, parameters = split_parameters(tokens[1:], where)
            if "scale" in parameters:
                scale = value_of(parameters["scale"], where)
            continue
        if keyword.startswith("."):
            raise NetlistError(f"{where}: unsupported statement {keyword}")

        # elements
        if inside is None:
            raise NetlistError(f"{where}: element outside a subcircuit")
        if inside != cell:
            continue
        kind = keyword[0]
        if kind == "c":
            read_capacitor(netlist, tokens, where, scale)
        elif kind == "x":
            read_instance(netlist, tokens, where, scale)
        elif kind in IGNORED_ELEMENTS:
            if len(tokens) < 3:
                raise NetlistError(f"{where}: too few fields")
            netlist.nets.update(tokens[1:3])
        else:
            raise NetlistError(f"{where}: unexpected element '{keyword}' in an extracted netlist")

    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {inside} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    for where, subcircuit in netlist.instances:
        if subcircuit in netlist.subcircuits:
            raise NetlistError(f"{where}: instance of subcircuit {subcircuit}, the netlist is not flat")
    return netlist


def read_mim(netlist, nets, parameters, where, scale):
    try:
        width = value_of(parameters["w"], where) * scale
        length = value_of(parameters["l"], where) * scale
    except KeyError:
        raise NetlistError(f"{where}: cap_cmim without w and l") from None
    count = value_of(parameters.get("m", "1"), where)
    if not (0 < width <= LARGEST_SIDE_M and 0 < length <= LARGEST_SIDE_M) or count <= 0 or count != int(count):
        raise NetlistError(f"{where}: implausible cap_cmim w={width:g} l={length:g} m={count:g}")
    netlist.mims.append((nets[0], nets[1], width * 1e6, length * 1e6, int(count)))
    netlist.nets.update(nets)


def read_capacitor(netlist, tokens, where, scale):
    positional, parameters = split_parameters(tokens[1:], where)
    if len(positional) == 3 and positional[2] in MIM_MODELS:
        read_mim(netlist, positional[:2], parameters, where, scale)
        return
    if len(positional) == 3:
        farads = value_of(positional[2], where)
    elif len(positional) == 2 and "c" in parameters:
        farads = value_of(parameters["c"], where)
    else:
        raise NetlistError(f"{where}: unparsed capacitor")
    unknown = set(parameters) - {"c", "m"}
    if unknown:
        raise NetlistError(f"{where}: unexpected capacitor parameters {sorted(unknown)}")
    farads *= value_of(parameters.get("m", "1"), where)
    netlist.capacitors.append((positional[0], positional[1], farads))
    netlist.nets.update(positional[:2])


def read_instance(netlist, tokens, where, scale):
    positional, parameters = split_parameters(tokens[1:], where)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance without nets or subcircuit")
    nets, subcircuit = positional[:-1], positional[-1]
    if subcircuit in MIM_MODELS:
        if len(nets) != 2:
            raise NetlistError(f"{where}: cap_cmim needs two nets")
        read_mim(netlist, nets, parameters, where, scale)
        return
    netlist.instances.append((where, subcircuit))
    netlist.nets.update(nets)


def net_of(name, halves):
    # pieces of a net split by resistance extraction (NET__1) belong to the net
    base = name.split("__", 1)[0]
    return base if base in halves else name


def mim_farads(width, length, corner):
    area = MIM_AREA_F_PER_UM2 * MIM_CORNERS[corner] * width * length
    return area + MIM_PERIMETER_F_PER_UM * 2 * (width + length)


def half_totals(netlist, halves):
    # a capacitor between the two halves of one node loads each half by its
    # full value, so it adds to both totals and never to their difference
    totals = {half: {"units": 0, "parasitic": 0.0, **{corner: 0.0 for corner in MIM_CORNERS}}
              for half in halves}
    for first, second, width, length, count in netlist.mims:
        ends = {net_of(first, halves), net_of(second, halves)}
        if len(ends) == 1:
            continue
        for half in ends & set(halves):
            totals[half]["units"] += count
            for corner in MIM_CORNERS:
                totals[half][corner] += count * mim_farads(width, length, corner)
    for first, second, farads in netlist.capacitors:
        ends = {net_of(first, halves), net_of(second, halves)}
        if len(ends) == 1:
            continue
        for half in ends & set(halves):
            totals[half]["parasitic"] += farads
    return totals


def pair_difference(totals, positive, negative):
    # total to every other net at the MIM corner where the difference is
    # largest; wiring between the two halves adds to both and cancels
    return max(abs(totals[positive][corner] + totals[positive]["parasitic"]
                   - totals[negative][corner] - totals[negative]["parasitic"]) for corner in MIM_CORNERS)


def measure(path, nodes=None, cell="biquad1", pairs=None):
    nodes = nodes or DEFAULT_NODES
    pairs = default_pairs() if pairs is None else pairs
    netlist = read_netlist(path, cell)
    node_halves = [half for pair in nodes.values() for half in pair]
    halves = node_halves + [half for pair in pairs.values() for half in pair if half not in node_halves]
    present = {net_of(net, halves) for net in netlist.nets}
    missing = [half for half in halves if half not in present]
    if missing:
        raise NetlistError(f"{path}: no net {', '.join(missing)} in {cell}")
    totals = half_totals(netlist, halves)
    for half in node_halves:
        if totals[half]["units"] == 0:
            raise NetlistError(f"{path}: net {half} has no cap_cmim")

    # imbalance of a pair: |C(p) - C(n)| in percent of one half's total, their mean,
    # at the MIM corner where it is largest, because the extracted wiring does
    # not follow the MIM's own corner
    result = {"nodes": {}, "pairs": {}}
    for node, (positive, negative) in nodes.items():
        worst = 0.0
        for corner in MIM_CORNERS:
            plus = totals[positive][corner] + totals[positive]["parasitic"]
            minus = totals[negative][corner] + totals[negative]["parasitic"]
            worst = max(worst, 200.0 * abs(plus - minus) / (plus + minus))
        result["nodes"][node] = {"imbalance_pct": worst, "halves": {
            half: {"units": totals[half]["units"],
                   "mim_pf": totals[half]["typ"] * 1e12,
                   "parasitic_pf": totals[half]["parasitic"] * 1e12,
                   "c_pf": (totals[half]["typ"] + totals[half]["parasitic"]) * 1e12}
            for half in (positive, negative)}}
        result["pairs"][positive] = {"halves": (positive, negative), "inner": False,
                                     "fF": pair_difference(totals, positive, negative) * 1e15}
    result["imbalance_pct"] = max(node["imbalance_pct"] for node in result["nodes"].values())

    for name, (positive, negative) in pairs.items():
        if name in result["pairs"]:
            raise NetlistError(f"pair {name} is also an integrating node")
        result["pairs"][name] = {"halves": (positive, negative), "inner": True,
                                 "fF": pair_difference(totals, positive, negative) * 1e15}
    inner = {name: pair["fF"] for name, pair in result["pairs"].items() if pair["inner"]}
    if inner:
        worst = max(inner, key=inner.get)
        result["inner_pair_worst"] = worst
        result["inner_pair_worst_fF"] = inner[worst]
    return result


def node_argument(text):
    match = re.fullmatch(r"(\w+)=([^,\s]+),([^,\s]+)", text)
    if match is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not NODE=PLUS,MINUS")
    return match.group(1).lower(), (match.group(2).lower(), match.group(3).lower())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="biquad1")
    parser.add_argument("--node", action="append", type=node_argument, metavar="NODE=PLUS,MINUS",
                        help="node pair to measure, repeatable (default x1=x1p,x1n and x2=outp,outn)")
    arguments = parser.parse_args(argv)
    nodes = dict(arguments.node) if arguments.node else None

    try:
        result = measure(arguments.netlist, nodes, arguments.cell.lower())
    except (OSError, NetlistError) as error:
        print(f"capsym: {error}", file=sys.stderr)
        return 1

    for node, figures in result["nodes"].items():
        for half, half_figures in figures["halves"].items():
            print(f"c_{half}_pf = {half_figures['c_pf']:.6f}")
            print(f"mim_{half}_pf = {half_figures['mim_pf']:.6f}")
            print(f"parasitic_{half}_pf = {half_figures['parasitic_pf']:.6f}")
            print(f"mim_units_{half} = {half_figures['units']}")
        print(f"imbalance_pct_{node} = {figures['imbalance_pct']:.4g}")
    print(f"imbalance_pct = {result['imbalance_pct']:.4g}")

    for name, pair in result["pairs"].items():
        print(f"pair_fF_{name} = {pair['fF']:.4f}")
    if "inner_pair_worst" in result:
        print(f"inner_pair_worst_fF = {result['inner_pair_worst_fF']:.4f}")
        print(f"inner pair worst: {result['inner_pair_worst']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
