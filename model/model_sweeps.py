#!/usr/bin/env python3
"""make sweeps: the model bench at each corner for its parameters, then THD
against amplitude and the output offset distribution on the model filter.
A few THD points on the transistor filter at each corner check the model's
large-signal law. Writes build/sweeps/*.csv and doc/sweeps.rst."""
import argparse
import concurrent.futures
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_bench import BenchError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CONFIG = "signoff/natsym.toml"
BENCH_OUT = "build/signoff/natsym.sim.model"
OUT = ROOT / "build" / "sweeps"
DOC = ROOT / "doc" / "sweeps.rst"

FULL_SCALE_MVPP = 160.0
AMPLITUDES_MVPP = (5, 10, 20, 40, 60, 80, 100, 120, 140, 160, 200, 240, 280, 320, 400)
FREQUENCY_HZ = 1000.0
SETTLE_PERIODS = 5
RECORD_PERIODS = 5
STEP_S = 1e-6
# transistor filter with both biquads extracted; each point is a transient of
# several minutes
TRANSISTOR_AMPLITUDES_MVPP = (80, 160, 320)
DRAWS = 300
SEED = 1
VARIANT_OF = {"in": "1u26", "int": "1u26", "fb": "1u26"}
DAMPING = {1: "2u33", 2: "0u96"}

THD_CONTROL = """\
{options}
.control
{preamble}alterparam amp={amp}
alterparam fsig={frequency}
reset
tran {step} {stop} {start} {step}
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vod
.endc
.end
"""
MODEL_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
TRANSISTOR_OPTIONS = ".option method=gear reltol=1e-5"

OFFSET_CONTROL = """\
.control
{osdi}
op
{lines_zero}
alterparam vid={vid}
reset
op
{lines_step}
.endc
.end
"""


def parameters(corner):
    data = json.loads((OUT / corner / "model_parameters.json").read_text())
    if data.get("corner") != corner:
        raise BenchError(f"parameters of {data.get('corner')} found for {corner}")
    path = OUT / corner / "model_parameters.spice"
    model_bench.parameters_spice_from_json(data, path)
    return data, path


def run_bench(corner, bench_out):
    started = time.monotonic()
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", bench_out], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    (OUT / corner / "model_bench.log").write_text(done.stdout + done.stderr)
    runs = ROOT / bench_out / "spec" / "model"
    source = runs / corner / "model_parameters.json"
    if done.returncode != 0 or not source.is_file():
        raise BenchError(f"signoff sim {CONFIG} model --corner {corner} failed (exit {done.returncode}); "
                         f"see build/sweeps/{corner}/model_bench.log")
    shutil.copy(source, OUT / corner / "model_parameters.json")
    shutil.copy(runs / corner / "model_response.csv", OUT / corner / "model_response.csv")
    # the next corner's run empties the run folder, so the transistor check
    # keeps its own copy of the corner's header and cells
    shutil.copy(runs / corner / "header.spice", OUT / corner / "header.spice")
    shutil.copy(runs / corner / "cells.spice", OUT / corner / "cells.spice")
    return time.monotonic() - started


def thd_control(amplitude_mvpp, options, preamble=""):
    period = 1 / FREQUENCY_HZ
    return THD_CONTROL.format(options=options, preamble=preamble, amp=amplitude_mvpp / 2000,
                              frequency=FREQUENCY_HZ, step=STEP_S,
                              stop=(SETTLE_PERIODS + RECORD_PERIODS) * period, start=SETTLE_PERIODS * period)


def run_thd(folder, deck):
    model_bench.run_deck(folder, "thd", deck, ["wave.txt"])
    wave = model_bench.table(folder / "wave.txt", 2)
    count = int(round(RECORD_PERIODS / FREQUENCY_HZ / STEP_S))
    if len(wave) < count:
        raise BenchError(f"{folder}: {len(wave)} samples, {count} expected")
    return model_fit.thd(wave[:count, 0], wave[:count, 1], FREQUENCY_HZ)


