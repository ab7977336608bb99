#!/usr/bin/env python3
"""Print the time of each bench of a signoff run and their sum in core-minutes.

Every simulation of a run has a folder of its own holding the deck (run.sp),
written when the run starts, and its log (run.log), written until it ends, so
the run took the time between the two. A bench that runs a command of its own
leaves the command line (command.log.cmd) and its log (command.log) instead.
Each simulation uses one thread, so the sum over runs is the run's cost in
core-minutes.
"""
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.exists() and (folder / "command.log.cmd").exists():
        deck, log = folder / "command.log.cmd", folder / "command.log"
    for path in (deck, log):
        if not path.is_file():
            raise ValueError(f"{folder}: no {path.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: the log is older than the deck")
    return seconds


def bench_times(spec):
    """Return {bench: [seconds of each run]} for every bench folder under spec."""
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no runs")
        times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise ValueError(f"{spec}: no benches")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/lamwell/spec")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec)
    except ValueError as error:
        sys.exit(f"bench_times: {error}")
    total = 0.0
    print(f"{'bench':<16}{'runs':>6}{'minutes':>10}{'longest':>10}")
    for bench, seconds in times.items():
        total += sum(seconds)
        print(f"{bench:<16}{len(seconds):>6}{sum(seconds) / 60:>10.1f}{max(seconds) / 60:>10.1f}")
    print(f"core_minutes = {total / 60:.1f}")


if __name__ == "__main__":
    main()
