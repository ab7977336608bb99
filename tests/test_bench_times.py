import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "bench_times.py"


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))


def make_command_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", start), ("command.log", start + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))


def times(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def test_known_answer(tmp_path):
    make_run(tmp_path / "function" / "tt", 1000, 1200)
    make_run(tmp_path / "function" / "ss_cold", 1000, 1800)
    make_run(tmp_path / "sense" / "tt_sample_1", 5000, 300)
    result = times(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "core_minutes = 55.0" in result.stdout
    lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:-1]}
    assert lines["function"] == ["2", "50.0", "30.0"]
    assert lines["sense"] == ["1", "5.0", "5.0"]


@pytest.mark.parametrize("first, second", [(60, 600), (600, 60)])
def test_longest_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "disturb" / "a", 0, first)
    make_run(tmp_path / "disturb" / "b", 0, second)
    result = times(tmp_path)
    assert result.stdout.splitlines()[1].split() == ["disturb", "2", "11.0", "10.0"]


@pytest.mark.parametrize("maker, log", [(make_run, "run.log"), (make_command_run, "command.log")])
def test_missing_log_fails(tmp_path, maker, log):
    maker(tmp_path / "access" / "ss_cold", 0, 60)
    (tmp_path / "access" / "ss_cold" / log).unlink()
    result = times(tmp_path)
    assert result.returncode != 0
    assert f"no {log}" in result.stderr


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "access" / "ss_cold", 100, -50)
    assert times(tmp_path).returncode != 0


def test_missing_folder_fails(tmp_path):
    result = times(tmp_path / "nowhere")
    assert result.returncode != 0
    assert "no such folder" in result.stderr


def test_command_bench(tmp_path):
    make_command_run(tmp_path / "cross_read" / "ss_cold_sample_1", 0, 900)
    make_run(tmp_path / "sense" / "tt_sample_1", 0, 120)
    result = times(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:-1]}
    assert lines["cross_read"] == ["1", "15.0", "15.0"]
    assert "core_minutes = 17.0" in result.stdout