def thd_point(corner, data, parameters_file, amplitude_mvpp):
    control = thd_control(amplitude_mvpp, MODEL_OPTIONS, model_bench.PRE_OSDI + "\n")
    deck = model_bench.model_deck(parameters_file, data["vdd"], data["dvdd"], data["temp"], control=control)
    return run_thd(OUT / corner / "thd" / f"{amplitude_mvpp:g}mvpp", deck)


def transistor_thd_point(corner, amplitude_mvpp):
    environment = {"header": OUT / corner / "header.spice", "netlist": OUT / corner / "cells.spice"}
    for path in environment.values():
        if not path.is_file():
            raise BenchError(f"no {path}: the model bench did not run at {corner}")
    deck = (f"* natsym at mid code, both biquads extracted, {amplitude_mvpp:g} mVpp at 1 kHz\n"
            f".include {environment['header']}\n.include {environment['netlist']}\n"
            + model_bench.harness(model=False) + thd_control(amplitude_mvpp, TRANSISTOR_OPTIONS))
    return run_thd(OUT / corner / "thd_transistor" / f"{amplitude_mvpp:g}mvpp", deck)


def offset_draws(corner, data, parameters_file):
    rng = np.random.default_rng(SEED)
    cells = data["cells"]
    instances, draws = [model_bench.ZERO_OFFSET_INSTANCE], []
    for draw in range(1, DRAWS + 1):
        values = {}
        for section in (1, 2):
            for role in ("in", "damp", "int", "fb"):
                variant = DAMPING[section] if role == "damp" else VARIANT_OF[role]
                cell = cells[f"gm_{variant}"]
                values[f"vos{section}_{role}"] = rng.normal(cell["voffset_systematic"]["value"],
                                                            cell["voffset_sigma"]["value"])
        draws.append(values)
        settings = " ".join(f"{name}={value:.6e}" for name, value in values.items())
        instances.append(f"xdraw{draw} vdd 0 inp inn outp_{draw} outn_{draw} vcm bias_en short trim2 trim1 trim0 "
                         f"good_{draw} front_en chop natsym {settings}")

    def lines(tag):
        return "\n".join(f"let {tag}{draw} = v(outp_{draw})-v(outn_{draw})\necho \"{tag}{draw} = $&{tag}{draw}\""
                         for draw in range(1, DRAWS + 1))

    step = 0.01
    control = OFFSET_CONTROL.format(osdi=model_bench.PRE_OSDI, lines_zero=lines("zero"), lines_step=lines("step"), vid=step)
    folder = OUT / corner / "offset"
    log = model_bench.run_deck(folder, "offset", model_bench.model_deck(
        parameters_file, data["vdd"], data["dvdd"], data["temp"], control=control,
        instance_line="\n".join(instances)))
    rows = []
    for draw in range(1, DRAWS + 1):
        zero = model_bench.echoed(log, f"zero{draw}")
        gain = (model_bench.echoed(log, f"step{draw}") - zero) / step
        if not 0.5 < gain < 2:
            raise BenchError(f"{folder}: draw {draw} has a DC gain of {gain:g}")
        rows.append((draw, zero * 1e3, zero / gain * 1e3))
    return rows


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return commit + (" with uncommitted changes" if dirty else "")


