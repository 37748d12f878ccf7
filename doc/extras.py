#!/usr/bin/env python3
"""Runs the datasheet's extra benches through signoff sim on the whole filter
and writes doc/extras.rst from their logs.

Usage: extras.py [--out FOLDER] [--samples N] [--cores N]
"""
import argparse
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/extras.toml"
RECORD = ROOT / "doc" / "extras.rst"
TEMPERATURES = (0, 20, 27, 45, 70)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TEMP = re.compile(r"^\.temp (\S+)$", re.MULTILINE)
SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)
OP_FAILED = "Transient op started"

FIGURES = {
    "psrr": ("supply_gain_50hz_db", "supply_gain_1khz_db", "psrr_50hz_db", "psrr_1khz_db"),
    "corner_drift": ("f3db_khz",),
    "group_delay": ("group_delay_dc_us", "group_delay_1khz_us", "group_delay_2khz_us",
                    "group_delay_max_us", "group_delay_min_us", "group_delay_variation_us"),
    "input_cap": ("cin_diff_pf", "rin_diff_mohm", "cin_cm_pf", "cin_cm_per_pin_pf"),
    "input_range": ("gain_small_signal", "range_positive_mv", "range_negative_mv",
                    "range_positive_phase1_mv", "range_negative_phase1_mv", "input_range_mv"),
    "chopped_input": ("rin_chopped_mohm", "cin_chopped_pf", "vin_peak_mv", "input_bias_pa",
                      "input_offset_current_pa", "cin_static_pf", "rin_estimate_mohm"),
}
CORNERS = ("tt", "slow", "fast")


class ExtrasError(Exception):
    pass


