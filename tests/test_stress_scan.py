import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stress_scan.py"
CASES = ROOT / "tests" / "cases"
WELLS = ["--nwell", "xrow*.nw", "--pwell", "xrow*.pw"]


def scan(case, raw="stress.raw.txt", wells=WELLS, ramp_end="4n", extra=()):
    command = [sys.executable, str(SCRIPT), "--dir", str(CASES / case), "--raw", raw,
               "--ramp-end", ramp_end, *wells, *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figure(result, name):
    match = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


# device stress

def test_known_answer():
    result = scan("stress_known", wells=["--nwell", "well", "--pwell", "well"],
                  extra=["--vdd", "hi", "--vpb", "hi", "--vnb", "well"], ramp_end="1n")
    assert result.returncode == 0, result.stderr
    assert figure(result, "max_stress_v") == pytest.approx(1.6, abs=1e-4)
    # the leg's ports are listed b a w, so a positional mix-up reports s, not d
    assert "x1.xm, d to b, at 2.000 ns" in result.stdout


@pytest.mark.parametrize("raw, device, pair", [
    ("worst_second.raw.txt", "x2.xm", "g to s"),
    ("worst_first.raw.txt", "x1.xm", "g to s"),
])
def test_worst_device_in_both_orders(raw, device, pair):
    result = scan("stress_order", raw=raw, wells=["--nwell", "b1", "--pwell", "b2"],
                  extra=["--vdd", "b1", "--vpb", "b1", "--vnb", "b2"], ramp_end="1n")
    assert result.returncode == 0, result.stderr
    assert figure(result, "max_stress_v") == pytest.approx(1.7, abs=1e-4)
    assert f"{device}, {pair}, at 1.000 ns" in result.stdout


@pytest.mark.parametrize("first, second", [
    ("worst_first.raw.txt", "power_down.raw.txt"),
    ("power_down.raw.txt", "worst_first.raw.txt"),
])
def test_worst_over_two_transients_in_both_orders(first, second):
    # power_down.raw.txt puts 1.9 V from gate to source on x2 at 3 ns, over the 1.7 V of worst_first
    result = scan("stress_order", raw=first, wells=["--nwell", "b1", "--pwell", "b2"],
                  extra=["--raw", second, "--vdd", "b1", "--vpb", "b1", "--vnb", "b2"], ramp_end="1n")
    assert result.returncode == 0, result.stderr
    assert figure(result, "max_stress_v") == pytest.approx(1.9, abs=1e-4)
    assert "x2.xm, g to s, at 3.000 ns of power_down.raw.txt" in result.stdout
    assert "worst_first.raw.txt: 1.7000 V on x1.xm" in result.stdout
    assert "in 2 raw files" in result.stdout


def test_missing_second_transient_fails():
    result = scan("stress_order", raw="worst_first.raw.txt", wells=["--nwell", "b1", "--pwell", "b2"],
                  extra=["--raw", "absent.raw.txt", "--vdd", "b1", "--vpb", "b1", "--vnb", "b2"],
                  ramp_end="1n")
    assert result.returncode != 0
    assert "missing raw file" in result.stderr
    assert "max_stress_v" not in result.stdout


# wells

@pytest.mark.parametrize("raw, count, culprit", [
    ("good.raw.txt", 0, None),
    ("nwell_dip.raw.txt", 1, "n-well xrow2.nw falls"),
    ("pwell_high.raw.txt", 1, "p-well xrow1.pw rises"),
    ("not_dormant.raw.txt", 1, "p-well xrow2.pw is 60 mV from vnb"),
    ("both_bad.raw.txt", 2, "n-well xrow1.nw falls"),
])
def test_power_up_wells(raw, count, culprit):
    result = scan("stress_wells", raw=raw)
    assert result.returncode == 0, result.stderr
    assert figure(result, "powerup_bad_wells") == count
    assert "2 n-wells, 2 p-wells" in result.stdout
    if culprit:
        assert culprit in result.stdout


def test_late_well_against_instantaneous_vdd():
    # xrow2.nw is 0.65 V at 3 ns, when vdd is 0.9 V; at the final 1.0 V it would fail
    result = scan("stress_wells", raw="good.raw.txt", ramp_end="3n")
    assert figure(result, "powerup_bad_wells") == 1
    assert "n-well xrow2.nw is" in result.stdout


# inputs that must fail

@pytest.mark.parametrize("case, raw, reason", [
    ("stress_broken", "absent.raw.txt", "missing raw file"),
    ("stress_broken", "truncated.raw.txt", "numbers where"),
    ("stress_broken", "garbled.raw.txt", "not a number"),
    ("stress_broken", "binary.raw.txt", "binary"),
    ("stress_broken", "no_transient.raw.txt", "no transient"),
    ("stress_broken", "lacks_node.raw.txt", "no node x1.inner"),
    ("stress_broken/no_mos", "stress.raw.txt", "no MOS"),
    ("stress_broken/lost_include", "stress.raw.txt", "missing netlist file"),
])
def test_bad_input_fails(case, raw, reason):
    result = scan(case, raw=raw, wells=["--nwell", "well", "--pwell", "well"],
                  extra=["--vdd", "hi", "--vpb", "hi", "--vnb", "well"], ramp_end="1n")
    assert result.returncode != 0
    assert reason in result.stderr
    assert "max_stress_v" not in result.stdout


def test_unknown_supply_node_fails():
    result = scan("stress_wells", raw="good.raw.txt", extra=["--vdd", "vcc"])
    assert result.returncode != 0
    assert "no node vcc" in result.stderr


def test_unmatched_well_pattern_fails():
    result = scan("stress_wells", raw="good.raw.txt", wells=["--nwell", "xcol*.nw", "--pwell", "xrow*.pw"])
    assert result.returncode != 0
    assert "matches well pattern xcol*.nw" in result.stderr


def test_no_run_folder_fails():
    command = [sys.executable, str(SCRIPT), "--ramp-end", "1n", *WELLS]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
