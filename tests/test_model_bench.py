import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

STEPS = model.STEPS


def read(clk_to_sae, sae_to_dout=1.0, wl_to_split=0.4):
    return {"clk_to_act": 0.5, "act_to_sel": 0.6, "sel_to_wl": 3.0, "wl_to_split": wl_to_split,
            "clk_to_sae": clk_to_sae, "sae_to_dout": sae_to_dout, "clk_to_dout": clk_to_sae + sae_to_dout}


def sae(clk_to_sae):
    return {"clk_to_sae": clk_to_sae}


# figures

def test_figures_known_answer():
    text = "noise\nread0 clk_to_act = 0.53\nread1 clk_to_act = 9\naccess_ns = 6.25\n"
    assert model.figures(text, ["clk_to_act"], prefix="read0 ") == {"clk_to_act": 0.53}
    assert model.figures(text, ["access_ns"]) == {"access_ns": 6.25}


def test_figures_missing_fails():
    with pytest.raises(model.BenchError, match="missing access_ns"):
        model.figures("access = 6.2\n", ["access_ns"])


def test_figures_garbled_fails():
    with pytest.raises(model.BenchError, match="not a number"):
        model.figures("access_ns = 6.2.1\n", ["access_ns"])


def test_figures_twice_fails():
    with pytest.raises(model.BenchError, match="twice"):
        model.figures("access_ns = 6.2\naccess_ns = 6.3\n", ["access_ns"])


# parameters from the slice reads

