#!/usr/bin/env python3
"""Synthesise lamwell_cal onto sky130_fd_sc_hd and write it as a SPICE subcircuit.

The kit cells are copied under local names (sky130_fd_sc_hd__X becomes
lamwell_sc_X) because signoff drops a deck's own definitions of kit cells.
The kit's netlist has no junction areas, so every copied MOS gets those of an
unshared diffusion, which overstates junction leakage a little.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

PORTS = ["clk", "start", "rep_q", "code0", "code1", "code2", "code3",
         "cal_active", "ready", "cal_fail", "vdd", "vss"]
RAILS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
KIT_PREFIX = "sky130_fd_sc_hd__"
LOCAL_PREFIX = "lamwell_sc_"
DIFFUSION_UM = 0.29


def fail(message):
    sys.exit(f"cal_cells: {message}")


def synthesise(rtl, liberty, top, yosys):
    with tempfile.TemporaryDirectory() as work:
        netlist = os.path.join(work, "netlist.json")
        script = "; ".join([
            f"read_verilog -sv {rtl}",
            f"synth -top {top} -flatten",
            f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
            f"abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*",
            "setundef -zero",
            "splitnets -ports",
            "opt_clean -purge",
            f"write_json {netlist}",
        ])
        result = subprocess.run([yosys, "-q", "-p", script],
                                capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"yosys failed:\n{result.stdout}{result.stderr}")
        with open(netlist) as handle:
            return json.load(handle)["modules"][top]


def read_kit(path):
    """Return {cell: (ports, body lines)} with continuation lines joined."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def scaled_um(text):
    """Kit sizes are written for scale=1e-6 (w=420000u is 0.42 um)."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        fail(f"unexpected size {text} in the kit netlist")
    return float(match.group(1)) * 1e-6


def local_device(words, cell):
    if not re.fullmatch(r"sky130_fd_pr__(special_)?[np]fet_\w+", words[5]):
        fail(f"{cell} holds {words[5]}, which has no local copy")
    sizes = dict(word.split("=", 1) for word in words[6:])
    width = scaled_um(sizes.pop("w"))
    length = scaled_um(sizes.pop("l"))
    if sizes:
        fail(f"{cell} device {words[0]} has extra parameters {sizes}")
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (" ".join(words[:6]) + f" w={width:.6g} l={length:.6g}"
            f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def local_name(cell):
    return LOCAL_PREFIX + cell[len(KIT_PREFIX):]


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names[bit] = re.sub(r"[\[\]]", "", name)
    for name, net in sorted(module["netnames"].items()):
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            if net.get("hide_name"):
                label = f"n{bit}"
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label).strip("_")
    names["0"] = "vss"
    names["1"] = "vdd"
    return names


def write_netlist(module, kit, source, out):
    names = net_names(module)
    ports = [re.sub(r"[\[\]]", "", name) for name in module["ports"]]
    if sorted(ports) != sorted(PORTS[:-2]):
        fail(f"synthesised ports {ports} differ from {PORTS[:-2]}")

    instances = []
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            fail(f"{kind} is not a cell of the kit netlist")
        used.add(kind)
        nodes = []
        for pin in kit[kind][0]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"{name} pin {pin} is {len(bits)} bits wide")
                nodes.append(names[bits[0]])
            else:
                nodes.append(f"open{index}_{pin.lower()}")
        instances.append(f"x{index} {' '.join(nodes)} {local_name(kind)}")

    lines = [f"* generated by scripts/cal_cells.py from {source}, do not edit",
             f".subckt lamwell_cal_cells {' '.join(PORTS)}"]
    lines += instances
    lines += [".ends lamwell_cal_cells", ""]
    for kind in sorted(used):
        pins, body = kit[kind]
        lines.append(f".subckt {local_name(kind)} {' '.join(pins)}")
        lines += [local_device(words, kind) for words in body]
        lines += [".ends", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    return len(instances), used


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default="rtl/lamwell_cal.sv")
    parser.add_argument("--top", default="lamwell_cal")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    for path in (arguments.rtl, arguments.liberty, arguments.kit_spice):
        if not os.path.isfile(path):
            fail(f"missing input {path}")
    module = synthesise(arguments.rtl, arguments.liberty, arguments.top, arguments.yosys)
    kit = read_kit(arguments.kit_spice)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    count, used = write_netlist(module, kit, arguments.rtl, arguments.out)
    print(f"cal_cells: {count} instances of {len(used)} kit cells in {arguments.out}")


if __name__ == "__main__":
    main()
