import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sense_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "margin"


def sample(offset, one, zero, errors=0):
    return {"offset_mv": offset, "split_one_mv": one, "split_zero_mv": zero,
            "margin_one_mv": one - offset, "margin_zero_mv": zero + offset, "read_errors": errors}


def test_known_figures():
    found = sense_margin.figures((CASES / "sample.log").read_text(), sense_margin.SAMPLE_FIGURES)
    assert found["offset_mv"] == pytest.approx(20.0)
    assert found["split_one_mv"] == pytest.approx(100.0)
    assert found["margin_zero_mv"] == pytest.approx(110.0)


def test_offset_counts_against_each_read():
    found = sense_margin.figures((CASES / "sample.log").read_text(), sense_margin.SAMPLE_FIGURES)
    summary = sense_margin.summarize({"1": found})
    assert summary["margin_min_mv"] == pytest.approx(80.0)
    assert summary["worst"]["data"] == 1


def test_worst_sample_in_both_orders():
    first = sample(5.0, 150.0, 160.0)
    second = sample(-12.0, 140.0, 60.0)
    for samples in ({"1": first, "2": second}, {"1": second, "2": first}):
        summary = sense_margin.summarize(samples)
        assert summary["margin_min_mv"] == pytest.approx(48.0)
        assert summary["worst"]["data"] == 0
        assert summary["worst"]["sample"] == ("2" if samples["2"] is second else "1")
        assert summary["split_min_mv"] == pytest.approx(60.0)
        assert summary["offset_max_mv"] == pytest.approx(12.0)


def test_read_errors_add_up():
    summary = sense_margin.summarize({"1": sample(0.0, 80.0, 80.0, 1), "2": sample(0.0, 80.0, 80.0, 2)})
    assert summary["read_errors"] == 3


def test_margin_of_the_wrong_sign_fails():
    swapped = sample(20.0, 100.0, 90.0)
    swapped["margin_one_mv"] = 120.0
    with pytest.raises(ValueError, match="margin_one_mv"):
        sense_margin.summarize({"1": swapped})


def test_row_loads_scaled_to_fifteen_rows():
    timing = sense_margin.figures((CASES / "timing.log").read_text(), sense_margin.TIMING_FIGURES)
    parameters = sense_margin.margin_parameters(timing)
    assert parameters["g_bl15"] == pytest.approx(19.5e-15)
    assert parameters["k_bl15_rbl"] == pytest.approx(6.6e-15)
    assert parameters["sae_at"] == pytest.approx(3.1e-9)
    assert parameters["sae_ramp"] == pytest.approx(0.25e-9)


def test_nominal_misread_fails():
    timing = sense_margin.figures((CASES / "timing.log").read_text(), sense_margin.TIMING_FIGURES)
    timing["read_errors"] = 1
    with pytest.raises(ValueError, match="misread"):
        sense_margin.margin_parameters(timing)


def test_missing_figure_fails():
    text = (CASES / "sample.log").read_text().replace("offset_mv = 2.0000000000e+01\n", "")
    with pytest.raises(ValueError, match="offset_mv"):
        sense_margin.figures(text, sense_margin.SAMPLE_FIGURES)


def test_garbled_figure_fails():
    text = (CASES / "sample.log").read_text().replace("offset_mv = 2.0000000000e+01", "offset_mv = nan-ish")
    with pytest.raises(ValueError, match="offset_mv"):
        sense_margin.figures(text, sense_margin.SAMPLE_FIGURES)


def test_nan_figure_fails():
    text = (CASES / "sample.log").read_text().replace("split_one_mv = 1.0000000000e+02", "split_one_mv = nan")
    with pytest.raises(ValueError, match="split_one_mv"):
        sense_margin.figures(text, sense_margin.SAMPLE_FIGURES)


def test_figure_printed_twice_fails():
    text = (CASES / "sample.log").read_text() + "offset_mv = 3.0\n"
    with pytest.raises(ValueError, match="twice"):
        sense_margin.figures(text, sense_margin.SAMPLE_FIGURES)


def test_missing_sample_log_fails(tmp_path):
    for label in ("1", "2"):
        folder = tmp_path / f"tt_sae_at_3e-09_sample_{label}"
        folder.mkdir()
        (folder / "run.log").write_text((CASES / "sample.log").read_text())
    assert set(sense_margin.sample_logs(tmp_path, 2)) == {"1", "2"}
    with pytest.raises(ValueError, match="expected 3"):
        sense_margin.sample_logs(tmp_path, 3)


def test_no_samples_fails():
    with pytest.raises(ValueError, match="no samples"):
        sense_margin.summarize({})


def test_record_lists_each_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(sense_margin, "BUILD", tmp_path)
    timing = sense_margin.figures((CASES / "timing.log").read_text(), sense_margin.TIMING_FIGURES)
    for corner, offset in (("tt", 5.0), ("ss_cold", -12.0)):
        summary = sense_margin.summarize({"1": sample(offset, 140.0, 60.0)})
        summary.update(corner=corner, timing=timing, command=f"signoff sim margin --corner {corner}")
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "summary.json").write_text(sense_margin.json.dumps(summary))
    out = tmp_path / "record.rst"
    sense_margin.record(["tt", "ss_cold"], out)
    text = out.read_text()
    assert "   * - tt\n     - 1\n     - 65.0 (sample 1, read of 0)" in text
    assert "   * - ss_cold\n     - 1\n     - 48.0 (sample 1, read of 0)" in text
    assert "--corner ss_cold" in text


def test_record_without_summary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sense_margin, "BUILD", tmp_path)
    with pytest.raises(OSError):
        sense_margin.record(["tt"], tmp_path / "record.rst")
