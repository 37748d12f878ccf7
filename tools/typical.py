#!/usr/bin/env python3
"""Runs benches of the whole filter once at the typical corner, side by side, and
prints each bench's table as it ends."""
import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/natsym.toml"


def width(bench, cores):
    """Cores that a bench keeps busy. The mismatch bench runs its samples on the -j
    it is given and noise runs three temperatures, while the model bench and the
    flow start four and two workers of their own whatever signoff is told."""
    wide = {"mismatch": max(1, cores // 2), "front_offset": 4, "noise": 3, "model": 4, "flow": 2}
    return min(cores, wide.get(bench, 1))


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(seconds % 60):02d} s"


def report(bench, out, code, start):
    table = Path(f"{out}.{bench}/spec/table.md")
    log = Path(f"{out}.{bench}.log")
    status = "met" if code == 0 else "missed or failed"
    print(f"\n{bench}: {status} after {minutes(time.time() - start)}, log in {log}")

    # a run that stopped before signoff emptied its folder leaves the last table
    if table.exists() and table.stat().st_mtime >= start:
        print(table.read_text().rstrip())
    else:
        print("".join(log.read_text().splitlines(keepends=True)[-20:]).rstrip())
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default="build/signoff/natsym.sim", help="each bench runs in OUT.BENCH")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    cores = max(1, args.cores)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)

    pending = list(args.benches)
    running = {}
    missed = []
    free = cores
    started = time.time()
    print(f"{len(pending)} benches at tt on {cores} cores", flush=True)
    try:
        while pending or running:
            # the first bench in the list that fits starts, so the busy cores never
            # exceed the count; the wide benches lead the list and start early
            while fitting := [bench for bench in pending if width(bench, cores) <= free]:
                bench = fitting[0]
                pending.remove(bench)
                cores_taken = width(bench, cores)
                command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", str(cores_taken),
                           "--out", f"{args.out}.{bench}"]
                with open(f"{args.out}.{bench}.log", "w") as log:
                    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
                running[process.pid] = (bench, cores_taken, time.time(), process)
                free -= cores_taken
            pid, status = os.wait()
            if pid not in running:
                continue
            bench, cores_taken, start, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            free += cores_taken
            if process.returncode != 0:
                missed.append(bench)
            report(bench, args.out, process.returncode, start)
    except KeyboardInterrupt:
        for pid in running:
            os.killpg(pid, signal.SIGTERM)
        raise

    print(f"\nevery bench ended after {minutes(time.time() - started)} on {cores} cores")
    if missed:
        print("benches with a missed or failed row at typical: " + " ".join(sorted(missed, key=args.benches.index)))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
