#!/usr/bin/env python3
"""The replica's passing time is not measured here. The model takes it from the data bitline and the
replica's designed weak-cell ratio, so that a replica that has drifted from its design shows as a
disagreement in the kept code and the access time.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
ROW = 15
ROWS = 16
PERIOD_NS = 50.0
FIRST_EDGE_NS = 100.0
LOW_CODE = 6
HIGH_CODE = 12
BITLINES = [f"{side}{bit}" for bit in range(16) for side in ("bl", "blb")] + ["rbl", "rblb"]

# read slice sequence on word 15: (write, data, code) for each rising edge
SEQUENCE = [
    (1, 0x0000, LOW_CODE), (0, 0x0000, LOW_CODE),
    (1, 0xFFFF, LOW_CODE), (0, 0xFFFF, LOW_CODE),
    (1, 0x0000, LOW_CODE), (0, 0x0000, LOW_CODE),
    (1, 0xFFFF, HIGH_CODE), (0, 0xFFFF, HIGH_CODE),
    (1, 0x0000, HIGH_CODE), (0, 0x0000, HIGH_CODE),
]
# reads whose dout changes, by code
LOW_READS = (3, 5)
HIGH_READS = (7, 9)

class BenchError(Exception):
    pass


def figures(text, names, prefix=""):
    """Return {name: float} for each 'PREFIXname = number' line; every name must be there once."""
    found = {}
    for name, value in re.findall(r"(?m)^" + re.escape(prefix) + r"(\w+) = (\S+)\s*$", text):
        if name in found:
            raise BenchError(f"{prefix}{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{prefix}{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing " + ", ".join(prefix + name for name in missing))
    return {name: found[name] for name in names}


def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def expand(path, seen):
    """Return the lines of a deck with every .include read in place, each file of seen once."""
    path = pathlib.Path(str(path).replace("$ROOT", str(ROOT))).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = pathlib.Path(words[1].strip('"'))
            lines += expand(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Leave out the deck's own copies of the cells that the sign-off netlist defines."""
    kept, skipping = [], False
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in names:
            skipping = True
        elif skipping and words[:1] == [".ends"]:
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return kept


def row_wire(netlist, nets):
    """Extracted capacitance on each net of lamwell_row, farads, every coupling taken to ground.

    A schematic row has no capacitors and no wire, as in the macro built from it."""
    match = re.search(r"(?ims)^\.subckt\s+lamwell_row\s.*?^\.ends", netlist)
    if not match:
        raise BenchError("the netlist has no lamwell_row")
    totals = dict.fromkeys(nets, 0.0)
    capacitors = [words for words in (line.split() for line in match.group(0).splitlines())
                  if len(words) >= 4 and words[0][0].lower() == "c"]
    for words in capacitors:
        for net in words[1:3]:
            if net in totals:
                totals[net] += spice_number(words[3])
    if not capacitors:
        return totals
    empty = [net for net, total in totals.items() if total <= 0]
    if empty:
        raise BenchError("no extracted capacitance on " + ", ".join(empty))
    return totals


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    return float(match.group(1)) * scale[match.group(2)]


def pwl(levels, after_ns=1.0, vdd="{vdd}"):
    """A pin that takes levels[k] from after_ns past edge k - 1, with 100 ps edges."""
    points = [f"0 {vdd if levels[0] else 0}"]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            at = FIRST_EDGE_NS + (edge - 1) * PERIOD_NS + after_ns
            before, after = (vdd if levels[edge - 1] else 0), (vdd if levels[edge] else 0)
            points += [f"{at:.2f}n {before}", f"{at + 0.1:.2f}n {after}"]
    return "pwl(" + " ".join(points) + ")"


