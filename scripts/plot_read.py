#!/usr/bin/env python3
"""Plot one calibrated read of the sense slice into doc/read_tt.png.

It reruns the deck of a finished sense run (signoff sim signoff/lamwell.toml sense
--corner tt --samples 0 --out DIR), asking it to write the nets of the read path,
and plots the read of word 1 (zeros) after word 0 (ones).
"""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NETS = {"clk": "v(clk)", "act": "v(xper.act)", "wlen": "v(wlen)", "word line": "v(xrow1.wl)",
        "sae": "v(xper.sae)", "rbl": "v(rbl)", "bl0": "v(bl0)", "blb0": "v(blb0)", "dout0": "v(dout0)"}
READ_EDGE = 19  # the read of word 1, read_zeros_edge of tests/cases/sense.inc
# (doc/read_tt.png was plotted from an earlier sense slice whose reads came at edges 24 and 25)
CLOCK_START, PERIOD = 100e-9, 50e-9


def read_raw(path):
    """Return {vector name: array} from an ascii ngspice raw file."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()[-1:]]
    if len(values) % count:
        raise ValueError(f"{path}: {len(values)} values for {count} vectors")
    data = np.array(values).reshape(-1, count)
    return dict(zip(names, data.T))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a finished sense run at tt (holds run.sp)")
    parser.add_argument("--out", type=Path, default=Path("doc/read_tt.png"))
    args = parser.parse_args(argv)
    deck = (args.run / "run.sp").read_text()
    anchor = 'echo "bit_errors = $&bit_errors"'
    if anchor not in deck:
        sys.exit("plot_read: the deck has no bit_errors line to follow")
    nets = " ".join(NETS.values())
    if "\nsave " not in deck:
        sys.exit("plot_read: the deck has no save line to extend")
    deck = deck.replace("\nsave ", f"\nsave {nets} ", 1)
    write = f"set filetype=ascii\nwrite read_path.raw {nets}"
    (args.run / "plot.sp").write_text(deck.replace(anchor, anchor + "\n" + write, 1))
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=args.run, check=True, capture_output=True)
    vectors = read_raw(args.run / "read_path.raw")
    time = vectors["time"]
    edge = CLOCK_START + READ_EDGE * PERIOD
    window = (time > edge - 2e-9) & (time < edge + 28e-9)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    for axis, names in zip(axes, (("clk", "act", "wlen", "word line", "sae"), ("rbl", "bl0", "blb0"), ("dout0",))):
        for name in names:
            axis.plot((time[window] - edge) * 1e9, vectors[NETS[name].lower()][window], label=name, linewidth=1)
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("ns after the clock edge")
    axes[0].set_title("calibrated read of zeros after ones, sense slice, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
