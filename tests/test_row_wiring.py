import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import row_wiring  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "row_wiring.py"


def test_known_sums():
    lines = ["* extracted", "X0 a b c d nfet w=1", "Cw0 wl vss 2e-15", "Cw1 wl bl0 1.5e-15", "Cw2 bl0 vss 3f"]
    totals = row_wiring.wiring(lines, ["wl", "bl0"])
    assert totals["wl"] == pytest.approx(3.5)
    assert totals["bl0"] == pytest.approx(4.5)


def test_suffixes():
    assert row_wiring.farads("2.5p") == pytest.approx(2.5e-12)
    assert row_wiring.farads("40fF") == pytest.approx(40e-15)
    assert row_wiring.farads("1e-15") == pytest.approx(1e-15)


def test_net_without_capacitance_fails():
    with pytest.raises(ValueError, match="pw"):
        row_wiring.wiring(["Cw0 wl vss 2e-15"], ["wl", "pw"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="line 1"):
        row_wiring.wiring(["Cw0 wl vss two"], ["wl"])


def test_short_card_fails():
    with pytest.raises(ValueError, match="two nodes"):
        row_wiring.wiring(["Cw0 wl"], ["wl"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "wl"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "row_wiring" in result.stderr


def test_command_prints_figures(tmp_path):
    netlist = tmp_path / "row.spice"
    netlist.write_text("Cw0 wl vss 1e-15\nCw1 nw vss 2e-15\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "wl", "nw"], capture_output=True, text=True, check=True)
    assert result.stdout.split("\n")[:2] == ["wl_fF = 1.000", "nw_fF = 2.000"]


def test_pair_ratio_known_answer():
    lines = ["Cw0 bl0 blb0 0.5f", "Cw1 bl0 vss 1.5f", "Cw2 blb0 vss 3f", "Cw3 bl0 bl1 2f"]
    assert row_wiring.pair_ratio(lines, "bl0", "blb0") == pytest.approx(0.125)
    assert row_wiring.pair_ratio(lines, "blb0", "bl0") == pytest.approx(0.5 / 3.5)


def test_pair_ratio_garbled_value_fails():
    with pytest.raises(ValueError):
        row_wiring.pair_ratio(["Cw0 bl0 blb0 half", "Cw1 bl0 vss 1f"], "bl0", "blb0")


def test_pair_ratio_missing_net_fails():
    with pytest.raises(ValueError, match="bl3"):
        row_wiring.pair_ratio(["Cw0 bl0 blb0 1f"], "bl3", "blb3")


def test_command_prints_pair_ratio(tmp_path):
    netlist = tmp_path / "row.spice"
    netlist.write_text("Cw0 bl0 blb0 1e-16\nCw1 bl0 vss 9e-16\nCw2 wl vss 2e-15\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "wl", "--pair", "bl0", "blb0"],
                            capture_output=True, text=True, check=True)
    assert "pair_ratio = 0.1000" in result.stdout.splitlines()