def write_doc(results, failures, commit, bench_out):
    lines = [
        ".. generated by model/model_sweeps.py (make sweeps); edit the script, not this file",
        "",
        "Sweeps on the model",
        "===================",
        "",
        f"These records come from the Verilog-A model of the biquads (model/gm_model.va and "
        f"model/natsym_model.spice), with the parameters that the model bench fitted at each corner. "
        f"They were made on commit {commit}. The model bench ran in "
        f"{bench_out} and the sweeps in build/sweeps, where thd_CORNER.csv, thd_transistor_CORNER.csv and "
        f"offset_CORNER.csv hold the data.",
        "",
        "Distortion",
        "----------",
        "",
        f"The input is a {FREQUENCY_HZ / 1e3:g} kHz differential sine through the source impedance of the "
        f"testbench, and THD takes the second to ninth harmonics of the differential output over "
        f"{RECORD_PERIODS} periods after {SETTLE_PERIODS} periods of settling. Full scale is "
        f"{FULL_SCALE_MVPP:g} mVpp differential.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - THD at full scale (%)",
        "     - THD at full scale (dB)",
        "     - THD at 2 x full scale (%)",
        "     - 1% THD reached at (mVpp)",
    ]
    for corner, result in results.items():
        if "thd" not in result:
            continue
        rows = {amplitude: value for amplitude, value in result["thd"]}
        crossing = result["crossing"]
        lines += [f"   * - {corner}", f"     - {100 * rows[FULL_SCALE_MVPP]:.3g}",
                  f"     - {20 * math.log10(rows[FULL_SCALE_MVPP]):.1f}",
                  f"     - {100 * rows[2 * FULL_SCALE_MVPP]:.3g}",
                  f"     - {crossing:.0f}" if crossing else f"     - not within {AMPLITUDES_MVPP[-1]}"]
    fitted = [(corner, result["law"]) for corner, result in results.items() if "law" in result]
    if fitted:
        lines += [
            "",
            f"Each cell's current follows i = gm vlin tanh(u + cubic u^3 + quintic u^5) with u = v / vlin. "
            f"The model bench fits vlin, cubic and quintic by least squares to the cell's own DC transfer "
            f"(differential output current against differential input voltage, outputs held at vcm) over "
            f"+-{1e3 * model_bench.FIT_SPAN:g} mV at the input, with gm held at its small-signal value. "
            f"The last column is the rms error of the fit in percent of the largest current in that range.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Corner",
            "     - Cell",
            "     - V_lin (mV)",
            "     - cubic",
            "     - quintic",
            "     - Fit error (%)",
        ]
        for corner, law in fitted:
            for variant in model_bench.VARIANTS:
                cell = law[f"gm_{variant}"]
                lines += [f"   * - {corner}", f"     - gm_{variant}", f"     - {1e3 * cell['vlin']['value']:.4g}",
                          f"     - {cell['cubic']['value']:.4g}", f"     - {cell['quintic']['value']:.4g}",
                          f"     - {cell['transfer_rms']['value']:.2g}"]
    checked = [(corner, result) for corner, result in results.items() if "thd_transistor" in result]
    if checked:
        lines += [
            "",
            f"The same record on the transistor filter, with both biquads extracted, checks the model's "
            f"large-signal law at {', '.join(corner for corner, _ in checked)}:",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Corner",
            "     - Amplitude (mVpp)",
            "     - THD, transistors (%)",
            "     - THD, model (%)",
            "     - Model against transistors (%)",
        ]
        for corner, result in checked:
            model = dict(result["thd"])
            for amplitude, value in result["thd_transistor"]:
                lines += [f"   * - {corner}", f"     - {amplitude:g}", f"     - {100 * value:.3g}",
                          f"     - {100 * model[amplitude]:.3g}",
                          f"     - {100 * (model[amplitude] / value - 1):+.0f}"]
    lines += [
        "",
        "Offset",
        "------",
        "",
        f"Each of {DRAWS} draws gives every one of the eight cells an input offset from a normal "
        f"distribution with its variant's systematic offset as mean and the sigma of the model bench's "
        f"mismatch samples (seed {SEED}). The output offset is the differential output at zero input, and "
        f"the input-referred offset divides it by the draw's own DC gain.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Input-referred mean (mV)",
        "     - Sigma (mV)",
        "     - Mean - 3 sigma (mV)",
        "     - Mean + 3 sigma (mV)",
        "     - Output sigma (mV)",
    ]
    for corner, result in results.items():
        if "offset" not in result:
            continue
        statistics, output = result["offset"], result["output_offset"]
        lines += [f"   * - {corner}", f"     - {statistics['mean']:.3f}", f"     - {statistics['sigma']:.3f}",
                  f"     - {statistics['low']:.3f}", f"     - {statistics['high']:.3f}", f"     - {output['sigma']:.3f}"]
    lines += ["", "Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None of the runs failed."]
    lines += ["", "Run times", "---------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Model bench (s)", "     - Sweeps (s)"]
    for corner, result in results.items():
        lines += [f"   * - {corner}"] + [f"     - {result[key]:.0f}" if key in result else "     - not run"
                                         for key in ("bench_s", "sweeps_s")]
    DOC.write_text("\n".join(lines) + "\n")


