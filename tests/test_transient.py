import numpy as np
import pytest

from ldomeas import MeasurementError, settling_time, undershoot_mv
from ldomeas.transient import step_excursion_mv

STEP = 2e-6


def load_step(dip_volts, steady=3.0, tau=50e-9, points=4001):
    """Output that dips by dip_volts at STEP with a damped shape whose lowest point is exactly the dip."""
    time = np.union1d(np.linspace(0, 6e-6, points), [STEP, STEP + tau])
    after = np.clip(time - STEP, 0, None)
    shape = (after / tau) * np.exp(1 - after / tau)  # peaks at 1 when after = tau
    return time, steady - dip_volts * shape


# UNDERSHOOT

@pytest.mark.parametrize("dip", [0.2, 0.05])
def test_dip_is_positive_in_millivolts(dip):
    time, output = load_step(dip)
    assert undershoot_mv(time, output, STEP) == pytest.approx(dip * 1e3, rel=1e-9)


def test_overshoot_reads_zero():
    time, output = load_step(-0.1)
    assert undershoot_mv(time, output, STEP) == pytest.approx(0, abs=1e-9)


def test_output_that_falls_and_stays_low():
    time, output = load_step(0.1)
    output = np.where(time > STEP + 50e-9, 2.8, output)
    assert undershoot_mv(time, output, STEP) == pytest.approx(200, rel=1e-9)


def test_steady_value_is_taken_before_the_step():
    # A slow drift before the window must not move the reference.
    time, output = load_step(0.15)
    output = output + np.where(time < STEP - 300e-9, 0.5, 0.0)
    assert undershoot_mv(time, output, STEP, before=200e-9) == pytest.approx(150, rel=1e-9)


def test_noisy_steady_value_is_averaged():
    time, output = load_step(0.1)
    ripple = 0.01 * np.sin(2 * np.pi * time / 20e-9)
    before = (time > STEP - 200e-9) & (time < STEP)
    ripple[~before] = 0
    assert undershoot_mv(time, output + ripple, STEP) == pytest.approx(100, abs=0.5)


def test_lowest_point_in_either_order():
    time, output = load_step(0.1)
    later = output - 0.3 * np.exp(-(((time - 5e-6) / 50e-9) ** 2))
    assert undershoot_mv(time, later, STEP) == pytest.approx(300, rel=1e-3)
    assert undershoot_mv(time, later, STEP, after=1e-6) == pytest.approx(100, rel=1e-9)
    earlier = output - 0.3 * np.exp(-(((time - 1e-6) / 50e-9) ** 2))
    assert undershoot_mv(time, earlier, STEP) == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("step, before, after", [(0.1e-6, 200e-9, None), (6e-6, 200e-9, None),
                                                 (2e-6, 200e-9, 5e-6), (2e-6, 0, None)])
def test_undershoot_window_outside_record(step, before, after):
    time, output = load_step(0.1)
    with pytest.raises(MeasurementError):
        undershoot_mv(time, output, step, before=before, after=after)


# SETTLING

def exponential(start, target, edge, tau, end=10e-6, points=20001):
    time = np.linspace(0, end, points)
    after = np.clip(time - edge, 0, None)
    return time, target + (start - target) * np.exp(-after / tau)


@pytest.mark.parametrize("start, target", [(2.0, 3.55), (3.55, 2.0)])
def test_exponential_settling_both_directions(start, target):
    # The error falls to 1% of the target after tau * ln(|step| / (0.01 * target)).
    time, output = exponential(start, target, 1e-6, 300e-9)
    expected = 300e-9 * np.log(abs(target - start) / (0.01 * target))
    assert settling_time(time, output, 1e-6, target) == pytest.approx(expected, rel=1e-3)


def test_edge_time_is_subtracted():
    time, output = exponential(2.0, 3.55, 1e-6, 300e-9)
    early = settling_time(time, output, 1e-6, 3.55)
    late = settling_time(time, output, 0.5e-6, 3.55)
    assert late - early == pytest.approx(0.5e-6, rel=1e-9)


