#!/usr/bin/env python3
"""Scan a transient for MOS terminal stress and for row wells that leave their bias."""

import argparse
import fnmatch
import os
import re
import sys

import numpy as np

USAGE = """\
The deck runs in the run folder and leaves there:
  run.sp, cells.spice  the netlist that signoff ran (read, with every .include
                       it names; kit model files under libs.tech are skipped)
  RAW (stress.raw)     one transient plot in ngspice's ascii raw format
                       (set filetype=ascii, then write stress.raw ...) holding
                       the voltage of every node that a MOS terminal touches,
                       of the --vdd, --vpb and --vnb nodes and of every well;
                       --raw may be given again for each further transient
                       of the deck, and every file is scanned.
A MOS is any instance of a kit subcircuit named sky130_fd_pr__nfet_*,
sky130_fd_pr__pfet_* or sky130_fd_pr__special_[np]fet_* (terminals d g s b),
or an m card. Node names follow ngspice's flattening (xrow1.xc3.q), ground is 0.

Figures printed:
  max_stress_v       largest voltage between any two terminals of any MOS
                     over every transient, then the raw file, device, pair
                     and time
  powerup_bad_wells  row wells that, up to --ramp-end, go below vdd - 0.3 V
                     (n-wells) or above 0.3 V (p-wells), judged against the
                     vdd node at each time point, or that at --ramp-end are
                     not within 50 mV of the vpb (n-wells) or vnb (p-wells)
                     node, counted over every transient

The scan exits non-zero, saying why, on a missing or garbled raw file or
netlist, a node that the raw file lacks, a netlist with no MOS, or a well
pattern that matches no node.
"""

MOS_PATTERN = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
TERMINALS = "dgsb"
WELL_MARGIN_V = 0.3
DORMANT_TOLERANCE_V = 0.05
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ScanError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ScanError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist

def logical_lines(path, seen, title=False):
    """Lines of a file and of the files it includes, continuation lines joined."""
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise ScanError(f"missing netlist file {path}")
    lines = []
    in_control = False
    with open(path, errors="replace") as handle:
        raw_lines = handle.read().splitlines()
    for raw in raw_lines[1:] if title else raw_lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line)[0].strip()
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif lower.startswith(".include") or lower.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = os.path.join(os.path.dirname(path), target)
            if "/libs.tech/" not in target.replace(os.sep, "/"):
                lines.extend(logical_lines(target, seen))
        else:
            lines.append(line)
    return lines


def parse_netlist(paths):
    """Return the top-level element lines, subcircuits and global nodes."""
    seen = set()
    lines = []
    for number, path in enumerate(paths):
        lines.extend(logical_lines(path, seen, title=number == 0))
    top = []
    subcircuits = {}
    globals_ = {"0"}
    current = None
    for line in lines:
        # expressions can hold spaces, and no node name holds one
        line = re.sub(r"\{[^}]*\}|'[^']*'", "0", line.lower())
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.replace("(", " ").replace(")", " ").split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0] == ".global":
            globals_.update(words[1:])
        elif words[0].startswith("."):
            continue
        elif current:
            current[2].append(words)
        else:
            top.append(words)
    return top, subcircuits, globals_


