#!/usr/bin/env python3
"""Sense margin of column 15 over mismatch samples, split at sae less the data amplifier's offset.

'run CORNER' runs the margin_timing bench once without mismatch, passes its sae timing and row
loads to the margin bench, runs that over fixed-seed samples and writes a summary. 'record' turns
the summaries into the record under doc/.
"""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "sweeps/lamwell_margin.toml"
BUILD = Path("build/margin")
ROWS_LEFT_OUT = 15
GROUND_LOADS = ("g_bl14", "g_blb14", "g_bl15", "g_blb15", "g_rbl", "g_rblb")
COUPLINGS = ("k_bl15_rbl", "k_blb14_blb15", "k_bl15_blb15")
TIMING_FIGURES = tuple(f"row_{name}_ff" for name in GROUND_LOADS + COUPLINGS) + (
    "code0_ns", "step_ns", "pass_start_ns", "sae_start_ns", "sae_at_ns", "sae_ramp_ns",
    "wl_to_sae_ns", "well_error_mv", "split_one_mv", "split_zero_mv", "read_errors",
)
SAMPLE_FIGURES = ("offset_mv", "split_one_mv", "split_zero_mv", "margin_one_mv", "margin_zero_mv", "read_errors")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# a margin the bench printed and the one rebuilt from its split and offset may differ by rounding
AGREEMENT_MV = 0.01


def figures(text, names):
    """Return {name: value} for the names, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{name} has no number: {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def margin_parameters(timing):
    """Return the margin bench's parameters, in SI units, from the margin_timing figures."""
    parameters = {
        "sae_at": timing["sae_at_ns"] * 1e-9,
        "sae_ramp": timing["sae_ramp_ns"] * 1e-9,
    }
    for name in GROUND_LOADS + COUPLINGS:
        load = timing[f"row_{name}_ff"]
        if load < 0 or (load == 0 and name in GROUND_LOADS):
            raise ValueError(f"row load {name} is not positive: {load}")
        parameters[name] = ROWS_LEFT_OUT * load * 1e-15
    if timing["read_errors"] != 0:
        raise ValueError("the nominal read at the calibrated sae misread")
    return parameters


def sample_margins(sample):
    """Return the margins of a read of 1 and of 0, with the offset counted against each read."""
    one = sample["split_one_mv"] - sample["offset_mv"]
    zero = sample["split_zero_mv"] + sample["offset_mv"]
    for name, value in (("margin_one_mv", one), ("margin_zero_mv", zero)):
        if abs(sample[name] - value) > AGREEMENT_MV:
            raise ValueError(f"{name} = {sample[name]} disagrees with split and offset ({value:.3f})")
    return one, zero


def summarize(samples):
    """Reduce {label: figures} to the smallest margin and split and the largest offset."""
    if not samples:
        raise ValueError("no samples")
    worst = None
    for label, sample in sorted(samples.items()):
        one, zero = sample_margins(sample)
        for data, margin, split in ((1, one, sample["split_one_mv"]), (0, zero, sample["split_zero_mv"])):
            if worst is None or margin < worst["margin_mv"]:
                worst = {"margin_mv": margin, "sample": label, "data": data, "split_mv": split,
                         "offset_mv": sample["offset_mv"]}
    splits = [min(sample["split_one_mv"], sample["split_zero_mv"]) for sample in samples.values()]
    offsets = [abs(sample["offset_mv"]) for sample in samples.values()]
    return {
        "samples": len(samples),
        "margin_min_mv": worst["margin_mv"],
        "worst": worst,
        "split_min_mv": min(splits),
        "offset_max_mv": max(offsets),
        "read_errors": int(sum(sample["read_errors"] for sample in samples.values())),
    }


def sample_logs(folder, count):
    """Return {sample label: run.log text} for the sample folders of one margin run."""
    logs = {}
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        label = log.parent.name.rsplit("_sample_", 1)[1]
        logs[label] = log.read_text()
    if len(logs) != count:
        raise ValueError(f"{folder}: {len(logs)} sample logs, expected {count}")
    return logs


def simulate(command):
    # a sample that misses the row still counts, so the logs are judged below, not the exit code
    print("+", " ".join(command), flush=True)
    subprocess.run(command, check=False)


