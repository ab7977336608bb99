#!/usr/bin/env python3
"""Sum the extracted wire capacitance of named nets of a flat netlist, in fF.

Every capacitor card (a name starting with C, two nodes and a value in farads)
that touches a net counts once for it, whatever the other node, so a coupling
capacitor between two listed nets counts for both. The pair ratio takes only the
first net's own wire as the bitline, which leaves out its junctions and the column,
so it overstates the share of the whole bitline.
"""
import argparse
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """Return a SPICE capacitor value as a float, with or without a scale suffix."""
    word = text.lower()
    if word.endswith("ff"):
        word = word[:-1]
    if word and word[-1] in SUFFIXES:
        return float(word[:-1]) * SUFFIXES[word[-1]]
    return float(word)


def wiring(lines, nets):
    """Return {net: fF} over the capacitor cards of lines; a net with none is an error."""
    totals = dict.fromkeys(nets, 0.0)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            value = farads(words[3])
        except ValueError:
            raise ValueError(f"line {number}: no capacitance in {words[3]!r}") from None
        for net in set(words[1:3]) & totals.keys():
            totals[net] += value * 1e15
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise ValueError(f"no wire capacitance on {', '.join(missing)}")
    return totals


def pair_ratio(lines, first, second):
    """Return the coupling between two nets over the first net's whole wire capacitance."""
    coupling = 0.0
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and {words[1], words[2]} == {first, second}:
            coupling += farads(words[3]) * 1e15
    total = wiring(lines, [first])[first]
    return coupling / total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--pair", nargs=2, metavar=("BL", "BLB"), help="print the pair's coupling over the first net's wire")
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        totals = wiring(lines, args.nets)
        ratio = pair_ratio(lines, *args.pair) if args.pair else None
    except (OSError, ValueError) as error:
        sys.exit(f"row_wiring: {error}")
    for net, total in totals.items():
        print(f"{net}_fF = {total:.3f}")
    if ratio is not None:
        print(f"pair_ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
