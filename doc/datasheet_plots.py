#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run and the model sweeps.

Usage: datasheet_plots.py RUN SWEEPS OUTDIR

RUN is a run folder of signoff/natsym.toml (build/signoff/natsym), SWEEPS the
folder that make sweeps fills (build/sweeps). Every input must be there.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from datasheet import trim_codes  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.0, 3.6)


def columns(path, count):
    """Rows of a whitespace-separated numeric file, each exactly count wide."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise SystemExit(f"{path}:{number}: expected {count} columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return list(zip(*rows))


def table(path, names):
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(missing)}")
        rows = [[float(row[name]) for name in names] for row in reader]
    if not rows:
        raise SystemExit(f"{path}: no data")
    return list(zip(*rows))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def response(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, transistor, model = table(run / "spec" / "model" / corner / "model_response.csv",
                                             ["frequency_hz", "transistor_db", "model_db"])
        axes.semilogx(frequency, transistor, color=COLOURS[corner], label=f"{corner}, transistors")
        axes.semilogx(frequency, model, color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-80, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "response.png")


def trim(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot(range(8), trim_codes(run, corner), marker="o",
                  color=COLOURS[corner], label=corner)
    axes.axhspan(4.7, 5.3, color="grey", alpha=0.15, label="4.7 to 5.3 kHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "trim.png")


def front_folder(run, bench, corner):
    """The run folder of a bench at a corner in front mode at the corner's own
    temperature, where the sign-off names it after the row's front_mode."""
    found = [path for path in (run / "spec" / bench).glob(f"{corner}_front_mode_1*") if "temp" not in path.name]
    if len(found) != 1:
        raise SystemExit(f"{run}/spec/{bench}: expected one front-mode folder at {corner}, found {len(found)}")
    return found[0]


NOISE_SWEEPS = ("1k", "3k", "4k", "5k")


def noise_density(folder):
    """The input-referred density of one noise run from its four sweeps, which
    meet end to end at 1, 3 and 4 kHz; each shared point is taken once."""
    frequency, density = [], []
    for end in NOISE_SWEEPS:
        hertz, values = columns(folder / f"noise_density_{end}.txt", 2)
        skip = 1 if frequency else 0
        frequency += list(hertz[skip:])
        density += list(values[skip:])
    return frequency, density


def noise(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = noise_density(run / "spec" / "noise" / corner)
        axes.loglog(frequency, [1e9 * value for value in density], color=COLOURS[corner], label=f"{corner}, direct")
        frequency, density = noise_density(front_folder(run, "noise", corner))
        axes.loglog(frequency, [1e9 * value for value in density], color=COLOURS[corner], linestyle="--",
                    label=f"{corner}, front, choppers static")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "noise.png")


def modes(run, out):
    """The macro's gain at mid code in both modes, transistors against the model,
    from the model bench's responses."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, direct, front, model_front = table(
            run / "spec" / "model" / corner / "model_response.csv",
            ["frequency_hz", "transistor_db", "transistor_front_db", "model_front_db"])
        axes.semilogx(frequency, direct, color=COLOURS[corner], label=f"{corner}, direct")
        axes.semilogx(frequency, front, color=COLOURS[corner], linestyle="--", label=f"{corner}, front")
        axes.semilogx(frequency, model_front, color=COLOURS[corner], linestyle=":", label=f"{corner}, front, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-60, 25)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, out / "modes.png")


def wakeup(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        data = columns(run / "spec" / "wakeup" / corner / "wakeup_wave.txt", 8)
        time_us = [1e6 * value for value in data[0]]
        top.plot(time_us, data[1], color=COLOURS[corner], label=corner)
        if corner == "slow":
            bottom.plot(time_us, data[5], color="black", label="ready (slow)")
            bottom.plot(time_us, data[3], color="tab:red", label="short (slow)")
            bottom.plot(time_us, data[7], color="tab:purple", linestyle=":", label="bias_good (slow)")
    top.set_ylabel("output (mV, differential)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us), enable rises at 50 us")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, loc="center right")
    save(figure, out / "wakeup.png")


def thd(sweeps, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        amplitude, _, percent = table(sweeps / f"thd_{corner}.csv", ["amplitude_mvpp", "thd_db", "thd_pct"])
        axes.semilogy(amplitude, percent, marker=".", color=COLOURS[corner], label=f"{corner}, model")
    for corner in CORNERS:
        amplitude, _, percent = table(sweeps / f"thd_transistor_{corner}.csv", ["amplitude_mvpp", "thd_db", "thd_pct"])
        axes.semilogy(amplitude, percent, linestyle="none", marker="o", markerfacecolor="none",
                      color=COLOURS[corner], label=f"{corner}, transistors")
    axes.axvline(160, color="grey", linestyle=":", label="full scale")
    axes.set_xlabel("input amplitude at 1 kHz (mVpp, differential)")
    axes.set_ylabel("THD (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "thd.png")


def offset(sweeps, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = sweeps / f"offset_{corner}.csv"
        _, _, referred = table(path, ["draw", "output_offset_mv", "input_referred_offset_mv"])
        axes.hist(referred, bins=30, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, model, {len(referred)} draws")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("draws")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "offset.png")


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, sweeps, out = (Path(argument) for argument in argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    response(run, out)
    trim(run, out)
    noise(run, out)
    modes(run, out)
    wakeup(run, out)
    thd(sweeps, out)
    offset(sweeps, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