def run(corner, samples, jobs):
    folder = BUILD / corner
    simulate(["signoff", "sim", CONFIG, "margin_timing", "--corner", corner, "--out", str(folder / "timing")])
    timing_log = folder / "timing" / "spec" / "margin_timing" / corner / "run.log"
    timing = figures(timing_log.read_text(), TIMING_FIGURES)
    parameters = margin_parameters(timing)
    command = ["signoff", "sim", CONFIG, "margin", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(folder / "samples")]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value:.6g}"]
    simulate(command)
    logs = sample_logs(folder / "samples" / "spec" / "margin", samples)
    results = {}
    for label, text in logs.items():
        try:
            results[label] = figures(text, SAMPLE_FIGURES)
        except ValueError as error:
            raise ValueError(f"{corner} sample {label}: {error}") from None
    summary = summarize(results)
    summary.update(corner=corner, timing=timing, command=" ".join(command))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{corner}: smallest margin {summary['margin_min_mv']:.1f} mV, smallest split "
          f"{summary['split_min_mv']:.1f} mV, largest offset {summary['offset_max_mv']:.1f} mV")


RECORD_HEAD = """\
.. generated by scripts/sense_margin.py (make sense-margin); do not edit

Sense margin over mismatch
==========================

Column 15 of the drawn row is read with its precharge, sense amplifier and output as transistors,
the drawn row from its extraction, and the other 15 rows as capacitors equal to the load that a
dormant copy of the drawn row puts on each bitline. Its neighbours blb14 and rbl are driven by
column 14, holding the opposite data, and by the replica column. sae is placed where calibration
puts it without mismatch: the first delay at which the replica passes, plus one step of the delay
line, both measured by the margin_timing bench at the corner. Every sample keeps that timing, so
the figures below are those of the nominal calibration, not of each sample's own replica. In each
sample the data amplifier's offset is found by a bisection of a differential forced onto its
bitlines through 2 kohm, and the margin of a read is its split at sae less the offset counted
against it. The benches are those of sweeps/lamwell_margin.toml, outside the CI sign-off.

"""


def record(corners, out):
    rows = []
    timing_rows = []
    commands = []
    for corner in corners:
        summary = json.loads((BUILD / corner / "summary.json").read_text())
        worst = summary["worst"]
        rows.append(f"   * - {corner}\n     - {summary['samples']}\n     - {summary['margin_min_mv']:.1f}"
                    f" (sample {worst['sample']}, read of {worst['data']})\n"
                    f"     - {summary['split_min_mv']:.1f}\n     - {summary['offset_max_mv']:.1f}\n"
                    f"     - {summary['read_errors']}")
        timing = summary["timing"]
        timing_rows.append(f"   * - {corner}\n     - {timing['step_ns']:.3f}\n     - {timing['sae_at_ns']:.3f}\n"
                           f"     - {timing['wl_to_sae_ns']:.3f}\n     - {timing['row_g_bl15_ff']:.3f}\n"
                           f"     - {timing['row_k_bl15_rbl_ff']:.3f}\n     - {timing['row_k_blb14_blb15_ff']:.3f}")
        commands.append(f"   {summary['command']}")
    text = RECORD_HEAD + """\
.. list-table:: Margin of column 15 over fixed-seed mismatch samples (mV)
   :header-rows: 1

   * - corner
     - samples
     - smallest split less offset
     - smallest split
     - largest offset, either sign
     - read errors
""" + "\n".join(rows) + """

.. list-table:: Nominal timing and load (margin_timing bench)
   :header-rows: 1

   * - corner
     - delay-line step, ns
     - wlen to sae, ns
     - word line to sae, ns
     - one dormant row, bl15 to fixed nodes, fF
     - one dormant row, bl15 to rbl, fF
     - one dormant row, blb14 to blb15, fF
""" + "\n".join(timing_rows) + """

The samples were run with::

""" + "\n".join(commands) + "\n"
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run")
    run_parser.add_argument("corner")
    run_parser.add_argument("--samples", type=int, default=100)
    run_parser.add_argument("-j", "--jobs", type=int, default=3)
    record_parser = commands.add_parser("record")
    record_parser.add_argument("corners", nargs="+")
    record_parser.add_argument("--out", default="doc/sense_margin.rst")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args.corner, args.samples, args.jobs)
        else:
            record(args.corners, args.out)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"sense_margin: {error}")


if __name__ == "__main__":
    main()
