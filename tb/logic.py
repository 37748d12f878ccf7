#!/usr/bin/env python3
"""Compiles and runs the sequencer's self-checking bench and its reset test
in Icarus, and prints their figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "natsym_wake.sv"
BENCH = ROOT / "tb" / "natsym_wake_tb.sv"
RESET_TEST = ROOT / "tb" / "natsym_wake_reset_tb.sv"

FIGURE = re.compile(r"(\w+) = (\S*)$")
NUMBER = re.compile(r"\d+$")
TIME = r"at \d+\.\d{3} ns"
BENCH_LINES = {
    "sequence": re.compile(rf"sequence \w+ {TIME}$"),
    "fail": re.compile(rf"FAIL \w+ {TIME}$"),
}
RESET_LINES = {
    "unknown": re.compile(rf"unknown (bias_en|short|ready|chop) = [xz] {TIME}$"),
}


class LogError(Exception):
    pass


def read_log(text, top, lines, names):
    """Reads one top's log. Every line must be one of the known kinds, each
    figure in names must appear exactly once as a whole number, and the
    finishing marker must be the last line."""
    marker = f"finished {top}"
    found = {kind: [] for kind in lines}
    values = {}
    rows = text.splitlines()
    if not rows or rows[-1] != marker:
        raise LogError(f"{top}: the log does not end with '{marker}'")

    for row in rows[:-1]:
        kind = next((kind for kind, pattern in lines.items() if pattern.match(row)), None)
        if kind:
            found[kind].append(row)
            continue
        match = FIGURE.match(row)
        if not match or match.group(1) not in names:
            raise LogError(f"{top}: line not understood: {row!r}")
        name, value = match.groups()
        if not NUMBER.match(value):
            raise LogError(f"{top}: {name} is not a whole number: {row!r}")
        if name in values:
            raise LogError(f"{top}: {name} printed twice")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise LogError(f"{top}: no {', '.join(missing)} in the log")
    return values, found


def read_bench_log(text):
    values, found = read_log(text, "natsym_wake_tb", BENCH_LINES, ("failures", "checks"))
    if values["checks"] == 0:
        raise LogError("natsym_wake_tb: no check was made")
    if values["failures"] != len(found["fail"]):
        raise LogError(f"natsym_wake_tb: failures = {values['failures']} but "
                       f"{len(found['fail'])} failed checks are listed")
    if values["failures"] > values["checks"]:
        raise LogError("natsym_wake_tb: more failures than checks")
    return {"failures": values["failures"], "checks": values["checks"],
            "failed": found["fail"]}


def read_reset_log(text):
    values, found = read_log(text, "natsym_wake_reset_tb", RESET_LINES,
                             ("unknown_outputs", "samples"))
    if values["samples"] == 0:
        raise LogError("natsym_wake_reset_tb: no output was sampled")
    listed = len(found["unknown"])
    if listed > values["unknown_outputs"] or (listed == 0) != (values["unknown_outputs"] == 0):
        raise LogError(f"natsym_wake_reset_tb: unknown_outputs = {values['unknown_outputs']} "
                       f"but {listed} unknowns are listed")
    return {"unknown_outputs": values["unknown_outputs"], "samples": values["samples"],
            "unknown": found["unknown"]}


def simulate(top, bench, rtl, folder):
    """Compiles bench and rtl with top as the root and returns vvp's output.
    Any message from the compiler, or a non-zero exit of either tool, fails."""
    for source in (bench, rtl):
        if not Path(source).is_file():
            raise LogError(f"{top}: no source file {source}")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                               str(bench), str(rtl)],
                              capture_output=True, text=True, check=False)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise LogError(f"{top}: iverilog failed or warned:\n{compiled.stdout}{compiled.stderr}")

    # stderr is merged so that a runtime warning is an unknown line
    ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, check=False)
    (folder / f"{top}.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise LogError(f"{top}: vvp exited with {ran.returncode}:\n{ran.stdout}")
    return ran.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"),
                        help="folder for the compiled images and logs")
    options = parser.parse_args(arguments)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = read_bench_log(simulate("natsym_wake_tb", BENCH, options.rtl, folder))
        reset = read_reset_log(simulate("natsym_wake_reset_tb", RESET_TEST, options.rtl, folder))
    except (LogError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in bench["failed"] + reset["unknown"]:
        print(line, file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_samples = {reset['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
