import importlib.util
import os
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reset", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset)

LINE = "outputs first_rise code={} cal_active={} ready={} cal_fail={}\n"


def test_known_answer():
    assert reset.unknown_bits(LINE.format("0000", "1", "0", "0"), "first_rise") == 0
    assert reset.unknown_bits(LINE.format("0x1z", "x", "0", "1"), "first_rise") == 3
    assert reset.unknown_bits(LINE.format("XXXX", "z", "Z", "x"), "first_rise") == 7


def test_only_its_own_scenario_counts():
    log = LINE.format("xxxx", "x", "x", "x").replace("first_rise", "first_fall") + LINE.format("0000", "1", "0", "0")
    assert reset.unknown_bits(log, "first_rise") == 0
    assert reset.unknown_bits(log, "first_fall") == 7


@pytest.mark.parametrize("log", [
    "",
    "$finish called at 124000 (1ps)\n",
    LINE.format("0000", "1", "0", "0") * 2,
    LINE.format("000", "1", "0", "0"),
    LINE.format("00000", "1", "0", "0"),
    LINE.format("0000", "10", "0", "0"),
    LINE.format("0000", "1", "0", "?"),
    "outputs first_rise code=0000 cal_active=1 ready=0\n",
    "outputs first_rise code=0000 cal_active=1 ready=0 cal_fail=0 extra=0\n",
])
def test_missing_or_garbled_fails(log):
    with pytest.raises(reset.ResetError):
        reset.unknown_bits(log, "first_rise")


def compile_standin(tmp_path, *flags):
    program = tmp_path / "standin.vvp"
    subprocess.run(["iverilog", "-g2012", *flags, "-o", str(program), str(ROOT / reset.TESTBENCH),
                    str(ROOT / "tests" / "cases" / "reset" / "standin_cal.sv")], check=True)
    return program


def test_testbench_counts_a_stand_in(tmp_path):
    """The testbench around a logic whose code is never set and whose cal_active floats."""
    for _suffix, flags, scenarios in reset.VARIANTS:
        program = compile_standin(tmp_path, *flags)
        for scenario in scenarios:
            result = subprocess.run(["vvp", "-n", str(program), f"+scenario={scenario}"],
                                    capture_output=True, text=True, check=True)
            assert reset.unknown_bits(result.stdout, scenario) == 5


def test_every_case_runs():
    cases = [scenario for _suffix, _flags, scenarios in reset.VARIANTS for scenario in scenarios]
    assert sorted(cases) == sorted(reset.SCENARIOS + ("high_at_zero",))


@pytest.mark.parametrize("flags,scenario", [
    ((), "no_such_scenario"),
    ((), "high_at_zero"),
    (("-DSTART_HIGH_AT_ZERO",), "first_rise"),
    (("-DSTART_HIGH_AT_ZERO",), "no_such_scenario"),
])
def test_testbench_rejects_a_scenario_it_cannot_run(tmp_path, flags, scenario):
    program = compile_standin(tmp_path, *flags)
    result = subprocess.run(["vvp", "-n", str(program), f"+scenario={scenario}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "outputs" not in result.stdout


def test_without_the_flow_it_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, "benches/reset.py", "--work", str(tmp_path / "reset")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
