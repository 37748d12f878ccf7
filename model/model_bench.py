#!/usr/bin/env python3
"""The model bench: block simulations of the three transconductors and the
front stage, the Verilog-A model fitted to them, and the model filter against
the transistor filter at mid code in direct and in front mode, at the corner
that signoff gives."""
import cmath
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import capsym  # noqa: E402
import model_fit  # noqa: E402

VARIANTS = ("1u26", "2u33", "0u96")

# each extracted biquad's signal nets and their names in the model; a
# biquad's inputs are the nodes that drive it
BLOCK_NETS = {
    "biquad1": {"inp": "inp", "inn": "inn", "x1p": "x1p", "x1n": "x1n", "outp": "x2p", "outn": "x2n"},
    "biquad2": {"inp": "x2p", "inn": "x2n", "x1p": "x3p", "x1n": "x3n", "outp": "x4p", "outn": "x4n"},
}
BLOCK_PREFIX = {"biquad1": "cc1", "biquad2": "cc2"}
COUPLINGS = {block: [(first, second) for k, first in enumerate(list(nets.values()))
                     for second in list(nets.values())[k + 1:]]
             for block, nets in BLOCK_NETS.items()}
OSDI = ROOT / "build" / "model" / "gm_model.osdi"
FRONT_OSDI = ROOT / "build" / "model" / "front_model.osdi"
PRE_OSDI = f"pre_osdi {OSDI}\npre_osdi {FRONT_OSDI}"
MODEL_NETLIST = ROOT / "model" / "natsym_model.spice"
VCM = 0.38
SAMPLES = 30
ZERO_OFFSET_INSTANCE = "xdut vdd 0 inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good front_en chop natsym"
WORKERS = 4
SPOT_HZ = 5000.0
LOW_HZ = 10.0

# the front stage's block load (biquad1's input gates and wiring) and source
FRONT_LOAD = 2e-12
SOURCE_OHMS = 1e3

# the large-signal law is fitted over twice the full-scale peak (160 mVpp
# differential at the filter input), since up to the corner no cell input
# swings more than 4% above the filter input
FIT_SPAN = 0.16

# ngspice output that voids a run; an operating point that falls back to a
# transient one is refused too, since its solution is not to be trusted
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                     r"unknown model type|could not find|failed!|singular matrix|source stepping failed|transient op started",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# decks

CELL_DECK = """\
* gm_{variant} alone at mid code, biased by the bias block
.include {header}
.include {netlist}
.include {root}/benches/static_logic.inc
.option method=gear reltol=1e-4
.param adm=0 aom=0 acm=0

vdd vdd 0 dc {{vdd}}
xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b 0 0 vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

* vcm from the chip's reference through 10 kOhm and 100 pF
vref vref 0 dc {vcm}
rref vref vcm 10k
cref vcm 0 100p

* differential input about vcm through 1 kOhm per half; the resistors are
* kept quiet so that the noise is the cell's alone
vcmin cmin 0 dc {vcm}
vdiff diff 0 dc 0 ac {{adm}}
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsigp sigp inp 1k noisy=0
rsign sign inn 1k noisy=0

xdut inp inn outp outn vcm vbp_{variant} vbn_{variant} tr0 tr0b tr1 tr1b tr2 tr2b vdd 0 gm_{variant}

* outputs held at vcm, where the cmfb keeps them in the filter; the
* current-controlled sources turn the output currents into a noiseless voltage
vop outp 0 dc {vcm} ac {{aom/2+acm}}
von outn 0 dc {vcm} ac {{acm-aom/2}}
hp senp 0 vop 1meg
hn senn 0 von 1meg

.control
set wr_singlescale
set wr_vecnames
op
let iod = i(vop)-i(von)
let ioc = i(vop)+i(von)
echo "op_iod = $&iod"
echo "op_ioc = $&ioc"

* gm and input capacitance
alterparam adm=1
reset
ac dec 10 {low} 100k
let iod = i(vop)-i(von)
let vin = v(inp)-v(inn)
let iin = (v(sigp)-v(inp))/1k
let vinp = v(inp)
wrdata gm.txt real(iod) imag(iod) real(vin) imag(vin) real(iin) imag(iin) real(vinp) imag(vinp)
destroy all

* differential output admittance
alterparam adm=0
alterparam aom=1
reset
ac dec 10 {low} 100k
let iod = i(vop)-i(von)
wrdata output.txt real(iod) imag(iod)
destroy all

* common-mode output admittance
alterparam aom=0
alterparam acm=1
reset
ac dec 10 {low} 100k
let ioc = i(vop)+i(von)
wrdata common.txt real(ioc) imag(ioc)
destroy all

* transfer curve and noise
alterparam acm=0
reset
dc vdiff -0.4 0.4 0.005
let vin = v(inp)-v(inn)
let iod = i(vop)-i(von)
wrdata transfer.txt vin iod
destroy all
noise v(senp,senn) vdiff dec 10 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""

FRONT_DECK = """\
* front stage with its bias line, choppers static
.include {header}
.include {netlist}
.include {root}/benches/static_logic.inc
.option method=gear reltol=1e-4
.param adm=0 aom=0 acm=0 front_mode=1 phase=0