def test_parameters_known_answer():
    parameters = model.parameters_from_reads([read(5.0), read(5.0)], [sae(8.0), sae(8.0)])
    step = 3.0 / (model.HIGH_CODE - model.LOW_CODE)
    assert parameters["line_step_ns"] == pytest.approx(step)
    assert parameters["line_start_ns"] == pytest.approx(5.0 - model.LOW_CODE * step)
    assert parameters["sel_to_wl_ns"] == pytest.approx(3.0)
    assert parameters["sae_to_dout_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_parameters_keep_slower_data_value(order):
    low = [read(5.0, sae_to_dout=order[0], wl_to_split=order[0] / 4),
           read(5.0, sae_to_dout=order[1], wl_to_split=order[1] / 4)]
    parameters = model.parameters_from_reads(low, [sae(8.0), sae(8.0)])
    assert parameters["sae_to_dout_ns"] == pytest.approx(2.0)
    assert parameters["wl_to_split_ns"] == pytest.approx(0.5)


def test_parameters_swapped_codes_fail():
    with pytest.raises(model.BenchError, match="no later"):
        model.parameters_from_reads([read(8.0), read(8.0)], [sae(5.0), sae(5.0)])


def test_parameters_failed_measure_fails():
    bad = read(5.0)
    bad["wl_to_split"] = -1e9
    with pytest.raises(model.BenchError, match="wl_to_split"):
        model.parameters_from_reads([bad, read(5.0)], [sae(8.0), sae(8.0)])


def test_parameters_missing_read_fails():
    with pytest.raises(model.BenchError, match="not 2 and 2"):
        model.parameters_from_reads([read(5.0), read(5.0)], [sae(8.0)])


def test_parameters_failed_high_code_sae_fails():
    with pytest.raises(model.BenchError, match="clk_to_sae"):
        model.parameters_from_reads([read(5.0), read(5.0)], [sae(8.0), sae(-1e9)])


# agreement

def test_error_known_answer():
    assert model.error_pct(7.0, 6.25) == pytest.approx(12.0)
    assert model.error_pct(5.5, 6.25) == pytest.approx(12.0)
    assert model.error_pct(12.5, 6.25) == pytest.approx(100.0)


def test_error_without_transistor_figure_fails():
    with pytest.raises(model.BenchError):
        model.error_pct(6.0, 0.0)


# extracted wire

ROW = """* extracted
.subckt lamwell_row sel wlen bl0 blb0
X0 bl0 wl q pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 bl0 blb0 3.0e-17
Cw1 bl0 vss 1.5f
Cw2 wlen vss 2e-16
Cw3 blb0 vss 1.0e-15
.ends
"""


def test_row_wire_known_answer():
    wire = model.row_wire(ROW, ["bl0", "blb0", "wlen"])
    assert wire["bl0"] == pytest.approx(1.53e-15)
    assert wire["blb0"] == pytest.approx(1.03e-15)
    assert wire["wlen"] == pytest.approx(2e-16)


def test_row_wire_missing_row_fails():
    with pytest.raises(model.BenchError, match="no lamwell_row"):
        model.row_wire(ROW.replace("lamwell_row", "lamwell_other"), ["bl0"])


def test_row_wire_schematic_row_has_none():
    schematic = "\n".join(line for line in ROW.splitlines() if not line.startswith("Cw"))
    assert model.row_wire(schematic, ["bl0", "wlen"]) == {"bl0": 0.0, "wlen": 0.0}


def test_row_wire_missing_net_fails():
    with pytest.raises(model.BenchError, match="rbl"):
        model.row_wire(ROW, ["bl0", "rbl"])


def test_row_wire_garbled_value_fails():
    with pytest.raises(model.BenchError, match="SPICE number"):
        model.row_wire(ROW.replace("1.5f", "1.5.f"), ["bl0"])


# deck assembly

def test_drop_subckts_leaves_others():
    lines = [".subckt lamwell_row a", "x1 a b", ".ends", ".subckt lamwell_wl_driver a", "x2 a", ".ends lamwell_wl_driver"]
    assert model.drop_subckts(lines, {"lamwell_row"}) == lines[3:]


def test_expand_missing_file_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.inc\n")
    with pytest.raises(model.BenchError, match="no file"):
        model.expand(deck, set())


def test_pwl_changes_after_edges():
    assert model.pwl([0, 0, 1, 0], vdd="1") == "pwl(0 0 151.00n 0 151.10n 1 201.00n 1 201.10n 0)"


# sweep record

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_sweep  # noqa: E402


def sweep_log(replica_pass=4.9, trials=((4, 0), (5, 1), (6, 1))):
    lines = [f"model_code{code}_sae_ns = {1.6 + 0.7 * code:.4f}" for code in range(16)]
    lines += [f"model_trial{code}_pass = {result}" for code, result in trials]
    lines += [f"model_replica_pass_ns = {replica_pass}", "model_code = 6", "model_access_ns = 6.96",
              "line_start_ns = 1.6", "line_step_ns = 0.7"]
    return "\n".join(lines) + "\n"


def test_sweep_first_pass_known_answer():
    row = model_sweep.point_lines(1.0, 27, model_sweep.point_figures(sweep_log()))
    assert row == "| 1.00 | 27 | 1.600 | 0.700 | 4.900 | 5 | ....fPP......... | 6 | 6.960 |"


def test_sweep_no_pass():
    row = model_sweep.point_lines(0.95, 0, model_sweep.point_figures(sweep_log(replica_pass=20)))
    assert "| none |" in row


def test_sweep_missing_code_fails():
    with pytest.raises(ValueError, match="model_code7_sae_ns"):
        model_sweep.point_figures(sweep_log().replace("model_code7_sae_ns", "model_codeseven"))


@pytest.mark.parametrize("line, fatal", [
    ("Error: measure  t_split  when(WHEN) : out of interval", False),
    ("Error: unknown subckt: xrow lamwell_rox", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07", True),
    ("read0 clk_to_act = 0.53", False),
])
def test_fatal_lines(line, fatal):
    assert bool(model.FATAL.search(line)) == fatal


NETLIST = ROW + ".subckt lamwell_cell bl blb wl nw pw vdd vss\n.ends\n"


def test_access_deck_reads_code_inside_its_control():
    deck = model.access_deck("* header", "cells.spice", NETLIST)
    lines = deck.splitlines()
    assert lines[0].startswith("access:")
    start, end = lines.index(".control"), lines.index(".endc")
    assert start < lines.index(model.CODE_SAVES) < end
    assert start < lines.index('echo "transistor_code = $&transistor_code"') < end
    assert "$ROOT" not in deck
    assert ".subckt lamwell_cell " not in deck


def test_slice_deck_loads_left_out_rows():
    nets = model.BITLINES + ["wlen"]
    row = "\n".join([".subckt lamwell_row sel " + " ".join(nets)]
                    + [f"C{index} {net} vss 2f" for index, net in enumerate(nets)] + [".ends"])
    deck = model.slice_deck("* header", "cells.spice", row)
    assert deck.count("lamwell_wl_driver\n") >= model.ROWS - 1
    assert sum(line.startswith("xj_") for line in deck.splitlines()) == len(model.BITLINES)
    assert ".subckt lamwell_row " not in deck
    assert ".options trtol=1" in deck
    assert "cw_rbl rbl 0 3.0000e-14" in deck