def sweep_corner(corner, pool):
    data, parameters_file = parameters(corner)
    started = time.monotonic()
    jobs = {amplitude: pool.submit(thd_point, corner, data, parameters_file, amplitude) for amplitude in AMPLITUDES_MVPP}
    offsets = pool.submit(offset_draws, corner, data, parameters_file)
    checks = {amplitude: pool.submit(transistor_thd_point, corner, amplitude)
              for amplitude in TRANSISTOR_AMPLITUDES_MVPP}
    thd = [(float(amplitude), jobs[amplitude].result()) for amplitude in AMPLITUDES_MVPP]
    rows = offsets.result()
    transistor = [(float(amplitude), job.result()) for amplitude, job in checks.items()]

    with open(OUT / f"thd_{corner}.csv", "w") as handle:
        handle.write("amplitude_mvpp,thd_db,thd_pct\n")
        for amplitude, value in thd:
            handle.write(f"{amplitude:g},{20 * math.log10(value):.3f},{100 * value:.6g}\n")
    with open(OUT / f"offset_{corner}.csv", "w") as handle:
        handle.write("draw,output_offset_mv,input_referred_offset_mv\n")
        for draw, output, referred in rows:
            handle.write(f"{draw},{output:.6f},{referred:.6f}\n")
    if transistor:
        with open(OUT / f"thd_transistor_{corner}.csv", "w") as handle:
            handle.write("amplitude_mvpp,thd_db,thd_pct\n")
            for amplitude, value in transistor:
                handle.write(f"{amplitude:g},{20 * math.log10(value):.3f},{100 * value:.6g}\n")
    result = {"thd_transistor": transistor} if transistor else {}
    return result | {"thd": thd, "law": data["cells"],
            "crossing": model_fit.crossing([a for a, _ in thd], [100 * v for _, v in thd], 1.0),
            "offset": model_fit.offset_statistics([referred for *_, referred in rows]),
            "output_offset": model_fit.offset_statistics([output for _, output, _ in rows]),
            "sweeps_s": time.monotonic() - started}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--reuse", action="store_true", help="take the parameters already in build/sweeps")
    parser.add_argument("--bench-out", default=BENCH_OUT, help="signoff's folder for the model bench runs")
    arguments = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    # the transistor checks need the kit's compiled devices, which the
    # sign-off loads for its own runs
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    devices = [osdi / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    missing = [str(device) for device in devices if not device.is_file()]
    if missing:
        print(f"model_sweeps: no {', '.join(missing)}", file=sys.stderr)
        return 1
    (OUT / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{device}'\n" for device in devices))
    os.environ["SPICE_USERINIT_DIR"] = str(OUT)
    for device in (model_bench.OSDI, model_bench.FRONT_OSDI):
        if not device.is_file():
            print(f"model_sweeps: {device} is missing: run make model", file=sys.stderr)
            return 1

    results, failures = {}, []
    for corner in arguments.corners:
        results[corner] = {}
        if arguments.reuse:
            continue
        try:
            results[corner]["bench_s"] = run_bench(corner, arguments.bench_out)
        except BenchError as error:
            failures.append(f"{corner}: {error}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=model_bench.WORKERS) as pool:
        for corner in arguments.corners:
            if any(failure.startswith(f"{corner}:") for failure in failures):
                continue
            try:
                results[corner].update(sweep_corner(corner, pool))
            except (BenchError, model_fit.FitError, OSError, KeyError, ValueError) as error:
                failures.append(f"{corner}: {error}")

    write_doc(results, failures, git_commit(), arguments.bench_out)
    for corner, result in results.items():
        if "thd" in result:
            full = dict(result["thd"])[FULL_SCALE_MVPP]
            print(f"{corner}: THD at full scale {100 * full:.3g} %, 1% at "
                  f"{result['crossing'] and round(result['crossing'])} mVpp, offset "
                  f"{result['offset']['mean']:.3f} +- 3 x {result['offset']['sigma']:.3f} mV")
    for failure in failures:
        print(f"model_sweeps: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