def simulate(bench, folder, cores, *options, corners=("tt",)):
    """One signoff sim call. Returns its wall time in seconds and its note on
    the view that it simulated."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores),
               "--out", str(folder), *options]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    seconds = time.monotonic() - start
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "signoff.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise ExtrasError(f"signoff sim {bench} exited with {completed.returncode}:\n"
                          f"{completed.stdout}{completed.stderr}")
    notes = [line for line in completed.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if len(notes) != 1:
        raise ExtrasError(f"signoff sim {bench} printed no view note:\n{completed.stdout}")
    view = notes[0].removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    return seconds, view


def read_runs(folder, bench):
    """Every run folder of a bench, each with its corner, temperature, seed and
    figures. A run folder is named after its corner, then any sample or
    --at setting after an underscore."""
    runs = []
    for log in sorted((ROOT / folder / "spec" / bench).glob("*/run.log")):
        deck = (log.parent / "run.sp").read_text()
        temperatures = TEMP.findall(deck)
        seeds = SEED.findall(deck)
        if len(temperatures) != 1 or len(seeds) != 1:
            raise ExtrasError(f"{log.parent}/run.sp: no single .temp and seed")
        found = {}
        printed = log.read_text()
        for line in printed.splitlines():
            match = FIGURE.match(line.strip())
            if not match or match.group(1) not in FIGURES[bench]:
                continue
            name, text = match.groups()
            if name in found:
                raise ExtrasError(f"{log}: {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise ExtrasError(f"{log}: {name} is not a number: {text!r}") from None
        missing = [name for name in FIGURES[bench] if name not in found]
        if missing:
            raise ExtrasError(f"{log}: no {', '.join(missing)}")
        corner = log.parent.name.split("_")[0]
        if corner not in CORNERS:
            raise ExtrasError(f"{log.parent}: no corner in the folder's name")
        runs.append({"run": log.parent.name, "corner": corner, "temp": float(temperatures[0]),
                     "seed": int(seeds[0]), "op_failed": OP_FAILED in printed, **found})
    if not runs:
        raise ExtrasError(f"{folder}: no run of {bench}")
    return runs


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return commit + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def megohms(value):
    return f"{value:.0f} MOhm" if value >= 10 else f"{value:.2f} MOhm"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def view_sentence(results):
    views = {result["view"] for result in results.values()}
    if len(views) != 1:
        raise ExtrasError(f"the benches simulated different views: {sorted(views)}")
    view = views.pop()
    if view == "Schematic of bias":
        view_text = ("Both biquads are simulated from their extracted layout, with capacitance only, "
                     "and the bias block from its schematic.")
    elif view == "Schematic of bias, front":
        view_text = ("Both biquads are simulated from their extracted layout, with capacitance only, "
                     "and the bias block and the front stage from their schematics.")
    else:
        view_text = ("Both biquads are simulated from their extracted layout, with capacitance only, "
                     f"and signoff's note on the view reads \"{view}\".")
    return view_text


def settled(run, name):
    """A run whose operating point failed over to a transient one can sit in a
    starved or latched state, so its figures are not used."""
    if run["op_failed"]:
        raise ExtrasError(f"{name} {run['run']}: the operating point failed over to a transient one")
    return run


def one_run(result, name):
    if len(result["runs"]) != 1:
        raise ExtrasError(f"{name} ran {len(result['runs'])} times, not once")
    return settled(result["runs"][0], name)


def by_corner(result, name):
    runs = {run["corner"]: run for run in result["runs"]}
    if sorted(runs) != sorted(CORNERS) or len(result["runs"]) != len(CORNERS):
        raise ExtrasError(f"{name} ran at {sorted(run['run'] for run in result['runs'])}, "
                          f"not once at each of {', '.join(CORNERS)}")
    return {corner: settled(run, name) for corner, run in runs.items()}


def write_record(out, commit, results, total_seconds):
    psrr, nominal = results["psrr"], results["psrr_nominal"]
    drift, delay = results["corner_drift"], results["group_delay"]
    view_text = view_sentence(results)

    samples = psrr["runs"]
    seeds = sorted(run["seed"] for run in samples)
    good = [run for run in samples if not run["op_failed"]]
    misses = sorted((run for run in samples if run["op_failed"]), key=lambda run: run["seed"])
    if len(good) < 2:
        raise ExtrasError(f"psrr: only {len(good)} samples settled")
    at_50 = [run["psrr_50hz_db"] for run in good]
    at_1k = [run["psrr_1khz_db"] for run in good]
    typical = one_run(nominal, "psrr_nominal")

    drift_runs = {run["temp"]: run for run in drift["runs"]}
    if sorted(drift_runs) != [float(temp) for temp in TEMPERATURES] or len(drift["runs"]) != len(TEMPERATURES):
        raise ExtrasError(f"corner drift ran at {sorted(drift_runs)}, not {TEMPERATURES}")
    by_temp = {temp: run["f3db_khz"] for temp, run in drift_runs.items() if not run["op_failed"]}
    if 27.0 not in by_temp:
        raise ExtrasError("corner drift: the run at 27 C did not settle")
    room = by_temp[27.0]
    if 0.0 in by_temp and 70.0 in by_temp:
        drift_text = (f"From 0 to 70 C the corner moves by {100 * (by_temp[70.0] - by_temp[0.0]) / room:+.2f}% "
                      "of its value at 27 C, and ")
    else:
        drift_text = "The drift from 0 to 70 C is not given, because a run at an end of the range is a miss, and "
    spread_percent = 100 * (max(by_temp.values()) - min(by_temp.values())) / room
    drift_text += (f"the largest and smallest values of the {len(by_temp)} runs that settled lie "
                   f"{spread_percent:.2f}% apart.")

    gd = one_run(delay, "group_delay")
    cin = one_run(results["input_cap"], "input_cap")
    cin_front = one_run(results["input_cap_front"], "input_cap_front")
    ranges = by_corner(results["input_range"], "input_range")
    chopped = one_run(results["chopped_input"], "chopped_input")
    worst = min(CORNERS, key=lambda corner: ranges[corner]["input_range_mv"])

    lines = [
        ".. generated by doc/extras.py (make extras); edit the script, not this file",
        "",
        "Datasheet records",
        "=================",
        "",
        "These figures describe the filter as an anti-alias stage and are kept outside the sign-off. "
        "Every bench drives the macro at mid code (code 4) through the source impedances and loads "
        "of benches/dut.inc, at the tt corner (1.2 V), in direct mode with the front stage present "
        "and off, unless its section says otherwise. "
        f"{view_text} "
        f"The runs were made on commit {commit} by make extras into {out}, one folder per bench, "
        "from the decks named in benches/extras.toml.",
        "",
        "Supply rejection",
        "----------------",
        "",
        "A 1 V AC source on vdd gives the differential output's supply gain, and the supply "
        "rejection is the differential gain from the input at the same frequency over it, so it is "
        f"referred to the input. The {len(samples)} mismatch samples use the fixed seeds "
        f"{seeds[0]} to {seeds[-1]} at tt. The nominal run has no mismatch, so only the asymmetry "
        "of the extracted layout sets it.",
        "",
    ]
    if misses:
        lines += [
            f"In {len(misses)} of the samples the operating point failed over to a transient one "
            "(ngspice's \"Transient op started\"), which can leave the bias core or a latch in a wrong "
            "state. Each such sample is listed as a miss with what it printed, and the statistics "
            f"below are taken over the other {len(good)}.",
            "",
        ]
        lines += table(["Seed", "Printed at 50 Hz (dB)", "Printed at 1 kHz (dB)"], [
            [str(run["seed"]), f"{run['psrr_50hz_db']:.1f}", f"{run['psrr_1khz_db']:.1f}"] for run in misses
        ])
    lines += table(["Frequency", "Nominal (dB)", "Worst sample (dB)", "Median (dB)", "Mean (dB)"], [
        ["50 Hz", f"{typical['psrr_50hz_db']:.1f}", f"{min(at_50):.1f}",
         f"{statistics.median(at_50):.1f}", f"{statistics.fmean(at_50):.1f}"],
        ["1 kHz", f"{typical['psrr_1khz_db']:.1f}", f"{min(at_1k):.1f}",
         f"{statistics.median(at_1k):.1f}", f"{statistics.fmean(at_1k):.1f}"],
    ])
    lines += [
        "Corner drift",
        "------------",
        "",
        "The -3 dB frequency at mid code is taken against the gain at 20 Hz, at tt process and "
        "supply, at each temperature.",
        "",
    ]
    lines += table(["Temperature (C)", "-3 dB frequency (kHz)"], [
        [f"{temp:g}", f"{by_temp[float(temp)]:.4f}" if float(temp) in by_temp else
         f"miss: the operating point failed over to a transient one, "
         f"and the run printed {drift_runs[float(temp)]['f3db_khz']:.4f}"]
        for temp in TEMPERATURES
    ])
    lines += [
        drift_text,
        "",
        "Group delay",
        "-----------",
        "",
        "The group delay is the derivative of the differential output's phase from an AC sweep "
        "of 401 points from 1 Hz to 2001 Hz. Its DC value is read at 11 Hz, and its variation is "
        "the span between its largest and smallest value from 11 Hz to 2001 Hz.",
        "",
    ]
    lines += table(["Quantity", "Value (us)"], [
        ["Group delay at DC", f"{gd['group_delay_dc_us']:.2f}"],
        ["Group delay at 1 kHz", f"{gd['group_delay_1khz_us']:.2f}"],
        ["Group delay at 2 kHz", f"{gd['group_delay_2khz_us']:.2f}"],
        ["Variation, DC to 2 kHz", f"{gd['group_delay_variation_us']:.2f}"],
    ])
    lines += [
        "Input capacitance",
        "-----------------",
        "",
        "The capacitance is the imaginary part of the AC input admittance at 1 kHz over the "
        "angular frequency. The differential figure is the current into inp over the voltage "
        "between inp and inn, as a differential source sees it. The common-mode figure is the "
        "current into both pins over their mean voltage, and is shared by the two pins.",
        "",
    ]
    lines += table(["Quantity", "Direct mode", "Front mode, choppers static"], [
        ["Differential input capacitance", f"{cin['cin_diff_pf']:.3f} pF",
         f"{cin_front['cin_diff_pf']:.3f} pF"],
        ["Common-mode input capacitance, both pins", f"{cin['cin_cm_pf']:.3f} pF",
         f"{cin_front['cin_cm_pf']:.3f} pF"],
        ["Common-mode input capacitance, per pin", f"{cin['cin_cm_per_pin_pf']:.3f} pF",
         f"{cin_front['cin_cm_per_pin_pf']:.3f} pF"],
        ["Differential input resistance", megohms(cin["rin_diff_mohm"]), megohms(cin_front["rin_diff_mohm"])],
    ])
    lines += [
        "The front-mode column is the same bench with front_en high and chop held low, so it "
        "holds no switching. The input impedance while chopping is given below.",
        "",
        "Input range in front mode",
        "-------------------------",
        "",
        "The front stage is DC-coupled at a gain of 8, so a differential DC input (an electrode "
        "offset, say) uses up the macro's range. The input range is the differential DC input at "
        "which the incremental gain of the whole macro, the slope of its DC transfer from inp and "
        "inn to outp and outn, falls by 1% from its value at zero input. A current source between "
        "inp and inn drives the pins apart through the 1 kOhm source resistors, so the common mode "
        "stays at 0.38 V, and one DC sweep covers -40 to +40 mV in steps of 0.4 mV. The choppers are "
        "held static, first with chop low (phase 0) and then with chop high (phase 1), and the input "
        "range is the smallest of the four ends. It is taken at every corner of the specification.",
        "",
    ]
    lines += table(["Corner", "Small-signal gain", "Ends, phase 0 (mV)", "Ends, phase 1 (mV)",
                    "Input range (mV)"], [
        [corner, f"{ranges[corner]['gain_small_signal']:.3f}",
         f"{ranges[corner]['range_negative_mv']:.2f} / +{ranges[corner]['range_positive_mv']:.2f}",
         f"{ranges[corner]['range_negative_phase1_mv']:.2f} / "
         f"+{ranges[corner]['range_positive_phase1_mv']:.2f}",
         f"{ranges[corner]['input_range_mv']:.2f}"]
        for corner in CORNERS
    ])
    lines += [
        f"The smallest input range is {ranges[worst]['input_range_mv']:.2f} mV, at {worst}.",
        "",
        "Input impedance while chopping",
        "------------------------------",
        "",
        "This bench simulates the front stage with its bias block alone, both from their schematics, "
        "in the setting of the front stage's block bench: 1 kOhm in series with each input, vcm "
        "through 10 kOhm and 100 pF, and 2 pF on each output for biquad1's input gates. The chop "
        "pin gets an ideal 16.384 kHz clock of exactly 50% duty. "
        f"A differential sine of {chopped['vin_peak_mv']:.2f} mV peak at 1024 Hz, around 0.38 V, "
        "is applied, so that a sine period holds exactly 16 chop periods. "
        "The first sine period is discarded, and over the next two the fundamental of the "
        "current into inp is divided by that of the voltage between inp and inn. The real part of "
        "this admittance gives the input resistance and its imaginary part the capacitance. The "
        "estimate beside them is 1/(4 C f_chop), with C the differential input capacitance from an "
        "AC run of the same circuit with the choppers static.",
        "",
    ]
    lines += table(["Quantity", "Value"], [
        ["Differential input resistance while chopping", f"{chopped['rin_chopped_mohm']:.1f} MOhm"],
        ["Differential input capacitance while chopping", f"{chopped['cin_chopped_pf']:.3f} pF"],
        ["Differential input capacitance, choppers static", f"{chopped['cin_static_pf']:.3f} pF"],
        ["Estimate 1/(4 C f_chop)", f"{chopped['rin_estimate_mohm']:.1f} MOhm"],
        ["Input bias current, mean of the two pins", f"{chopped['input_bias_pa']:.1f} pA"],
        ["Input offset current, inp less inn", f"{chopped['input_offset_current_pa']:.2f} pA"],
    ])
    lines += [
        "The bias and offset currents are the mean currents into the pins over the same window, "
        "and a negative current flows out of the pin.",
        "",
    ]
    lines += ["Run times", "---------", "",
              "Each bench's wall time is for one signoff sim call with the cores given to make extras, "
              "and includes signoff's extraction of both biquads for the benches that simulate them. "
              f"The whole of make extras took {minutes(total_seconds)}.", ""]
    lines += table(["Bench", "Runs", "Folder", "Wall time"], [
        [name, str(len(result["runs"])), result["folder"], minutes(result["seconds"])]
        for name, result in results.items()
    ])
    RECORD.write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/extras", help="folder for the runs, below the project")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the supply rejection")
    parser.add_argument("--cores", type=int, default=2)
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("at least two samples are needed")

    plan = {
        "psrr_nominal": ("psrr", ()),
        "psrr": ("psrr", ("--samples", str(options.samples))),
        "corner_drift": ("corner_drift", ("--at", "temp=" + ",".join(map(str, TEMPERATURES)))),
        "group_delay": ("group_delay", ()),
        "input_cap": ("input_cap", ()),
        "input_cap_front": ("input_cap", ("--at", "front_mode=1")),
        "input_range": ("input_range", ()),
        "chopped_input": ("chopped_input", ()),
    }
    corners = {"input_range": CORNERS}
    results = {}
    start = time.monotonic()
    try:
        for name, (bench, extra) in plan.items():
            folder = f"{options.out}/{name}"
            seconds, view = simulate(bench, folder, options.cores, *extra,
                                     corners=corners.get(name, ("tt",)))
            runs = read_runs(folder, bench)
            print(f"{name}: {len(runs)} runs in {seconds:.0f} s", flush=True)
            results[name] = {"folder": folder, "seconds": seconds, "view": view, "runs": runs}
        if len(results["psrr"]["runs"]) != options.samples:
            raise ExtrasError(f"psrr ran {len(results['psrr']['runs'])} samples, not {options.samples}")
        if len(results["psrr_nominal"]["runs"]) != 1:
            raise ExtrasError("the nominal psrr run is not one run")
        write_record(options.out, git_commit(), results, time.monotonic() - start)
    except (ExtrasError, OSError) as error:
        print(f"extras: {error}", file=sys.stderr)
        return 1
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
