import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import standin_macro  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "cases" / "patches"
MACRO = "$ROOT/benches/lamwell_macro_tb.inc"


def run_bench(tmp_path, bench, patch=None, **scenario):
    """Run a copy of a bench deck on the stand-in macro and return its figures."""
    (tmp_path / "benches").mkdir()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert MACRO in deck
    (tmp_path / "standin.inc").write_text(standin_macro.standin(bench, **scenario))
    deck = deck.replace(MACRO, str(tmp_path / "standin.inc"))
    deck = deck.replace("$ROOT/benches/", str(tmp_path / "benches") + "/").replace("$ROOT", str(ROOT))
    (tmp_path / "benches" / f"{bench}.sp").write_text(deck)
    for include in ("lamwell_inputs.inc", "lamwell_solver.inc", "lamwell_replica_held.inc", "lamwell_ready_guard.inc"):
        shutil.copy(ROOT / "benches" / include, tmp_path / "benches")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(PATCHES / patch)], cwd=tmp_path,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run(["ngspice", "-b", f"benches/{bench}.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


# function bench

def test_function_known_answer(tmp_path):
    result, figures = run_bench(tmp_path, "function")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["bit_errors"] == 0
    assert figures["reads_checked"] == 32
    assert figures["code"] == 7
    assert figures["cal_fail"] == 0
    # trials from edge 3, so ready is counted at the edge after the passing trial, edge 10
    assert figures["cal_cycles"] == 10
    assert figures["repq_held_errors"] == 0
    assert figures["well_error_mv"] == pytest.approx(10, abs=1)
    assert figures["sae_split_mv"] == pytest.approx(120, rel=0.05)
    assert figures["sae_split_max_mv"] == pytest.approx(150, rel=0.05)
    assert figures["sae_width_ns"] == pytest.approx(3.92, abs=0.05)
    assert figures["clk_to_wlen_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["wlen_to_sae_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["sae_to_dout_ns"] == pytest.approx(2.0, abs=0.1)
    # steps of word 1's read: the n-well passes vdd + 50 mV after the p-well passes -50 mV, and the
    # far column, with the smaller split, reaches 100 mV last
    assert figures["clk_to_act_ns"] == pytest.approx(0.50, abs=0.02)
    assert figures["act_to_sel_ns"] == pytest.approx(0.50, abs=0.02)
    assert figures["sel_to_wells_ns"] == pytest.approx(2.814, abs=0.02)
    assert figures["wells_to_wlen_ns"] == pytest.approx(1.186, abs=0.02)
    assert figures["wlen_to_split_ns"] == pytest.approx(2.492, abs=0.02)
    assert figures["split_to_sae_word1_ns"] == pytest.approx(0.508, abs=0.02)
    assert figures["split_to_sae_ns"] == pytest.approx(0.508, abs=0.02)
    # pre_n falls 26 ns after each edge and wlen, the last of the access, at 14 ns
    assert figures["end_margin_ns"] == pytest.approx(12.0, abs=0.02)


@pytest.mark.parametrize("late_end", [{3: 27.0, 20: 26.5}, {3: 26.5, 20: 27.0}])
def test_function_access_end_worst(tmp_path, late_end):
    # one write and one read whose word line falls after pre_n, in either order of lateness
    result, figures = run_bench(tmp_path, "function", late_end=late_end)
    assert figures["end_margin_ns"] == pytest.approx(-1.0, abs=0.02)


def test_function_stuck_output(tmp_path):
    result, figures = run_bench(tmp_path, "function", patch="function_dout_stuck.patch")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["bit_errors"] == 16
    assert figures["reads_checked"] == 16


def test_function_calibration_fail(tmp_path):
    result, figures = run_bench(tmp_path, "function", cal_fail=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["cal_fail"] == 1
    assert figures["code"] == 15
    assert figures["repq_held_errors"] > 0


@pytest.mark.parametrize("first_pass, code, cycles", [(2, 3, 6), (9, 10, 13)])
def test_function_kept_code(tmp_path, first_pass, code, cycles):
    result, figures = run_bench(tmp_path, "function", first_pass=first_pass)
    assert figures["code"] == code
    assert figures["cal_cycles"] == cycles
    assert figures["repq_held_errors"] == 0


def test_function_late_ready(tmp_path):
    """Twelve trials put ready past the bench's wait, so every read counts wrong."""
    result, figures = run_bench(tmp_path, "function", first_pass=12)
    assert figures["code"] == 13
    assert figures["bit_errors"] == 512
    assert figures["reads_checked"] == 0


def test_function_missing_node(tmp_path):
    # the stand-in without its sense-enable net: no trial, split or width may pass
    result, figures = run_bench(tmp_path, "function", drop=("sae",))
    assert figures["repq_held_errors"] > 0
    assert figures["sae_split_mv"] == 0
    assert figures["sae_width_ns"] == 0
    assert figures["split_to_sae_ns"] == pytest.approx(99, abs=0.1)
    assert "clk_to_dout_ns" not in figures


def test_function_missing_act(tmp_path):
    result, figures = run_bench(tmp_path, "function", drop=("act",))
    assert figures["end_margin_ns"] < -90
    assert "clk_to_act_ns" not in figures
    assert "act_to_sel_ns" not in figures


# access bench

def test_access_known_answer(tmp_path):
    result, figures = run_bench(tmp_path, "access")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["access_ns"] == pytest.approx(standin_macro.DOUT_AT, abs=0.1)


def test_access_stuck_output(tmp_path):
    result, figures = run_bench(tmp_path, "access", patch="access_dout_stuck.patch")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "access_ns" not in figures
    assert "measures failed" in result.stdout


@pytest.mark.parametrize("slow_bit, access", [((4, 3.0, 0), 13.0), ((4, 2.0, 1), 12.0), ((12, 1.0, 1), 11.0)])
def test_access_worst_of_either_edge(tmp_path, slow_bit, access):
    result, figures = run_bench(tmp_path, "access", slow_bit=slow_bit)
    assert figures["access_ns"] == pytest.approx(access, abs=0.1)