vdd vdd 0 dc {{vdd}}
xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b front_en chop vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

xdut inp inn outp outn vcm vbp_front vbn_front cha chab chb chbb byp bypb fonb hold vdd 0 front

vlfront lfront 0 {{front_mode*dvdd}}
rlfront lfront front_en 1k
vlchop lchop 0 {{phase*dvdd}}
rlchop lchop chop 1k

vref vref 0 dc {vcm}
rref vref vcm 10k
cref vcm 0 100p

* quiet source resistors, so that the noise is the stage's alone
vcmin cmin 0 dc {vcm}
vdiff diff 0 dc 0 ac {{adm}}
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsigp sigp inp {source} noisy=0
rsign sign inn {source} noisy=0

* load, and test currents into the outputs
cloadp outp 0 {load}
cloadn outn 0 {load}
iop 0 outp dc 0 ac {{aom+acm}}
ion outn 0 dc 0 ac {{aom-acm}}

.control
set wr_singlescale
set wr_vecnames

* gain in each static phase
alterparam adm=1
reset
ac dec 20 {low} 10meg
let vod = v(outp)-v(outn)
wrdata gain_0.txt real(vod) imag(vod)
destroy all
alterparam phase=1
reset
ac dec 20 {low} 10meg
let vod = v(outp)-v(outn)
wrdata gain_1.txt real(vod) imag(vod)
destroy all

* differential output impedance
alterparam phase=0
alterparam adm=0
alterparam aom=1
reset
ac dec 20 {low} 10meg
let vod = v(outp)-v(outn)
wrdata output.txt real(vod) imag(vod)
destroy all

* common-mode output impedance
alterparam aom=0
alterparam acm=1
reset
ac lin 1 {low} {low}
let voc = real((v(outp)+v(outn))/2-v(vcm))
echo "common_voc = $&voc"
destroy all

* noise
alterparam acm=0
reset
noise v(outp,outn) vdiff dec 10 1 100k
setplot noise1
wrdata noise.txt inoise_spectrum
destroy all

* direct mode: bypass gain and output impedance
alterparam front_mode=0
alterparam adm=1
reset
ac lin 1 {low} {low}
let vod = real(v(outp)-v(outn))
echo "direct_gain = $&vod"
destroy all
alterparam adm=0
alterparam aom=1
reset
ac lin 1 {low} {low}
let vod = real(v(outp)-v(outn))
echo "direct_impedance = $&vod"
.endc
.end
"""

SAMPLE_CELL = """\
vcmin_{variant} cmin_{variant} 0 dc {vcm}
vdiff_{variant} diff_{variant} 0 dc 0 ac 1
esigp_{variant} sigp_{variant} cmin_{variant} diff_{variant} 0 0.5
esign_{variant} sign_{variant} cmin_{variant} diff_{variant} 0 -0.5
rsigp_{variant} sigp_{variant} inp_{variant} 1k
rsign_{variant} sign_{variant} inn_{variant} 1k
xdut_{variant} inp_{variant} inn_{variant} outp_{variant} outn_{variant} vcm vbp_{variant} vbn_{variant}
+ tr0 tr0b tr1 tr1b tr2 tr2b vdd 0 gm_{variant}
vop_{variant} outp_{variant} 0 dc {vcm}
von_{variant} outn_{variant} 0 dc {vcm}
"""

SAMPLE_DECK = """\
* the three transconductors at mid code under one mismatch sample
.include {header}
.include {netlist}
.include {root}/benches/static_logic.inc
.option method=gear reltol=1e-4

