import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_figures.py"

# timing_slow.rpt and timing_fast.rpt were written by scripts/flow_timing.tcl in a run of
# flow/run.sh. drc_six.rpt was written by drt::check_drc after the detailed router's first pass
# alone (-droute_end_iter 0) on the same design, which left six violations.
CASES = ROOT / "tests" / "cases" / "flow"


def figures(timing, drc, antenna):
    arguments = [sys.executable, str(SCRIPT), "--drc", str(drc), "--antenna", str(antenna)]
    for corner, path in timing:
        arguments += ["--timing", f"{corner}={path}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result, values


def antenna(tmp_path, nets=0):
    path = tmp_path / "antenna.rpt"
    path.write_text(f"antenna_nets {nets}\n")
    return path


def timing(tmp_path, corner, setup, hold):
    path = tmp_path / f"timing_{corner}.rpt"
    path.write_text(f"corner {corner}\nliberty x.lib\nrc x.calibre\nopen drivers 1\n"
                    "Found 1 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
                    f"worst slack max {setup}\nworst slack min {hold}\n")
    return path


def test_known_answer(tmp_path):
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    result, values = figures([("slow", CASES / "timing_slow.rpt"), ("fast", CASES / "timing_fast.rpt")],
                             empty, antenna(tmp_path))
    assert result.returncode == 0, result.stderr
    assert values["setup_slack_slow_ns"] == 9.575
    assert values["hold_slack_slow_ns"] == 0.682
    assert values["setup_slack_fast_ns"] == 9.829
    assert values["hold_slack_fast_ns"] == 0.296
    assert values["setup_slack_ns"] == 9.575
    assert values["hold_slack_ns"] == 0.296
    assert values["route_violations"] == 0


def test_router_violations_counted(tmp_path):
    result, values = figures([("slow", CASES / "timing_slow.rpt")], CASES / "drc_six.rpt", antenna(tmp_path, 2))
    assert result.returncode == 0, result.stderr
    assert values["drc_violations"] == 6
    assert values["antenna_nets"] == 2
    assert values["route_violations"] == 8


def test_worst_in_both_orders(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    slow = timing(tmp_path, "slow", 3.25, 0.40)
    fast = timing(tmp_path, "fast", 5.5, -0.125)
    for order in ([("slow", slow), ("fast", fast)], [("fast", fast), ("slow", slow)]):
        result, values = figures(order, drc, antenna(tmp_path))
        assert result.returncode == 0, result.stderr
        assert values["setup_slack_ns"] == 3.25
        assert values["hold_slack_ns"] == -0.125


def test_missing_reports_fail(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    slow = CASES / "timing_slow.rpt"
    for case in ([("slow", tmp_path / "none.rpt")], drc, antenna(tmp_path)), \
                ([("slow", slow)], tmp_path / "none.rpt", antenna(tmp_path)), \
                ([("slow", slow)], drc, tmp_path / "none.rpt"):
        result, values = figures(*case)
        assert result.returncode != 0
        assert values == {}


def test_garbled_reports_fail(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    bad = tmp_path / "bad.rpt"

    text = (CASES / "timing_slow.rpt").read_text()
    for garbled in (text.replace("worst slack min", "worst slack minimum"),
                    text.replace("worst slack max 9.575", "worst slack max INF"),
                    text.replace("worst slack max 9.575", "worst slack max 1e+30"),
                    text.replace("worst slack max 9.575", "worst slack max 9.5.75"),
                    text.replace("Found 2 unannotated", "Found 75 unannotated"),
                    text.replace("Found 0 partially", "Found 3 partially"),
                    text.replace("open drivers 2\n", ""),
                    text.replace("Found 0 partially unannotated drivers.\n", ""),
                    text + "worst slack max 1.0\n",
                    text.replace("corner slow", "corner fast"),
                    ""):
        bad.write_text(garbled)
        result, _ = figures([("slow", bad)], drc, antenna(tmp_path))
        assert result.returncode != 0, garbled[:200]

    six = (CASES / "drc_six.rpt").read_text()
    for garbled in (six + "Number of violations = 6\n",
                    "violation type: Short\n",
                    six.replace("\tbbox", "bbox", 1)):
        bad.write_text(garbled)
        result, _ = figures([("slow", CASES / "timing_slow.rpt")], bad, antenna(tmp_path))
        assert result.returncode != 0, garbled[:200]

    for garbled in ("", "[INFO ANT-0002] Found 0 net violations.\n", "antenna_nets many\n"):
        bad.write_text(garbled)
        result, _ = figures([("slow", CASES / "timing_slow.rpt")], drc, bad)
        assert result.returncode != 0, garbled


def test_flow_without_its_flow_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