def instance_parts(words):
    """Split an x line into nodes and subcircuit name."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 1:
        raise ScanError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def flatten(top, subcircuits, globals_):
    """Return [(device path, (d, g, s, b) flattened node names)]."""
    devices = []

    def walk(elements, prefix, mapping, stack):
        def node(name):
            if name in globals_:
                return name
            return mapping.get(name, prefix + name)

        for words in elements:
            kind = words[0][0]
            path = prefix + words[0]
            if kind == "x":
                nodes, name = instance_parts(words)
                if MOS_PATTERN.match(name):
                    if len(nodes) != 4:
                        raise ScanError(f"{path} has {len(nodes)} terminals, not d g s b")
                    devices.append((path, tuple(node(n) for n in nodes)))
                elif name in subcircuits:
                    if name in stack:
                        raise ScanError(f"subcircuit {name} instantiates itself")
                    _, ports, body = subcircuits[name]
                    if len(ports) != len(nodes):
                        raise ScanError(f"{path} gives {len(nodes)} nodes to {name}, "
                                        f"which has {len(ports)} ports")
                    inner = {port: node(n) for port, n in zip(ports, nodes)}
                    walk(body, path + ".", inner, stack | {name})
                elif not name.startswith("sky130_fd_pr__"):
                    raise ScanError(f"{path} instantiates unknown subcircuit {name}")
            elif kind == "m":
                if len(words) < 6:
                    raise ScanError(f"{path} is not a complete MOS card")
                devices.append((path, tuple(node(n) for n in words[1:5])))

    walk(top, "", {}, frozenset())
    return devices


# raw file

def read_raw(path):
    """Return (names, data) of the first transient plot, data[variable, point].

    The file is read a line at a time into one preallocated array: a stress raw file holds some
    26 million numbers, and a list of their strings took 4.7 GB."""
    if not os.path.isfile(path):
        raise ScanError(f"missing raw file {path}")
    with open(path, errors="replace") as handle:
        lines = enumerate(handle, start=1)
        number, line = next(lines, (0, None))
        while line is not None:
            header = {}
            while line is not None and not line.startswith(("Variables:", "Binary:")):
                key, _, value = line.partition(":")
                header[key.strip().lower()] = value.strip()
                number, line = next(lines, (number, None))
            if line is None:
                break
            if line.startswith("Binary:"):
                raise ScanError(f"{path} is binary; the deck must set filetype=ascii")
            if "no. variables" not in header or "no. points" not in header:
                raise ScanError(f"{path} lacks the variable or point count")
            try:
                count = int(header["no. variables"])
                points = int(header["no. points"])
            except ValueError:
                raise ScanError(f"{path} has a garbled variable or point count")
            names = []
            for offset in range(count):
                number, line = next(lines, (number + 1, None))
                words = line.split() if line is not None else []
                if len(words) < 2 or words[0] != str(offset):
                    raise ScanError(f"{path} variable list is garbled at line {number}")
                names.append(words[1].lower())
            number, line = next(lines, (number, None))
            if line is None or not line.startswith("Values:"):
                raise ScanError(f"{path} has no Values section after its variables")
            needed = points * (count + 1)
            table = np.empty(needed)
            filled = 0
            bad_number = False
            number, line = next(lines, (number, None))
            while line is not None and filled < needed:
                for word in line.split():
                    if filled < needed:
                        try:
                            table[filled] = float(word)
                        except ValueError:
                            bad_number = True
                    filled += 1
                number, line = next(lines, (number, None))
            if filled != needed:
                raise ScanError(f"{path} holds {filled} numbers where "
                                f"{points} points of {count} variables need {needed}")
            if "complex" in header.get("flags", ""):
                raise ScanError(f"{path} holds a complex plot, not a transient")
            if bad_number:
                raise ScanError(f"{path} holds a value that is not a number")
            table = table.reshape(points, count + 1)
            if header.get("plotname", "").lower().startswith("transient"):
                if points < 2 or names[0] != "time":
                    raise ScanError(f"{path} transient has no time axis")
                if not np.all(np.isfinite(table)):
                    raise ScanError(f"{path} holds a value that is not finite")
                if np.any(np.diff(table[:, 1]) < 0):
                    raise ScanError(f"{path} time axis runs backwards")
                return names, table[:, 1:].T
    raise ScanError(f"{path} holds no transient plot")


class Waves:
    def __init__(self, names, data):
        self.time = data[0]
        self.nodes = {}
        for name, row in zip(names[1:], data[1:]):
            match = re.fullmatch(r"v\((.+)\)", name)
            if match:
                self.nodes[match.group(1)] = row
            elif not re.match(r"[a-z]+\(", name):
                self.nodes[name] = row
        self.ground = np.zeros_like(self.time)

    def __getitem__(self, node):
        if node == "0":
            return self.ground
        if node not in self.nodes:
            raise ScanError(f"the raw file has no node {node}")
        return self.nodes[node]

    def matching(self, pattern):
        found = sorted(node for node in self.nodes if fnmatch.fnmatchcase(node, pattern.lower()))
        if not found:
            raise ScanError(f"no node of the raw file matches well pattern {pattern}")
        return found


# figures

def worst_stress(devices, waves):
    best = (-1.0, None, None, 0)
    for path, nodes in devices:
        voltages = np.vstack([waves[node] for node in nodes])
        for first, second in PAIRS:
            difference = np.abs(voltages[first] - voltages[second])
            point = int(np.argmax(difference))
            if difference[point] > best[0]:
                best = (float(difference[point]), path, (first, second), point)
    return best


def bad_wells(waves, nwells, pwells, vdd, vpb, vnb, ramp_end):
    ramp = waves.time <= ramp_end
    if not np.any(ramp):
        raise ScanError(f"the transient starts after the ramp end {ramp_end:g} s")
    if ramp_end > waves.time[-1]:
        raise ScanError(f"the transient ends before the ramp end {ramp_end:g} s")

    def at_end(node):
        return float(np.interp(ramp_end, waves.time, waves[node]))

    supply = waves[vdd]
    bad = []
    for node in nwells:
        low = np.min(waves[node][ramp] - (supply[ramp] - WELL_MARGIN_V))
        off = abs(at_end(node) - at_end(vpb))
        if low < 0:
            bad.append(f"n-well {node} falls {-low:.3f} V below vdd - {WELL_MARGIN_V} V in the ramp")
        elif off > DORMANT_TOLERANCE_V:
            bad.append(f"n-well {node} is {off * 1000:.0f} mV from vpb at the ramp end")
    for node in pwells:
        high = np.max(waves[node][ramp]) - WELL_MARGIN_V
        off = abs(at_end(node) - at_end(vnb))
        if high > 0:
            bad.append(f"p-well {node} rises {high:.3f} V above {WELL_MARGIN_V} V in the ramp")
        elif off > DORMANT_TOLERANCE_V:
            bad.append(f"p-well {node} is {off * 1000:.0f} mV from vnb at the ramp end")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--raw", action="append",
                        help="raw file in the run folder, once for each transient (stress.raw)")
    parser.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"],
                        help="netlist files in the run folder")
    parser.add_argument("--nwell", action="append", required=True, help="n-well node glob")
    parser.add_argument("--pwell", action="append", required=True, help="p-well node glob")
    parser.add_argument("--vdd", default="vdd", help="core supply node")
    parser.add_argument("--vpb", default="vpb", help="dormant n-well bias node")
    parser.add_argument("--vnb", default="vnb", help="dormant p-well bias node")
    parser.add_argument("--ramp-end", required=True, help="end of the supply ramp (200n)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise ScanError("no run folder: set SIGNOFF_DIR or give --dir")
        ramp_end = spice_number(arguments.ramp_end)
        top, subcircuits, globals_ = parse_netlist(
            [os.path.join(arguments.dir, name) for name in arguments.netlist])
        devices = flatten(top, subcircuits, globals_)
        if not devices:
            raise ScanError("the netlist holds no MOS")
        raws = arguments.raw or ["stress.raw"]
        worst = None
        bad = []
        for raw in raws:
            waves = Waves(*read_raw(os.path.join(arguments.dir, raw)))
            stress, device, pair, point = worst_stress(devices, waves)
            print(f"{raw}: {stress:.4f} V on {device}, {TERMINALS[pair[0]]} to "
                  f"{TERMINALS[pair[1]]}, at {waves.time[point] * 1e9:.3f} ns")
            if worst is None or stress > worst[0]:
                worst = (stress, raw, device, pair, float(waves.time[point]))
            nwells = sorted({node for pattern in arguments.nwell for node in waves.matching(pattern)})
            pwells = sorted({node for pattern in arguments.pwell for node in waves.matching(pattern)})
            bad += [f"{raw}: {line}" for line in bad_wells(
                waves, nwells, pwells, arguments.vdd.lower(), arguments.vpb.lower(),
                arguments.vnb.lower(), ramp_end)]
            del waves
    except ScanError as error:
        print(f"stress_scan: {error}", file=sys.stderr)
        return 1

    stress, raw, device, pair, time = worst
    print(f"max_stress_v = {stress:.4f}")
    print(f"worst stress on {device}, {TERMINALS[pair[0]]} to {TERMINALS[pair[1]]}, "
          f"at {time * 1e9:.3f} ns of {raw}, over {len(devices)} MOS")
    print(f"powerup_bad_wells = {len(bad)}")
    for line in bad:
        print(f"bad well: {line}")
    print(f"wells checked: {len(nwells)} n-wells, {len(pwells)} p-wells, "
          f"in {len(raws)} raw files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
