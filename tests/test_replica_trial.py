import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "patches" / "sense_wlen_low.patch"


def test_no_word_line_ends_in_cal_fail(tmp_path):
    """The calibrated read slice at tt with wlen held low: every trial must fail."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    subprocess.run(["make", "all"], cwd=tmp_path, capture_output=True, text=True, check=True)
    result = subprocess.run(["signoff", "sim", "signoff/lamwell.toml", "sense", "--corner", "tt", "--samples", "0",
                             "--out", "build/signoff/wlen_low"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=1800)
    logs = "".join(path.read_text() for path in (tmp_path / "build/signoff/wlen_low").rglob("run.log"))
    assert re.search(r"^cal_fail = 1$", logs, re.MULTILINE), result.stdout[-3000:] + logs[-3000:]
    assert re.search(r"^calibrated = 0$", logs, re.MULTILINE)
