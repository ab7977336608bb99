#!/usr/bin/env python3
"""Reset test of the calibration logic in Icarus, on its RTL, the flow's synthesised netlist and the model.

Every flip-flop starts unknown, as Icarus leaves it, and every output bit that is still x or z at
the testbench's check counts. The high_at_zero case is compiled apart, with start declared high so
that the logic sees no rising edge of it.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCENARIOS = ("first_rise", "first_fall", "stopped_low", "stopped_high", "running_pulse")
# two compiles of the testbench: the plain one, and one that declares start high
VARIANTS = (("", [], SCENARIOS), ("_zero", ["-DSTART_HIGH_AT_ZERO"], ("high_at_zero",)))
OUTPUTS = (("code", 4), ("cal_active", 1), ("ready", 1), ("cal_fail", 1))
TESTBENCH = "benches/reset_tb.sv"
RTL = "rtl/lamwell_cal.sv"
MODEL = "model/lamwell_model.sv"
NETLIST = "results/sky130hd/lamwell_cal/base/1_2_yosys.v"


class ResetError(Exception):
    pass


def unknown_bits(log, scenario):
    """Count the x and z bits in the one outputs line that a scenario prints."""
    pattern = re.compile(r"^outputs (\S+) (.*)$", re.MULTILINE)
    lines = [values for name, values in pattern.findall(log) if name == scenario]
    if len(lines) != 1:
        raise ResetError(f"{scenario}: {len(lines)} outputs lines instead of one")
    fields = dict(field.partition("=")[::2] for field in lines[0].split())
    if sorted(fields) != sorted(name for name, _ in OUTPUTS):
        raise ResetError(f"{scenario}: unexpected outputs line '{lines[0]}'")
    count = 0
    for name, width in OUTPUTS:
        value = fields[name].lower()
        if not re.fullmatch(f"[01xz]{{{width}}}", value):
            raise ResetError(f"{scenario}: {name} reads '{fields[name]}'")
        count += sum(bit in "xz" for bit in value)
    return count


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetError(f"{command[0]} did not run: {error}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{' '.join(command[:3])} failed, see {log}\n{result.stderr[-2000:]}")
    return result.stdout


def synthesise(work, flow_home, pdk_root):
    """Run the stock flow's own synthesis step alone, with the flow's configuration."""
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", "DESIGN_CONFIG=flow/config.mk",
               f"WORK_HOME={work}/synth", "NUM_CORES=1", f"PDK_ROOT={pdk_root}", "synth"]
    log = Path(work) / "synth.log"
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetError(f"synthesis did not run: {error}")
    log.write_text(result.stdout + result.stderr)
    netlist = Path(work) / "synth" / NETLIST
    if result.returncode != 0 or not netlist.is_file():
        raise ResetError(f"synthesis failed, see {log}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=os.path.join(os.environ.get("SIGNOFF_DIR", "build"), "reset"))
    arguments = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    try:
        if not flow_home:
            raise ResetError("FLOW_HOME is not set")
        for tool in ("iverilog", "vvp", "yosys", "openroad"):
            if not shutil.which(tool):
                raise ResetError(f"{tool} is not on the PATH")
        for path in (models / "primitives.v", models / "sky130_fd_sc_hd.v", Path(TESTBENCH), Path(RTL), Path(MODEL)):
            if not path.is_file():
                raise ResetError(f"missing {path}")

        work = Path(arguments.work)
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        netlist = synthesise(work, flow_home, pdk_root)

        sources = {
            "rtl": ([], [RTL]),
            "gate": ([], [str(netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]),
            "model": (["-DMODEL"], [RTL, MODEL]),
        }
        total = 0
        at_zero = 0
        for design, (defines, files) in sources.items():
            count = 0
            for suffix, flags, scenarios in VARIANTS:
                program = work / f"{design}{suffix}.vvp"
                run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines, *flags,
                     "-o", str(program), TESTBENCH, *files], work / f"{design}{suffix}_compile.log")
                for scenario in scenarios:
                    log = work / f"{design}_{scenario}.log"
                    output = run(["vvp", "-n", str(program), f"+scenario={scenario}"], log)
                    unknown = unknown_bits(output, scenario)
                    count += unknown
                    if suffix:
                        at_zero += unknown
                    print(f"{design}: " + next(line for line in output.splitlines() if line.startswith("outputs")))
            print(f"unknown_outputs_{design} = {count}")
            total += count
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs_start_at_zero = {at_zero}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
