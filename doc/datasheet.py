#!/usr/bin/env python3
"""Writes the generated sections of doc/datasheet.rst from a sign-off run of
signoff/natsym.toml, the runs of both biquads beside it, and the model sweeps.

Usage: datasheet.py RUN SWEEPS LABEL
"""
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from readme_results import at_corner, number, values

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import mim_area  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ["tt", "slow", "fast"]

# the view that each bench simulates
MIXED = "transistors, both biquads extracted"
VIEWS = {
    "front_block": "front stage and bias, schematic",
    "bias_sample": "bias block alone, schematic",
    "capsym": "biquad1 extracted",
    "model": "model against transistors, both biquads extracted",
    "logic": "RTL in Icarus, no corner",
    "flow": "routed sequencer, worst of its own slow and fast corners",
}


def specs(config):
    """Every [[spec]] row of a configuration and of the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += specs(name)
    return rows + data.get("spec", [])


def statuses(run):
    """Status of each row by its description, from the run's table."""
    found = {}
    for line in (run / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{run}/spec/table.md: row not understood: {line!r}")
        found[cells[0]] = cells[7]
    return found


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def figure_cell(entries, corner):
    picked = at_corner(entries, corner)
    if len(picked) == 1:
        return number(picked[0])
    if picked:
        return f"{number(min(picked))} to {number(max(picked))}"
    return ""


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def front_row(spec):
    return spec["name"].startswith("front_")


def rows_table(config, run, keep=lambda spec: True):
    by_row = {}
    for entry in values(run):
        by_row.setdefault(entry["row"], []).append(entry)
    status = statuses(run)
    rows = []
    for spec in filter(keep, specs(config)):
        bench = spec["figure"].split(".")[0]
        entries = by_row.get(spec["name"], [])
        cells = [figure_cell(entries, corner) for corner in CORNERS]
        block = Path(config).stem
        if block in ("biquad1", "biquad2"):
            view = f"{block} layout" if bench in ("rules", "centroid") else f"{block} extracted"
        else:
            view = VIEWS.get(bench, MIXED)
        condition = spec["about"]
        if "samples" in spec:
            condition += f" ({spec['samples']} fixed-seed samples)"
        rows.append([f"{condition}", limit(spec), *cells, spec.get("unit", ""), view,
                     status.get(spec["about"], "not in the run's table")])
    return list_table(["Row", "Limit", "tt", "slow", "fast", "Unit", "View", "Status"], rows,
                      [30, 10, 8, 8, 8, 6, 15, 15])


def run_log(run, bench, corner):
    """Figures that a run printed, its post script's included."""
    folder = run / "spec" / bench / corner
    found = {}
    for path in [folder / "run.log"] + [folder / "post.log"] * (folder / "post.log").exists():
        for line in path.read_text().splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def trim_codes(run, corner):
    """-3 dB frequency in kHz at codes 0 to 7, from the trim bench's log."""
    log = run_log(run, "trim", corner)
    missing = [code for code in range(8) if f"f3db_khz_code{code}" not in log]
    if missing:
        raise SystemExit(f"trim at {corner}: no f3db_khz_code{missing[0]}")
    return [log[f"f3db_khz_code{code}"] for code in range(8)]


def trim_table(run):
    logs = {corner: run_log(run, "trim", corner) for corner in CORNERS}
    codes = {corner: trim_codes(run, corner) for corner in CORNERS}
    rows = [[str(code)] + [f"{codes[corner][code]:.3f}" for corner in CORNERS] for code in range(8)]
    rows.append(["best code"] + [f"{logs[corner]['best_code']:.0f}" for corner in CORNERS])
    rows.append(["range left beyond it (%)"] + [f"{logs[corner]['trim_range_left_pct']:.1f}"
                                                for corner in CORNERS])
    return list_table(["Trim code", "tt (kHz)", "slow (kHz)", "fast (kHz)"], rows)


def wakeup_table(run):
    names = [("bias_good_after_enable_us", "bias_good after enable (us)"),
             ("shorts_open_after_enable_us", "shorts open after enable (us)"),
             ("wake_us", "output within 1% after enable (us)"),
             ("ready_after_enable_us", "ready after enable (us)")]
    logs = {corner: run_log(run, "wakeup", corner) for corner in CORNERS}
    rows = []
    for name, label in names:
        for corner in CORNERS:
            if name not in logs[corner]:
                raise SystemExit(f"wakeup at {corner}: no {name}")
        rows.append([label] + [f"{logs[corner][name]:.1f}" for corner in CORNERS])
    return list_table(["Wake-up, 80 mV DC input", "tt", "slow", "fast"], rows)


def front_noise_table(run):
    """The front-mode noise estimate beside the unchopped figure and the removed
    flicker, at each corner and temperature that the sign-off ran."""
    rows = []
    for corner in CORNERS:
        folders = sorted((run / "spec" / "noise").glob(f"{corner}_front_mode_1*"))
        if not folders:
            raise SystemExit(f"noise at {corner}: no front-mode run")
        for folder in folders:
            log = run_log(run, "noise", folder.name)
            for name in ("noise_uvrms", "front_noise_uvrms", "front_flicker_removed_uvrms"):
                if name not in log:
                    raise SystemExit(f"noise in {folder.name}: no {name}")
            temperature = folder.name.split("_temp_")[1] + " C" if "_temp_" in folder.name else "corner temperature"
            where = f"{corner}, {temperature}"
            rows.append([where, f"{log['front_noise_uvrms']:.2f}", f"{log['noise_uvrms']:.2f}",
                         f"{log['front_flicker_removed_uvrms']:.2f}"])
    return list_table(["Front mode, input-referred, 1 Hz to 5 kHz", "Estimate (uVrms)",
                       "Unchopped (uVrms)", "Flicker removed (uVrms)"], rows)


def commit_of(folder):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SystemExit(f"{folder} is not in a git checkout")
    return commit


def results_section(run, label):
    blocks = {name: run.parent / name for name in ("biquad1", "biquad2")}
    for name, block in blocks.items():
        if not (block / "spec" / "values.csv").exists():
            raise SystemExit(f"no {block}: run signoff/{name}.toml beside signoff/natsym.toml")
    lines = [f"From ``{label}`` on commit {commit_of(run)}. The View column gives what was "
             "simulated. \"Transistors, both biquads extracted\" is the whole filter with both "
             "biquads as extracted from their layouts (capacitance only) beside the schematics of "
             "the bias block and the front stage; the sign-off's Status column calls that view "
             "\"on the schematic\", because part of it is a schematic. Rows with fewer "
             "corners are taken where the specification takes them. Every row of this table is "
             "taken in direct mode, with the front stage present and off, except the two rows of "
             "the bias block alone, whose mismatch samples run at tt and at fast.", ""]
    lines += rows_table("signoff/natsym.toml", run, lambda spec: not front_row(spec))
    lines += ["", "Front mode (front_en high), from the same run. The noise row is an estimate "
              "from .noise with the choppers static, in which every white term is kept and the "
              "flicker terms of the devices between the choppers are removed, because chopping "
              "moves them to 16.384 kHz. The unchopped figure is given below the table.", ""]
    lines += rows_table("signoff/natsym.toml", run, front_row)
    lines += [""] + front_noise_table(run)
    for name, block in blocks.items():
        lines += ["", f"{name.capitalize()} alone (``signoff/{name}.toml``), from the same CI run:", ""]
        lines += rows_table(f"signoff/{name}.toml", block)
    lines += ["", "Trim, from the ``trim`` bench of the same run:", ""]
    lines += trim_table(run)
    lines += ["", "Wake-up timing, from the ``wakeup`` bench of the same run:", ""]
    lines += wakeup_table(run)
    return lines


def model_section(run, label):
    data = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "model_parameters.json"
        data[corner] = json.loads(path.read_text())
        if data[corner].get("corner") != corner:
            raise SystemExit(f"{path} holds the parameters of {data[corner].get('corner')}")

    def cell(corner, variant, name, scale, digits=4):
        return f"{data[corner]['cells'][f'gm_{variant}'][name]['value'] * scale:.{digits}g}"

    rows = [["-3 dB frequency, transistors (kHz)"]
            + [f"{data[c]['f3db']['transistor']['value'] / 1e3:.4g}" for c in CORNERS],
            ["-3 dB frequency, model (kHz)"]
            + [f"{data[c]['f3db']['model']['value'] / 1e3:.4g}" for c in CORNERS]]
    for variant in ("1u26", "2u33", "0u96"):
        rows += [[f"gm_{variant}: Gm (uS)"] + [cell(c, variant, "gm", 1e6) for c in CORNERS],
                 [f"gm_{variant}: output conductance (nS)"] + [cell(c, variant, "gout", 1e9, 3) for c in CORNERS],
                 [f"gm_{variant}: V_lin (mV)"] + [cell(c, variant, "vlin", 1e3, 3) for c in CORNERS],
                 [f"gm_{variant}: input capacitance (pF)"] + [cell(c, variant, "cin", 1e12, 3) for c in CORNERS],
                 [f"gm_{variant}: offset sigma (mV)"] + [cell(c, variant, "voffset_sigma", 1e3, 3) for c in CORNERS],
                 [f"gm_{variant}: white noise (nV/rtHz)"]
                 + [f"{data[c]['cells'][f'gm_{variant}']['white']['value'] ** 0.5 * 1e9:.3g}" for c in CORNERS],
                 [f"gm_{variant}: flicker noise at 1 Hz (nV/rtHz)"]
                 + [f"{data[c]['cells'][f'gm_{variant}']['flicker']['value'] ** 0.5 * 1e9:.3g}" for c in CORNERS]]
    front = {c: data[c]["front"] for c in CORNERS}
    mode = {c: data[c]["front_mode"] for c in CORNERS}
    rows += [["front mode: gain, transistors"] + [f"{mode[c]['gain']['transistor']:.4g}" for c in CORNERS],
             ["front mode: gain, model"] + [f"{mode[c]['gain']['model']:.4g}" for c in CORNERS],
             ["front mode: -3 dB frequency, transistors (kHz)"]
             + [f"{mode[c]['f3db']['transistor'] / 1e3:.4g}" for c in CORNERS],
             ["front mode: -3 dB frequency, model (kHz)"] + [f"{mode[c]['f3db']['model'] / 1e3:.4g}" for c in CORNERS],
             ["front stage: gain, choppers static"] + [f"{front[c]['gain']['value']:.4g}" for c in CORNERS],
             ["front stage: output pole into 2 pF (kHz)"] + [f"{front[c]['pole']['value'] / 1e3:.4g}" for c in CORNERS],
             ["front stage: white noise (nV/rtHz)"]
             + [f"{front[c]['white']['value'] ** 0.5 * 1e9:.3g}" for c in CORNERS]]
    for node in ("x1p", "x2p", "x3p", "x4p"):
        rows.append([f"node {node[:2]}, one half (pF), {data['tt']['nodes'][node]['source']}"]
                     + [f"{(data[c]['nodes'][node]['mim']['value'] + data[c]['nodes'][node]['wire']['value']) * 1e12:.4g}"
                        for c in CORNERS])
    lines = [f"From the ``model`` bench of ``{label}`` on commit {commit_of(run)}. Each cell's figures "
             "come from that cell alone at mid code on its schematic, biased by the bias block, and "
             "its offset sigma from 30 fixed-seed mismatch samples of the cell. Noise is input-referred. "
             "The front stage is a continuous-time gain stage with one pole, fitted from the front stage "
             "with its bias line alone with the choppers static; chopping is not modelled, and its offset "
             "is left at zero because chopping reduces it to the residue that the offset bench measures.", ""]
    return lines + list_table(["Model parameter", "tt", "slow", "fast"], rows, [40, 12, 12, 12])


def mim_section(run, label):
    # the GDS files that the run's checkout drew
    checkout = run.parents[2]
    cells = [mim_area.mim_area_um2(checkout / "build" / "layout" / f"{name}.gds") for name in ("biquad1", "biquad2")]
    total = sum(area for _, area in cells)
    rows = [[name, f"{area:,.0f}", f"{100 * area / mim_area.MIM_GR_UM2:.0f}%"] for name, area in cells]
    rows.append(["natsym (both biquads)", f"{total:,.0f}", f"{100 * total / mim_area.MIM_GR_UM2:.0f}%"])
    lines = [f"MIM area of the GDS that ``{label}`` drew on commit {commit_of(run)}, measured by "
             "``layout/mim_area.py``, against the PDK's recommended total per chip (MIM.gR, "
             f"{mim_area.MIM_GR_UM2:,.0f} um2).", ""]
    return lines + list_table(["Cell", "MIM (um2)", "of MIM.gR"], rows)


def sweeps_section(sweeps):
    record = (ROOT / "doc" / "sweeps.rst").read_text()
    match = re.search(r"made on commit (\w+)", record)
    if not match:
        raise SystemExit("doc/sweeps.rst names no commit")
    rows = []
    for corner in CORNERS:
        thd = {float(row["amplitude_mvpp"]): float(row["thd_pct"])
               for row in csv.DictReader(open(sweeps / f"thd_{corner}.csv"))}
        offsets = [float(row["input_referred_offset_mv"])
                   for row in csv.DictReader(open(sweeps / f"offset_{corner}.csv"))]
        if 160.0 not in thd or 320.0 not in thd or not offsets:
            raise SystemExit(f"{sweeps}: the records of {corner} are incomplete")
        mean = sum(offsets) / len(offsets)
        sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
        rows.append([corner, f"{thd[160.0]:.3g}", f"{thd[320.0]:.3g}",
                     f"{mean - 3 * sigma:.2f} to {mean + 3 * sigma:.2f}", str(len(offsets))])
    lines = [f"From ``make sweeps`` on commit {match.group(1)}, on the model with the parameters of "
             "its own model bench runs at each corner. The full record, with the transistor "
             "filter's THD beside the model's at typical, is in *Sweeps on the model*.", ""]
    return lines + list_table(["Corner", "THD at 160 mVpp (%)", "THD at 320 mVpp (%)",
                               "offset, mean +- 3 sigma (mV)", "draws"], rows)


def replace(text, name, lines):
    begin = f".. begin {name}: generated by doc/datasheet.py, do not edit"
    end = f".. end {name}"
    if begin not in text or end not in text:
        raise SystemExit(f"doc/datasheet.rst has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, sweeps, label = Path(argv[1]), Path(argv[2]), argv[3]
    text = DATASHEET.read_text()
    text = replace(text, "results", results_section(run, label))
    text = replace(text, "model", model_section(run, label))
    text = replace(text, "sweeps", sweeps_section(sweeps))
    text = replace(text, "mim", mim_section(run, label))
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
