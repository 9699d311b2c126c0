from pathlib import Path

import numpy as np
import pytest

from ldomeas import MeasurementError, RawFileError, read_raw
from ldomeas.patterns import burst_figures, code_target, edge_settling, walk, worst

CASES = Path(__file__).parent / "cases"
WALK = CASES / "code_walk.raw.txt"
BURSTS = CASES / "burst_pattern.raw.txt"

# code_walk.cir: 200 ns lag, 5 ns edges, hold 2 us
LAG, EDGE = 200e-9, 5e-9
# burst_pattern.cir: load high-passed with 100 ns behind 100 ns edges, 10 mV per mA
DIP_TAU, RAMP = 100e-9, 100e-9
PATTERN = [{"code": 31, "change": 1e-6, "step": 2e-6, "release": 4e-6, "load": 1.0},
           {"code": 0, "change": 5e-6, "step": 6e-6, "release": 8e-6, "load": 2.0},
           {"code": 10, "change": 9e-6, "step": 10e-6, "release": 12e-6, "load": 1.5}]


def waveform(path):
    plot = read_raw(path)[0]
    return np.real(plot.scale), np.real(plot.vector("vout"))


def walk_edges():
    # Edges are read where the pins cross half their swing, half-way up the 5 ns edge.
    return [(moment + EDGE / 2, before, after) for moment, before, after in walk(0, [31, 10], 1e-6, 2e-6)]


def lag_settling(before, after):
    """Settling of a first-order lag after a ramp of EDGE, from the ramp's middle, to 1% of the new target."""
    stretch = LAG / EDGE * (np.exp(EDGE / LAG) - 1)
    return LAG * np.log(abs(code_target(after) - code_target(before)) * stretch / (0.01 * code_target(after))) - EDGE / 2


def dip_peak(burst):
    return 10e-3 * burst["load"] * DIP_TAU / RAMP * (1 - np.exp(-RAMP / DIP_TAU))


def dip_settling(burst):
    return RAMP + DIP_TAU * np.log(dip_peak(burst) / (0.001 * code_target(burst["code"])))


# CODE WALK

def test_code_target_and_range():
    assert code_target(0) == pytest.approx(2.0)
    assert code_target(31) == pytest.approx(3.55)
    with pytest.raises(MeasurementError):
        code_target(32)


def test_walk_goes_out_and_back():
    edges = walk(3, [7, 1], 1e-6, 2e-6)
    assert [moment for moment, _, _ in edges] == pytest.approx([1e-6, 3e-6, 5e-6, 7e-6])
    assert [(before, after) for _, before, after in edges] == [(3, 7), (7, 3), (3, 1), (1, 3)]
    with pytest.raises(MeasurementError):
        walk(3, [], 1e-6, 2e-6)


def test_walk_settling_known_answer():
    time, vout = waveform(WALK)
    found = edge_settling(time, vout, walk_edges(), 9e-6)
    expected = [lag_settling(before, after) for _, before, after in walk_edges()]
    assert found == pytest.approx(expected, abs=1e-9)
    # Up and down through the same span differ, because the band is 1% of the new target.
    assert found[1] - found[0] == pytest.approx(LAG * np.log(3.55 / 2.0), abs=1e-9)


def test_walk_with_a_wrong_target_fails():
    time, vout = waveform(WALK)
    edges = walk_edges()
    edges[2] = (edges[2][0], 0, 20)
    with pytest.raises(MeasurementError, match="not settled at code 10100"):
        edge_settling(time, vout, edges, 9e-6)


def test_walk_with_a_short_hold_fails():
    # The last window closes 300 ns after its edge, before the lag has settled.
    time, vout = waveform(WALK)
    edges = walk_edges()
    with pytest.raises(MeasurementError, match="not settled"):
        edge_settling(time, vout, edges, edges[-1][0] + 300e-9)


@pytest.mark.parametrize("end", [9.5e-6, 6e-6])
def test_walk_outside_the_record_fails(end):
    time, vout = waveform(WALK)
    with pytest.raises(MeasurementError):
        edge_settling(time, vout, walk_edges(), end)


# WRITE BURSTS

def test_burst_known_answers():
    time, vout = waveform(BURSTS)
    found = burst_figures(time, vout, PATTERN, 14e-6)
    for burst, figures in zip(PATTERN, found):
        assert figures["undershoot_mv"] == pytest.approx(dip_peak(burst) * 1e3, rel=2e-3)
        assert figures["step_settled"] and figures["release_settled"]
        assert figures["settle_step"] == pytest.approx(dip_settling(burst), abs=1e-9)
        assert figures["settle_release"] == pytest.approx(dip_settling(burst), abs=1e-9)


def test_burst_worst_is_the_deepest_in_either_order():
    time, vout = waveform(BURSTS)
    found = burst_figures(time, vout, PATTERN, 14e-6)
    dips = [figures["undershoot_mv"] for figures in found]
    assert worst(dips)[0] == 1
    assert worst(dips[::-1])[0] == 1
    settling = [figures["settle_step"] for figures in found]
    assert worst(settling)[0] == 1
    assert worst(settling[::-1])[0] == 1


def test_release_cut_short_is_unsettled():
    # The record is read only 150 ns past the last release, while VOUT still recovers.
    time, vout = waveform(BURSTS)
    last = burst_figures(time, vout, PATTERN, 12.15e-6)[-1]
    assert not last["release_settled"]
    assert last["settle_release"] == pytest.approx(150e-9)
    assert last["step_settled"]


def test_step_on_a_moving_output_fails():
    # A burst declared to step 150 ns after the first release finds VOUT still recovering.
    time, vout = waveform(BURSTS)
    early = [PATTERN[0], {"code": 31, "change": 4.05e-6, "step": 4.15e-6, "release": 4.5e-6}]
    with pytest.raises(MeasurementError, match="still moves"):
        burst_figures(time, vout, early, 5e-6)


@pytest.mark.parametrize("damage", ["order", "late", "empty"])
def test_burst_pattern_that_does_not_fit_fails(damage):
    time, vout = waveform(BURSTS)
    pattern = [dict(burst) for burst in PATTERN]
    end = 14e-6
    if damage == "order":
        pattern[1]["step"] = pattern[1]["release"] + 1e-7
    elif damage == "late":
        end = 15e-6
    else:
        pattern = []
    with pytest.raises(MeasurementError):
        burst_figures(time, vout, pattern, end)


def test_worst_of_nothing_or_a_missing_value_fails():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, np.nan, 3.0])


# GARBLED AND MISSING INPUTS

@pytest.mark.parametrize("case", [WALK, BURSTS])
def test_truncated_case_fails(case, tmp_path):
    text = case.read_text()
    cut = tmp_path / case.name
    cut.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_missing_case_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "code_walk.raw.txt")


def test_garbled_waveform_fails():
    time, vout = waveform(WALK)
    vout = vout.copy()
    vout[len(vout) // 2] = np.nan
    with pytest.raises(MeasurementError):
        edge_settling(time, vout, walk_edges(), 9e-6)