def test_last_exit_counts_not_the_first_entry():
    time, output = exponential(2.0, 3.55, 1e-6, 100e-9)
    ring = 0.1 * np.exp(-(((time - 4e-6) / 100e-9) ** 2))
    settled = settling_time(time, output + ring, 1e-6, 3.55)
    assert 3e-6 < settled < 3.2e-6


def test_tolerance_scales_the_band():
    time, output = exponential(2.0, 3.55, 1e-6, 300e-9)
    one = settling_time(time, output, 1e-6, 3.55, tolerance=0.01)
    two = settling_time(time, output, 1e-6, 3.55, tolerance=0.02)
    assert one - two == pytest.approx(300e-9 * np.log(2), rel=1e-3)


def test_already_settled_reads_zero():
    time, output = exponential(3.551, 3.55, 1e-6, 300e-9)
    assert settling_time(time, output, 1e-6, 3.55) == 0.0


def test_never_settles():
    time, output = exponential(2.0, 3.55, 1e-6, 3e-6)
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(time, output, 1e-6, 3.55)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "edge"])
def test_garbled_waveform(damage):
    time, output = exponential(2.0, 3.55, 1e-6, 300e-9)
    edge = 1e-6
    if damage == "nan":
        output[100] = np.nan
    elif damage == "short":
        output = output[:-1]
    elif damage == "backwards":
        time = time[::-1]
    else:
        edge = 20e-6
    with pytest.raises(MeasurementError):
        settling_time(time, output, edge, 3.55)
    if damage != "edge":
        with pytest.raises(MeasurementError):
            undershoot_mv(time, output, 5e-6)


# STEP EXCURSION

def code_edge(start, end, edge=2e-6, tau=200e-9, bump=0.0, bump_at=2.3e-6):
    time = np.linspace(0, 4e-6, 8001)
    after = np.clip(time - edge, 0, None)
    wave = end + (start - end) * np.exp(-after / tau)
    return time, wave + bump * np.exp(-(((time - bump_at) / 30e-9) ** 2))


@pytest.mark.parametrize("start, end", [(2.75, 2.80), (2.80, 2.75)])
def test_clean_step_has_no_excursion(start, end):
    time, wave = code_edge(start, end)
    excursion, before, after = step_excursion_mv(time, wave, 2e-6, 4e-6)
    assert excursion == pytest.approx(0.0, abs=1e-3)
    assert before == pytest.approx(start, abs=1e-9)
    assert after == pytest.approx(end, abs=1e-5)


@pytest.mark.parametrize("start, end", [(2.75, 2.80), (2.80, 2.75)])
def test_dip_below_both_levels(start, end):
    # The bump sits where the exponential has settled to within 1 uV, so the dip is read from 2.75 V.
    time, wave = code_edge(start, end, tau=20e-9, bump=-0.3, bump_at=3e-6)
    excursion, _, _ = step_excursion_mv(time, wave, 2e-6, 3.8e-6)
    assert excursion == pytest.approx(300 - 50 * (start < end), abs=0.1)


@pytest.mark.parametrize("start, end", [(2.75, 2.80), (2.80, 2.75)])
def test_peak_above_both_levels(start, end):
    time, wave = code_edge(start, end, tau=20e-9, bump=0.2, bump_at=3e-6)
    excursion, _, _ = step_excursion_mv(time, wave, 2e-6, 3.8e-6)
    assert excursion == pytest.approx(200 - 50 * (start > end), abs=0.1)


@pytest.mark.parametrize("edge, end", [(0.05e-6, 2e-6), (2e-6, 5e-6), (2e-6, 2.05e-6)])
def test_step_window_outside_record(edge, end):
    time, wave = code_edge(2.0, 2.05)
    with pytest.raises(MeasurementError):
        step_excursion_mv(time, wave, edge, end)