def slice_deck(header, netlist_path, netlist):
    cells = subckt_names(netlist)
    seen = set()
    body = []
    for part in ("spice/lamwell_periphery.sp", "spice/lamwell_row.sp", "spice/lamwell_well_hold.sp",
                 "spice/lamwell_tub.sp", "benches/lamwell_solver.inc"):
        body += expand(ROOT / part, seen)
    body = drop_subckts(body, cells)
    wire = row_wire(netlist, BITLINES + ["wlen"])
    others = ROWS - 1
    edges = len(SEQUENCE)

    lines = ["model: read slice of word 15 with the other rows as loads", header,
             f'.include "{netlist_path}"', *body, ""]
    # XSPICE devices cut trtol to 1 in the macro benches, and the slice has none, so it sets the same
    lines += [
        ".options trtol=1",
        "vnb vnb 0 pwl(0 0 10n {vnb})",
        "vpb vpb 0 pwl(0 0 10n 0 30n {vpb})",
        "vdd vdd 0 pwl(0 0 30n 0 50n {vdd})",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p 24.9n {PERIOD_NS}n {edges})",
        "rclk clk_src clk 200",
        "vstart start_src 0 pwl(0 0 1n {vdd} 60n {vdd} 60.1n 0)",
        "rstart start_src start 500",
        "vcal cal_src 0 0",
        "rcal cal_src cal_active 500",
    ]
    pins = {"we": [write for write, _, _ in SEQUENCE]}
    for bit in range(4):
        pins[f"a{bit}"] = [ROW >> bit & 1] * edges
        pins[f"code{bit}"] = [code >> bit & 1 for _, _, code in SEQUENCE]
    for bit in range(16):
        pins[f"d{bit}"] = [data >> bit & 1 for _, data, _ in SEQUENCE]
    for pin, levels in pins.items():
        # the code changes in the low phase, as the calibration logic changes it
        after = 0.6 * PERIOD_NS if pin.startswith("code") else 1.0
        lines += [f"v{pin} {pin}_src 0 {pwl(levels, after)}", f"r{pin} {pin}_src {pin} 500"]

    ports = (" ".join(f"a{bit}" for bit in range(4)) + " we " + " ".join(f"d{bit}" for bit in range(16))
             + " start code0 code1 code2 code3 cal_active rep_q " + " ".join(f"dout{bit}" for bit in range(16))
             + " " + " ".join(f"sel{row}" for row in range(ROWS)) + " wlen " + " ".join(BITLINES))
    lines += [
        f"xper vdd 0 vpb vnb clk {ports} lamwell_periphery",
        "xwellhold vdd 0 vpb vnb hold lamwell_well_hold",
        f"xrow sel{ROW} wlen {' '.join(BITLINES)} nw pw vdd 0 vpb vnb hold lamwell_row",
        "xtubp pw nw lamwell_tub_pw area=143 perim=112",
        "xtubs 0 nw lamwell_tub_ps area=370 perim=143",
        *(f"cdout{bit} dout{bit} 0 20f" for bit in range(16)),
        "",
        f"* the {others} rows left out: their word-line drivers on wlen, dormant",
    ]
    lines += [f"xwl{row} 0 wlen wl{row} vpb vdd 0 lamwell_wl_driver" for row in range(others)]
    lines += [f"cwlen wlen 0 {others * wire['wlen']:.4e}",
              f"* their extracted bitline wire, and their {others} access devices on each line as one"]
    for net in BITLINES:
        lines += [f"cw_{net} {net} 0 {others * wire[net]:.4e}",
                  f"xj_{net} {net} 0 0 vnb sky130_fd_pr__nfet_01v8_lvt w={others * 0.42:.2f} l=0.15 "
                  f"ad={others * 0.147:.4f} as={others * 0.1344:.4f} pd={others * 1.54:.2f} ps={others * 1.21:.2f}"]

    lines += [".control", SLICE_CONTROL.format(
        stop=FIRST_EDGE_NS + (edges - 1) * PERIOD_NS + 40, first=FIRST_EDGE_NS, period=PERIOD_NS,
        reads=" ".join(str(edge) for edge in LOW_READS + HIGH_READS), row=ROW,
        saves=" ".join(f"v({net})" for net in BITLINES[:32]) + " " + " ".join(f"v(dout{bit})" for bit in range(16))),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Every measure starts at -1, so a missed crossing leaves a negative step and voids the figures.
# The reads at the high code give the line's step alone.
SLICE_CONTROL = """save v(vdd) v(clk) v(xper.act) v(sel{row}) v(xrow.wl) v(xper.sae) {saves}
tran 1n {stop}n 0 5n
let half = v(vdd)[length(v(vdd)) - 1]/2
let bit = 0
while bit lt 16
  let split{{$&bit}} = v(bl{{$&bit}}) - v(blb{{$&bit}})
  let bit = bit + 1
end
compose edges values {reads}
let index = 0
while index lt 4
  let edge_at = {first}n + edges[index]*{period}n
  let t_clk = -1
  let t_act = -1
  let t_sel = -1
  let t_wl = -1
  let t_sae = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&edge_at
  meas tran t_act when v(xper.act)=$&half rise=1 td=$&edge_at
  meas tran t_sel when v(sel{row})=$&half rise=1 td=$&edge_at
  meas tran t_wl when v(xrow.wl)=$&half rise=1 td=$&edge_at
  meas tran t_sae when v(xper.sae)=$&half rise=1 td=$&edge_at
  let split_last = -1
  let dout_last = -1
  let bit = 0
  if index gt 1
    let bit = 16
  end
  while bit lt 16
    let t_split = -1
    let t_dout = -1
    if (index eq 0) or (index eq 2)
      meas tran t_split when split{{$&bit}}=0.1 rise=1 td=$&t_wl
      meas tran t_dout when v(dout{{$&bit}})=$&half rise=1 td=$&edge_at
    else
      meas tran t_split when split{{$&bit}}=-0.1 fall=1 td=$&t_wl
      meas tran t_dout when v(dout{{$&bit}})=$&half fall=1 td=$&edge_at
    end
    if (t_split lt t_wl) or (t_dout lt t_sae)
      let split_last = -1e3
      let dout_last = -1e3
    end
    let split_last = max(split_last, t_split)
    let dout_last = max(dout_last, t_dout)
    let bit = bit + 1
  end
  let clk_to_act = 1e9*(t_act - t_clk)
  let act_to_sel = 1e9*(t_sel - t_act)
  let sel_to_wl = 1e9*(t_wl - t_sel)
  let wl_to_split = 1e9*(split_last - t_wl)
  let clk_to_sae = 1e9*(t_sae - t_clk)
  let sae_to_dout = 1e9*(dout_last - t_sae)
  let clk_to_dout = 1e9*(dout_last - t_clk)
  echo "read$&index clk_to_sae = $&clk_to_sae"
  if index lt 2
    echo "read$&index clk_to_act = $&clk_to_act"
    echo "read$&index act_to_sel = $&act_to_sel"
    echo "read$&index sel_to_wl = $&sel_to_wl"
    echo "read$&index wl_to_split = $&wl_to_split"
    echo "read$&index sae_to_dout = $&sae_to_dout"
    echo "read$&index clk_to_dout = $&clk_to_dout"
  end
  let index = index + 1
end
"""

STEPS = ("clk_to_act", "act_to_sel", "sel_to_wl", "wl_to_split", "clk_to_sae", "sae_to_dout", "clk_to_dout")


def parameters_from_reads(low, high):
    """Model parameters from the two slice reads at LOW_CODE and the two sae times at HIGH_CODE.

    Each step must be positive. Where a step differs between the two data values, the slower one
    is kept, as the access bench keeps the slower output."""
    if len(low) != 2 or len(high) != 2:
        raise BenchError(f"{len(low)} reads at code {LOW_CODE} and {len(high)} at code {HIGH_CODE}, not 2 and 2")
    for index, read in enumerate(low + high):
        bad = [step for step, value in read.items() if not value > 0]
        if bad:
            raise BenchError(f"read {index}: " + ", ".join(f"{step} = {read[step]}" for step in bad))
    worst = {step: max(read[step] for read in low) for step in STEPS}
    step = (max(read["clk_to_sae"] for read in high) - worst["clk_to_sae"]) / (HIGH_CODE - LOW_CODE)
    if step <= 0:
        raise BenchError(f"sae at code {HIGH_CODE} is no later than at code {LOW_CODE}")
    return {
        "clk_to_act_ns": worst["clk_to_act"],
        "act_to_sel_ns": worst["act_to_sel"],
        "sel_to_wl_ns": worst["sel_to_wl"],
        "wl_to_split_ns": worst["wl_to_split"],
        "line_start_ns": worst["clk_to_sae"] - LOW_CODE * step,
        "line_step_ns": step,
        "sae_to_dout_ns": worst["sae_to_dout"],
    }


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise BenchError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# a failed measure is not fatal here, since its value stays negative and voids the figures
FATAL = re.compile(r"^\s*(Error|Fatal)\b(?!: measure)|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Undefined parameter|Unable to open|mismatched|Too (few|many) parameters", re.I)


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {name} ({bad[0].strip() if bad else f'exit {done.returncode}'}); see {log}")
    return text


def run_slice(folder, header, netlist_path):
    netlist = pathlib.Path(netlist_path).read_text()
    text = ngspice(folder, "slice", slice_deck(header, netlist_path, netlist))
    low = [figures(text, STEPS, prefix=f"read{index} ") for index in range(2)]
    high = [figures(text, ["clk_to_sae"], prefix=f"read{index} ") for index in range(2, 4)]
    return parameters_from_reads(low, high)


# the kept code of the transistor calibration, read at the end of the access deck's run
CODE_SAVES = "save v(code0) v(code1) v(code2) v(code3)"
CODE_READOUT = """let transistor_code = 0
let code_at = tend - 1n
let bit = 0
while bit lt 4
  let level = -99
  meas tran level find v(code{$&bit}) at=$&code_at
  let transistor_code = transistor_code + (level gt half)*2^bit
  if level lt -1
    let transistor_code = -100
  end
  let bit = bit + 1
end
echo "transistor_code = $&transistor_code"
"""


def access_deck(header, netlist_path, netlist):
    """The access bench's own deck on the whole macro, with the kept code read at its end."""
    lines = expand(ROOT / "benches" / "access.sp", set())
    body = drop_subckts(lines[1:], subckt_names(netlist))
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise BenchError("the access deck has no single .control section")
    body = body[:starts[0] + 1] + [CODE_SAVES] + body[starts[0] + 1:ends[0]] + [CODE_READOUT] + body[ends[0]:]
    return "\n".join([lines[0], header, f'.include "{netlist_path}"', *body]) + "\n"


def run_access(folder, header, netlist_path):
    netlist = pathlib.Path(netlist_path).read_text()
    text = ngspice(folder, "access", access_deck(header, netlist_path, netlist))
    found = figures(text, ["access_ns", "transistor_code"])
    if not 0 <= found["transistor_code"] <= 15:
        raise BenchError("the code pins had no level at the end of the access run")
    return found["access_ns"], int(found["transistor_code"])


def run_model(folder, parameters):
    values = ", ".join(f".{name}({value:.4f})" for name, value in parameters.items())
    (folder / "lamwell_model_parameters.svh").write_text(
        "// generated by benches/model.py from the read slice at this corner\n"
        f"`define LAMWELL_MODEL_PARAMETERS {values}\n")
    build = folder / "model_access.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "lamwell_model_access_tb", "-I", str(folder),
                               "-o", str(build), str(ROOT / "rtl" / "lamwell_cal.sv"),
                               str(ROOT / "model" / "lamwell_model.sv"),
                               str(ROOT / "benches" / "model_access_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    (folder / "model_access.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError("the model run failed:\n" + run.stdout + run.stderr)
    required = ["access_ns", "code", "cal_fail", "read_errors", "replica_pass_ns"]
    names = required + [name for name in re.findall(r"(?m)^model_(\w+) = ", run.stdout) if name not in required]
    return figures(run.stdout, names, prefix="model_")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set")
    # the sweep of make model-sweep runs the slice and the model alone, and prints no agreement
    sweep = os.environ.get("LAMWELL_MODEL_SWEEP") == "1"
    try:
        parameters = run_slice(folder, header, netlist_path)
        model = run_model(folder, parameters)
        if model["read_errors"] or model["cal_fail"]:
            raise BenchError(f"the model read {model['read_errors']:.0f} words wrong, cal_fail {model['cal_fail']:.0f}")
        if not sweep:
            transistors, transistor_code = run_access(folder, header, netlist_path)
            error = error_pct(model["access_ns"], transistors)
    except BenchError as failure:
        sys.exit(f"model: {failure}")

    for name, value in parameters.items():
        print(f"{name} = {value:.4f}")
    if sweep:
        for name, value in model.items():
            print(f"model_{name} = {value:g}")
        return
    print(f"model_replica_pass_ns = {model['replica_pass_ns']:.4f}")
    print(f"model_code = {model['code']:.0f}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_access_ns = {model['access_ns']:.4f}")
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"access_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