vdd vdd 0 dc {{vdd}}
xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b 0 0 vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias
vref vref 0 dc {vcm}
rref vref vcm 10k
cref vcm 0 100p

{cells}
.control
op
{op_lines}
ac lin 1 {low} {low}
{ac_lines}
.endc
.end
"""

FILTER_CONTROL = """\
.control
{preamble}
alterparam acd=1
reset
ac dec 50 10 100k
let gain_db = db(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata {output} gain_db
.endc
.end
"""


def harness(model):
    """benches/dut.inc with its includes made absolute. The transistor filter
    drops the biquads' SPICE, because the netlist holds both extracted biquads,
    and the model drops every include, because the model file replaces them."""
    lines = []
    for line in (ROOT / "benches" / "dut.inc").read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("'\"")
            if model or Path(name).stem in BLOCK_NETS:
                continue
            line = f".include {ROOT / name}"
        lines.append(line)
    text = "\n".join(lines)
    if "xdut" not in text:
        raise BenchError("benches/dut.inc has no xdut")
    return text + "\n" + f".include {ROOT / 'benches' / 'static_logic.inc'}\n"


def transistor_deck(environment, front=False):
    return (f"* natsym at mid code, both biquads extracted, transistors\n"
            f".include {environment['header']}\n.include {environment['netlist']}\n"
            + harness(model=False) + ".option method=gear reltol=1e-4\n"
            + FILTER_CONTROL.format(preamble="alterparam front_mode=1" if front else "", output="response.txt"))


def model_deck(parameters_file, vdd, dvdd, temp, body="", control=None, instance_line=None, front=False):
    text = harness(model=True)
    if instance_line is not None:
        text = re.sub(r"(?m)^xdut .*$", instance_line, text)
    return (f"* natsym model at mid code\n.param vdd={vdd} dvdd={dvdd}\n.temp {temp}\n"
            f".include {MODEL_NETLIST}\n.include {parameters_file}\n" + text + body
            + (control or FILTER_CONTROL.format(preamble=PRE_OSDI + ("\nalterparam front_mode=1" if front else ""),
                                                output="response.txt")))


def mismatch_header(header, seed):
    text, count = re.subn(r"(?m)^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                          r"\1_mismatch", header)
    if count != 5:
        raise BenchError(f"header names {count} of the five libraries that have mismatch sections")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError("header has no .option seed")
    return text


# running

def run_deck(folder, name, text, expected=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in expected:
        (folder / output).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=1800, check=False)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past 30 minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"{deck}: {reason}")
    for output in expected:
        if not (folder / output).is_file():
            raise BenchError(f"{deck}: wrote no {output}")
    return log


def echoed(log, name):
    matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(matches) != 1:
        raise BenchError(f"'{name}' printed {len(matches)} times")
    try:
        return float(matches[0])
    except ValueError:
        raise BenchError(f"'{name}' is '{matches[0]}'") from None


def table(path, columns):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: empty")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns")
    return data


def spot(data, hertz):
    return data[int(np.argmin(np.abs(np.log(data[:, 0] / hertz))))]


# fitting

def cell_parameters(folder, log):
    gm_data = table(folder / "gm.txt", 9)
    output = table(folder / "output.txt", 3)
    common = table(folder / "common.txt", 3)

    def gm_at(row):
        return complex(row[1], row[2]) / complex(row[3], row[4])

    low, near = spot(gm_data, LOW_HZ), spot(gm_data, SPOT_HZ)
    gm = abs(gm_at(low))
    omega = 2 * math.pi * near[0]
    tau = -cmath.phase(gm_at(near)) / omega
    def input_admittance(row):
        return complex(row[5], row[6]) / complex(row[7], row[8])

    gin = input_admittance(low).real
    cin = input_admittance(near).imag / omega
    tau_in = max(0.0, (input_admittance(near).real - gin) / (omega ** 2 * cin)) if cin > 0 else 0.0

    out_low, out_near = spot(output, LOW_HZ), spot(output, SPOT_HZ)
    gout = -out_low[1]
    cout = -out_near[2] / (2 * math.pi * out_near[0])
    gcm = -spot(common, LOW_HZ)[1] / 2
    if gm <= 0 or gcm <= 0 or cin < 0 or cout < 0:
        raise BenchError(f"{folder}: implausible small-signal values gm={gm:g} gcm={gcm:g} cin={cin:g} cout={cout:g}")

    transfer = table(folder / "transfer.txt", 3)
    law = model_fit.fit_transfer(transfer[:, 1], transfer[:, 2], gm, FIT_SPAN)
    noise = table(folder / "noise.txt", 2)
    densities = model_fit.fit_noise(noise[:, 0], noise[:, 1])
    return {
        "gm": (gm, "S"), "gout": (gout, "S"), "gcm": (gcm, "S"), "tau": (tau, "s"),
        "gin": (gin, "S"), "cin": (cin, "F"), "tau_in": (tau_in, "s"), "cout": (cout, "F"),
        "vlin": (law["vlin"], "V"), "cubic": (law["cubic"], ""),
        "quintic": (law["quintic"], ""), "transfer_rms": (law["rms_pct"], "%"),
        "voffset_systematic": (echoed(log, "op_iod") / gm, "V"),
        "white": (densities["white"], "V^2/Hz"), "flicker": (densities["flicker"], "V^2"),
    }


def front_parameters(folder, log):
    phases = [table(folder / f"gain_{phase}.txt", 3) for phase in (0, 1)]
    output = table(folder / "output.txt", 3)
    if any(len(data) != len(output) or np.any(data[:, 0] != output[:, 0]) for data in phases):
        raise BenchError(f"{folder}: the gain and impedance sweeps differ")
    frequency = output[:, 0]
    impedance = output[:, 1] + 1j * output[:, 2]
    if any(np.interp(math.log10(SPOT_HZ), np.log10(frequency), data[:, 1]) <= 0 for data in phases):
        raise BenchError(f"{folder}: the front stage inverts")

    # the static gain of the two chopper phases, as the block bench takes it
    fits = [model_fit.front_stage(frequency, data[:, 1] + 1j * data[:, 2], impedance, FRONT_LOAD) for data in phases]
    stage = {name: sum(fit[name] for fit in fits) / 2 for name in fits[0]}

    # the model takes the white floor only: chopping moves the flicker of the
    # devices between the choppers to 16.384 kHz, and the fit's flicker term
    # is the unchopped stage's, kept as a record
    noise = table(folder / "noise.txt", 2)
    densities = model_fit.fit_noise(noise[:, 0], noise[:, 1])
    bypass = model_fit.bypass_split(echoed(log, "direct_gain"), echoed(log, "direct_impedance"), SOURCE_OHMS)
    common = echoed(log, "common_voc")
    if common <= 0:
        raise BenchError(f"{folder}: common-mode output impedance {common:g} Ohm")
    density_1k = float(np.exp(np.interp(math.log(1e3), np.log(noise[:, 0]), np.log(noise[:, 1]))))
    return {
        "gain": (stage["gain"], ""), "rout": (stage["rout"], "Ohm"), "cout": (stage["cout"], "F"),
        "pole": (stage["pole"], "Hz"), "gain_phase0": (fits[0]["gain"], ""), "gain_phase1": (fits[1]["gain"], ""),
        "gcm": (1 / common, "S"), "rbypass": (bypass["rbypass"], "Ohm"), "roff": (bypass["roff"], "Ohm"),
        "white": (densities["white"], "V^2/Hz"), "flicker_unchopped": (densities["flicker"], "V^2"),
        "density_1khz_unchopped": (density_1k, "V/rtHz"),
    }


def sample_offsets(log):
    offsets = {}
    for variant in VARIANTS:
        offsets[variant] = echoed(log, f"iod_{variant}") / echoed(log, f"gm_{variant}")
    return offsets


def block_nodes(netlist_path, block, cap_corner):
    """The integrating nodes of an extracted biquad: MIM per node at the MIM
    corner, wiring to every other net as capacitance to ground, and wiring
    between two signal nets as a coupling capacitor, because the differential
    signal sees such a capacitor across twice its voltage. The wiring of the
    biquad's inputs to ground is returned apart, since it loads the node that
    drives them."""
    names = BLOCK_NETS[block]
    netlist = capsym.read_netlist(netlist_path, block)
    signals = list(names)
    present = {capsym.net_of(net, signals) for net in netlist.nets}
    missing = [net for net in signals if net not in present]
    if missing:
        raise BenchError(f"{netlist_path}: no net {', '.join(missing)} in {block}")

    nodes = {names[net]: {"mim": 0.0, "wire": 0.0, "units": 0, "source": f"extracted {block}"}
             for net in ("x1p", "x1n", "outp", "outn")}
    inputs = {names[net]: 0.0 for net in ("inp", "inn")}
    couplings = {}
    order = list(names.values())
    for first, second, width, length, count in netlist.mims:
        ends = {capsym.net_of(first, signals), capsym.net_of(second, signals)}
        for net in ends & set(signals):
            if ends - {net} != {"vss"} or names[net] not in nodes:
                raise BenchError(f"{netlist_path}: cap_cmim from {first} to {second}")
            nodes[names[net]]["mim"] += count * capsym.mim_farads(width, length, cap_corner)
            nodes[names[net]]["units"] += count
    for first, second, farads in netlist.capacitors:
        first, second = capsym.net_of(first, signals), capsym.net_of(second, signals)
        if first == second:
            continue
        if first in signals and second in signals:
            pair = tuple(sorted((names[first], names[second]), key=order.index))
            couplings[pair] = couplings.get(pair, 0.0) + farads
            continue
        for net in {first, second} & set(signals):
            if names[net] in nodes:
                nodes[names[net]]["wire"] += farads
            else:
                inputs[names[net]] += farads
    for node, figures in nodes.items():
        if figures["units"] == 0:
            raise BenchError(f"{netlist_path}: {block} node {node} has no cap_cmim")
        if not 0 <= figures["wire"] < figures["mim"]:
            raise BenchError(f"{netlist_path}: implausible wiring of {figures['wire']:g} F on node {node}")
    return nodes, couplings, inputs


def write_parameters_spice(path, cells, nodes, couplings, front, inputs):
    lines = [f"* generated by model/model_bench.py from the block simulations of {path.parent.name}"]
    for variant in VARIANTS:
        values = {name: value for name, (value, _) in cells[variant].items()}
        lines.append(f".model gm_{variant}_model gm_model gm={values['gm']:.6e} gout={values['gout']:.6e} "
                     f"gcm={values['gcm']:.6e} tau={values['tau']:.6e} gin={values['gin']:.6e} cin={values['cin']:.6e} "
                     f"tau_in={values['tau_in']:.6e} "
                     f"cout={values['cout']:.6e} vlin={values['vlin']:.6e} cubic={values['cubic']:.6e} "
                     f"quintic={values['quintic']:.6e} "
                     f"white={values['white']:.6e} flicker={values['flicker']:.6e}")
    # voffset stays at zero, because chopping leaves only a residue of mismatch
    # and charge injection, which the offset bench measures on the transistors
    values = {name: value for name, (value, _) in front.items()}
    lines.append(f".model front_model front_stage gain={values['gain']:.6e} rout={values['rout']:.6e} "
                 f"cout={values['cout']:.6e} gcm={values['gcm']:.6e} rbypass={values['rbypass']:.6e} "
                 f"roff={values['roff']:.6e} white={values['white']:.6e}")
    for node, figures in nodes.items():
        lines.append(f".param c_{node}={figures['mim'] + figures['wire']:.6e}")
    for node, farads in inputs.items():
        lines.append(f".param c_{node}={farads:.6e}")
    for block, pairs in COUPLINGS.items():
        for first, second in pairs:
            farads = couplings.get((block, first, second), 0.0)
            lines.append(f".param {BLOCK_PREFIX[block]}_{first}_{second}={farads:.6e}")
    path.write_text("\n".join(lines) + "\n")


def parameters_spice_from_json(data, path):
    cells = {variant: {name: (entry["value"], entry["unit"]) for name, entry in data["cells"][f"gm_{variant}"].items()}
             for variant in VARIANTS}
    nodes = {node: {"mim": entry["mim"]["value"], "wire": entry["wire"]["value"]} for node, entry in data["nodes"].items()}
    couplings = {}
    for key, entry in data["couplings"].items():
        block, pair = key.split(":")
        couplings[(block, *pair.split("-"))] = entry["value"]
    front = {name: (entry["value"], entry["unit"]) for name, entry in data["front"].items()}
    inputs = {node: entry["value"] for node, entry in data["inputs"].items()}
    write_parameters_spice(path, cells, nodes, couplings, front, inputs)


def response(path):
    data = table(path, 2)
    return data[:, 0], data[:, 1]


# the bench

def environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "CAP", "VDD", "TEMP")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    result = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    result["dvdd"] = os.environ.get("SIGNOFF_DVDD", result["vdd"])
    if result["cap"] not in capsym.MIM_CORNERS:
        raise BenchError(f"unknown MIM corner {result['cap']}")
    for device in (OSDI, FRONT_OSDI):
        if not device.is_file():
            raise BenchError(f"{device} is missing: run make model")
    return result


def main():
    env = environment()
    folder = Path(env["dir"])
    header_text = Path(env["header"]).read_text()
    common = {"header": env["header"], "netlist": env["netlist"], "root": ROOT, "vcm": VCM, "low": LOW_HZ}

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs["transistor"] = pool.submit(run_deck, folder / "transistor", "filter", transistor_deck(env),
                                         ["response.txt"])
        jobs["transistor_front"] = pool.submit(run_deck, folder / "transistor_front", "filter",
                                               transistor_deck(env, front=True), ["response.txt"])
        jobs["front"] = pool.submit(run_deck, folder / "front", "front",
                                    FRONT_DECK.format(source=SOURCE_OHMS, load=FRONT_LOAD, **common),
                                    ["gain_0.txt", "gain_1.txt", "output.txt", "noise.txt"])
        for variant in VARIANTS:
            jobs[variant] = pool.submit(run_deck, folder / f"gm_{variant}", "cell",
                                        CELL_DECK.format(variant=variant, **common),
                                        ["gm.txt", "output.txt", "common.txt", "transfer.txt", "noise.txt"])
        cells_text = "\n".join(SAMPLE_CELL.format(variant=variant, vcm=VCM) for variant in VARIANTS)
        op_lines = "\n".join(f"let iod_{v} = i(vop_{v})-i(von_{v})\necho \"iod_{v} = $&iod_{v}\"" for v in VARIANTS)
        ac_lines = "\n".join(f"let gm_{v} = real((i(vop_{v})-i(von_{v}))/(v(inp_{v})-v(inn_{v})))\n"
                             f"echo \"gm_{v} = $&gm_{v}\"" for v in VARIANTS)
        for seed in range(1, SAMPLES + 1):
            sample_header = folder / "samples" / f"header_{seed}.spice"
            sample_header.parent.mkdir(parents=True, exist_ok=True)
            sample_header.write_text(mismatch_header(header_text, seed))
            deck = SAMPLE_DECK.format(**{**common, "header": sample_header}, cells=cells_text,
                                      op_lines=op_lines, ac_lines=ac_lines)
            jobs[seed] = pool.submit(run_deck, folder / "samples", f"sample_{seed}", deck)
        logs = {key: job.result() for key, job in jobs.items()}

    # block figures
    cells = {variant: cell_parameters(folder / f"gm_{variant}", logs[variant]) for variant in VARIANTS}
    front = front_parameters(folder / "front", logs["front"])
    offsets = {variant: [sample_offsets(logs[seed])[variant] for seed in range(1, SAMPLES + 1)] for variant in VARIANTS}
    for variant in VARIANTS:
        statistics = model_fit.offset_statistics(offsets[variant])
        cells[variant]["voffset_mean"] = (statistics["mean"], "V")
        cells[variant]["voffset_sigma"] = (statistics["sigma"], "V")
        cells[variant]["voffset_samples"] = (statistics["count"], "")

    # a biquad's input wiring loads the node that drives it, where that node is
    # the other biquad's; biquad1's inputs are driven by the source
    nodes, couplings, input_wires = {}, {}, {}
    for block in BLOCK_NETS:
        block_figures, block_couplings, inputs = block_nodes(env["netlist"], block, env["cap"])
        nodes.update(block_figures)
        couplings.update({(block, *pair): farads for pair, farads in block_couplings.items()})
        input_wires.update(inputs)
    for node, farads in input_wires.items():
        if node in nodes:
            nodes[node]["wire"] += farads
    inputs = {node: farads for node, farads in input_wires.items() if node not in nodes}

    # model filter against the transistor filter
    parameters_file = folder / "model_parameters.spice"
    write_parameters_spice(parameters_file, cells, nodes, couplings, front, inputs)
    run_deck(folder / "model", "filter", model_deck(parameters_file, env["vdd"], env["dvdd"], env["temp"]),
             ["response.txt"])
    run_deck(folder / "model_front", "filter",
             model_deck(parameters_file, env["vdd"], env["dvdd"], env["temp"], front=True), ["response.txt"])
    responses = {}
    for name in ("transistor", "model", "transistor_front", "model_front"):
        responses[name] = response(folder / name / "response.txt")
    frequency = responses["transistor"][0]
    for name, (other, _) in responses.items():
        if len(frequency) != len(other) or np.max(np.abs(frequency / other - 1)) > 1e-9:
            raise BenchError(f"the responses of {name} and transistor have different frequencies")
    transistor_db, model_db = responses["transistor"][1], responses["model"][1]
    f3db_transistor = model_fit.f3db(frequency, transistor_db)
    f3db_model = model_fit.f3db(frequency, model_db)

    # front mode: the macro's gain at the lowest frequency and its -3 dB frequency
    front_db = {name: responses[f"{name}_front"][1] for name in ("transistor", "model")}
    front_gain = {name: 10 ** (values[0] / 20) for name, values in front_db.items()}
    front_f3db = {name: model_fit.f3db(frequency, values) for name, values in front_db.items()}

    # records
    data = {"corner": env["corner"], "vdd": float(env["vdd"]), "dvdd": float(env["dvdd"]), "temp": float(env["temp"]),
            "mim_corner": env["cap"],
            "cells": {f"gm_{variant}": {name: {"value": value, "unit": unit} for name, (value, unit) in figures.items()}
                      for variant, figures in cells.items()},
            "nodes": {node: {"mim": {"value": figures["mim"], "unit": "F"},
                             "wire": {"value": figures["wire"], "unit": "F"},
                             "mim_units": {"value": figures["units"], "unit": ""},
                             "source": figures["source"]} for node, figures in nodes.items()},
            "couplings": {f"{block}:{first}-{second}": {"value": farads, "unit": "F"}
                          for (block, first, second), farads in couplings.items()},
            "offset_samples": {f"gm_{variant}": {"value": offsets[variant], "unit": "V"} for variant in VARIANTS},
            "front": {name: {"value": value, "unit": unit} for name, (value, unit) in front.items()},
            "inputs": {node: {"value": farads, "unit": "F"} for node, farads in inputs.items()},
            "model_response": "model_response.csv: differential gain from the source to outp-outn in dB, not normalised",
            "f3db": {"model": {"value": f3db_model, "unit": "Hz"}, "transistor": {"value": f3db_transistor, "unit": "Hz"}},
            "front_mode": {"gain": {"model": front_gain["model"], "transistor": front_gain["transistor"], "unit": ""},
                           "f3db": {"model": front_f3db["model"], "transistor": front_f3db["transistor"],
                                    "unit": "Hz"}}}
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    with open(folder / "model_response.csv", "w") as handle:
        handle.write("frequency_hz,transistor_db,model_db,transistor_front_db,model_front_db\n")
        for row in zip(frequency, transistor_db, model_db, front_db["transistor"], front_db["model"]):
            handle.write(f"{row[0]:.6g}," + ",".join(f"{value:.6f}" for value in row[1:]) + "\n")

    # figures
    print(f"f3db_transistor_khz = {f3db_transistor / 1e3:.5g}")
    print(f"f3db_model_khz = {f3db_model / 1e3:.5g}")
    print(f"f3db_error_pct = {model_fit.error_pct(f3db_model, f3db_transistor):.4g}")
    print(f"front_gain_transistors = {front_gain['transistor']:.5g}")
    print(f"front_gain_model = {front_gain['model']:.5g}")
    print(f"front_gain_error_pct = {model_fit.error_pct(front_gain['model'], front_gain['transistor']):.4g}")
    print(f"front_f3db_transistors_khz = {front_f3db['transistor'] / 1e3:.5g}")
    print(f"front_f3db_model_khz = {front_f3db['model'] / 1e3:.5g}")
    print(f"front_f3db_error_pct = {model_fit.error_pct(front_f3db['model'], front_f3db['transistor']):.4g}")
    values = {name: value for name, (value, _) in front.items()}
    print(f"front_gain = {values['gain']:.5g}")
    print(f"front_gain_phase0 = {values['gain_phase0']:.5g}")
    print(f"front_gain_phase1 = {values['gain_phase1']:.5g}")
    print(f"front_pole_khz = {values['pole'] / 1e3:.4g}")
    print(f"front_rout_kohm = {values['rout'] / 1e3:.4g}")
    print(f"front_cout_pf = {values['cout'] * 1e12:.4g}")
    print(f"front_gcm_us = {values['gcm'] * 1e6:.4g}")
    print(f"front_rbypass_ohm = {values['rbypass']:.4g}")
    print(f"front_roff_kohm = {values['roff'] / 1e3:.4g}")
    print(f"front_noise_white_nv = {math.sqrt(values['white']) * 1e9:.4g}")
    print(f"front_noise_1khz_unchopped_nv = {values['density_1khz_unchopped'] * 1e9:.4g}")
    for node, farads in inputs.items():
        print(f"c_{node}_pf = {farads * 1e12:.6g}")
    for variant in VARIANTS:
        values = {name: value for name, (value, _) in cells[variant].items()}
        print(f"gm_{variant}_us = {values['gm'] * 1e6:.5g}")
        print(f"gout_{variant}_ns = {values['gout'] * 1e9:.4g}")
        print(f"gcm_{variant}_us = {values['gcm'] * 1e6:.4g}")
        print(f"tau_{variant}_ns = {values['tau'] * 1e9:.4g}")
        print(f"gin_{variant}_ns = {values['gin'] * 1e9:.4g}")
        print(f"cin_{variant}_pf = {values['cin'] * 1e12:.4g}")
        print(f"tau_in_{variant}_ns = {values['tau_in'] * 1e9:.4g}")
        print(f"cout_{variant}_pf = {values['cout'] * 1e12:.4g}")
        print(f"vlin_{variant}_mv = {values['vlin'] * 1e3:.4g}")
        print(f"cubic_{variant} = {values['cubic']:.4g}")
        print(f"quintic_{variant} = {values['quintic']:.4g}")
        print(f"transfer_rms_{variant}_pct = {values['transfer_rms']:.3g}")
        print(f"offset_sigma_{variant}_mv = {values['voffset_sigma'] * 1e3:.4g}")
        print(f"offset_mean_{variant}_mv = {values['voffset_mean'] * 1e3:.4g}")
        print(f"noise_white_{variant}_nv = {math.sqrt(values['white']) * 1e9:.4g}")
        print(f"noise_flicker_1hz_{variant}_nv = {math.sqrt(values['flicker']) * 1e9:.4g}")
    for node, figures in nodes.items():
        print(f"c_{node}_pf = {(figures['mim'] + figures['wire']) * 1e12:.6g}")
    for (block, first, second), farads in sorted(couplings.items()):
        print(f"{BLOCK_PREFIX[block]}_{first}_{second}_ff = {farads * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError, capsym.NetlistError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
