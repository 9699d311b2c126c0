import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ldomeas.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "tools/model_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def known_map():
    """Cells of 1 us plus 1 ns per from-code and 10 ps per to-code, with one slow cell."""
    cells = 1e-6 + 1e-9 * np.arange(32)[:, None] + 1e-11 * np.arange(32)[None, :]
    cells[5, 9] = 2.5e-6
    np.fill_diagonal(cells, np.nan)
    return cells


# CODE MAP FILES

def test_map_file_reads_back(tmp_path):
    path = tmp_path / "code_map_tt.csv"
    records.write_map(path, known_map())
    assert np.allclose(records.read_map(path), known_map(), rtol=0, atol=1e-10, equal_nan=True)


def test_map_summary_known_answer():
    summary = records.map_summary(known_map())
    assert (summary["worst_from"], summary["worst_to"]) == (5, 9)
    assert summary["worst"] == pytest.approx(2.5e-6)
    assert summary["up"] == pytest.approx(1e-6 + 31e-11)
    assert summary["down"] == pytest.approx(1e-6 + 31e-9)
    off = ~np.eye(32, dtype=bool)
    assert summary["median"] == pytest.approx(np.median(known_map()[off]))


def test_map_summary_picks_the_worst_in_either_order():
    cells = known_map()
    cells[5, 9], cells[9, 5] = 2.5e-6, 2.4e-6
    assert (records.map_summary(cells)["worst_from"], records.map_summary(cells)["worst_to"]) == (5, 9)
    cells[5, 9], cells[9, 5] = 2.4e-6, 2.5e-6
    assert (records.map_summary(cells)["worst_from"], records.map_summary(cells)["worst_to"]) == (9, 5)


@pytest.mark.parametrize("damage", ["empty", "text", "diagonal", "short", "negative"])
def test_garbled_map_fails(damage, tmp_path):
    path = tmp_path / "code_map_tt.csv"
    records.write_map(path, known_map())
    lines = path.read_text().splitlines()
    cells = lines[4].split(",")
    if damage == "empty":
        cells[7] = ""
    elif damage == "text":
        cells[7] = "fast"
    elif damage == "diagonal":
        cells[4] = "1.0"
    elif damage == "negative":
        cells[7] = "-1.0"
    lines[4] = ",".join(cells)
    if damage == "short":
        lines = lines[:-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        records.read_map(path)


def test_missing_map_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no code map"):
        records.read_map(tmp_path / "code_map_tt.csv")


# PATTERN AND STIMULUS

def test_pattern_is_fixed_by_its_seed_and_keeps_its_ranges():
    first, again = records.pattern(), records.pattern()
    assert first == again
    assert len(first) == records.BURSTS
    assert records.pattern(seed=2) != first
    release = records.BURST_FIRST
    for burst in first:
        assert records.SPACING[0] <= burst["step"] - release <= records.SPACING[1]
        assert records.LENGTH[0] <= burst["release"] - burst["step"] <= records.LENGTH[1]
        assert burst["step"] - burst["change"] == pytest.approx(records.CODE_LEAD)
        assert 0 <= burst["code"] <= 31
        release = burst["release"]
    assert len({burst["code"] for burst in first}) == 32


def test_code_pins_follow_their_bit():
    points = records.code_points(0, 0, [(1e-6, 1), (2e-6, 3), (3e-6, 2)])
    assert points == [(0.0, "0"), (1e-6, "0"), (1e-6 + records.VCCD_EDGE, "{vccd}"),
                      (3e-6, "{vccd}"), (3e-6 + records.VCCD_EDGE, "0")]
    assert records.code_points(1, 0, [(1e-6, 1)]) == [(0.0, "0")]


def test_pwl_keeps_nanosecond_edges_late_in_a_long_record():
    lines = records.pwl("ILOAD", "VOUT 0", [(0.0, "0.5m"), (12.345678e-3, "0.5m"), (12.345678e-3 + 100e-9, "2.5m")])
    assert lines[0] == "ILOAD VOUT 0 PWL("
    assert lines[1] == "+ 0p 0.5m 12345678000p 0.5m 12345778000p 2.5m"
    assert lines[-1] == "+ )"


# BURST AND CODESTEP FILES

def test_missing_or_short_burst_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no burst record"):
        records.read_bursts(tmp_path / "bursts_tt.csv")
    path = tmp_path / "bursts_tt.csv"
    path.write_text("burst,code,change_us,step_us,release_us,undershoot_mv,settle_step_us,step_settled,"
                    "settle_release_us,release_settled\n0,00001,1,5,6,14.2,0.13,1,0.13,1\n")
    with pytest.raises(MeasurementError, match="1 bursts"):
        records.read_bursts(path)


def test_garbled_burst_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BURSTS", 2)
    path = tmp_path / "bursts_tt.csv"
    header = ("burst,code,change_us,step_us,release_us,undershoot_mv,settle_step_us,step_settled,"
              "settle_release_us,release_settled\n")
    good = "0,00001,1,5,6,14.2,0.13,1,0.13,1\n"
    path.write_text(header + good + "1,00010,10,14,15,15.1,0.14,1,0.12,1\n")
    bursts, figures = records.read_bursts(path)
    assert bursts[1]["code"] == 2 and figures[1]["undershoot_mv"] == pytest.approx(15.1)
    path.write_text(header + good + "1,00010,10,14,15,,0.14,1,0.12,1\n")
    with pytest.raises(MeasurementError):
        records.read_bursts(path)
    path.write_text(header + good + "1,00010,10,14,15,15.1,0.14,yes,0.12,1\n")
    with pytest.raises(MeasurementError):
        records.read_bursts(path)


def test_codestep_figures_need_every_value(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CODESTEP_RUNS", tmp_path)
    with pytest.raises(MeasurementError, match="no transistor codestep run"):
        records.codestep_figures("tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/post.log").write_text("settle_up_us = 0.8794\nsettle_down_us = 1.0733\nsettle_us = 1.0733\n")
    assert records.codestep_figures("tt") == {"settle_up_us": 0.8794, "settle_down_us": 1.0733, "settle_us": 1.0733}
    (tmp_path / "tt/post.log").write_text("settle_up_us = 0.8794\nsettle_us = 1.0733\n")
    with pytest.raises(MeasurementError, match="settle_down_us"):
        records.codestep_figures("tt")
