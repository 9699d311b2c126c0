from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from ldomeas.errors import MeasurementError, RawFileError
from ldomeas.fit import first_order_fit, mirror_lag, settling_tail, slew_rate, step_time_constant
from ldomeas.raw import read_raw

CASES = Path(__file__).resolve().parent / "cases"


def first_order():
    plot = read_raw(CASES / "first_order.raw.txt")[0]
    return np.real(plot.scale), plot.vector("pole"), plot.vector("allpass")


def slew_step():
    plot = read_raw(CASES / "slew_step.raw.txt")[0]
    return np.real(plot.scale), np.real(plot.vector("out"))


# FIRST-ORDER FIT

def test_single_pole_gives_its_gain_and_pole():
    frequency, pole, _ = first_order()
    fit = first_order_fit(frequency, pole)
    assert fit.gain == pytest.approx(10.0, rel=1e-3)
    assert fit.pole_hz == pytest.approx(1e6, rel=1e-3)
    assert fit.zero_hz is None


def test_single_pole_in_a_band_above_the_pole():
    frequency, pole, _ = first_order()
    fit = first_order_fit(frequency, pole, band=(3e6, 100e6))
    assert fit.pole_hz == pytest.approx(1e6, rel=1e-3)


def test_pole_low_in_the_band():
    # An amplifier's output impedance, 40 MOhm with its pole near 22 kHz, read from 1 kHz up
    frequency = np.logspace(3, 7.5, 91)
    fit = first_order_fit(frequency, 4e7 / (1 + 1j * frequency / 22e3), band=(1e3, 30e6))
    assert fit.gain == pytest.approx(4e7, rel=1e-6)
    assert fit.pole_hz == pytest.approx(22e3, rel=1e-6)


def test_pole_low_in_the_band_with_a_zero_at_its_top():
    # The EA's output impedance at 0.5 mA: the reweighted passes alone settled on 352 kOhm and
    # 1.8 MHz, which miss this response by nine tenths.
    frequency = np.geomspace(1e2, 1e9, 141)
    fit = first_order_fit(frequency, 6.5e7 * (1 + 1j * frequency / 3e7) / (1 + 1j * frequency / 9.3e3), band=(1e3, 30e6))
    assert fit.gain == pytest.approx(6.5e7, rel=0.01)
    assert fit.pole_hz == pytest.approx(9.3e3, rel=0.01)
    assert fit.residual < 0.2


def test_all_pass_gives_a_zero_in_the_right_half_plane():
    frequency, _, allpass = first_order()
    fit = first_order_fit(frequency, allpass, zero=True)
    assert fit.gain == pytest.approx(1.0, rel=1e-3)
    assert fit.pole_hz == pytest.approx(2e6, rel=1e-3)
    assert fit.zero_hz == pytest.approx(-2e6, rel=1e-3)


def test_all_pass_is_no_single_pole():
    frequency, _, allpass = first_order()
    with pytest.raises(MeasurementError, match="misses"):
        first_order_fit(frequency, allpass)


def test_growing_response_has_no_stable_pole():
    frequency, pole, _ = first_order()
    with pytest.raises(MeasurementError, match="left half plane"):
        first_order_fit(frequency, np.conj(pole))


def test_garbled_response_fails():
    frequency, pole, _ = first_order()
    garbled = pole.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        first_order_fit(frequency, garbled)
    with pytest.raises(MeasurementError):
        first_order_fit(frequency[::-1], pole)
    with pytest.raises(MeasurementError, match="four points"):
        first_order_fit(frequency, pole, band=(1e9, 2e9))


# STEP FITS

def test_large_step_gives_the_slew_rate():
    time, out = slew_step()
    assert slew_rate(time, out, 100e-9, 195e-9) == pytest.approx(100e6, rel=0.01)


def test_falling_step_gives_a_negative_slew_rate():
    time, out = slew_step()
    assert slew_rate(time, -out, 100e-9, 195e-9) == pytest.approx(-100e6, rel=0.01)


def test_small_step_gives_the_pole():
    time, out = slew_step()
    assert step_time_constant(time, out, 20e-9, 95e-9) == pytest.approx(1e-9, rel=0.02)


def two_part_step(share, slow, fast=0.5e-9):
    time = np.linspace(0, 100e-9, 20001)
    after = np.clip(time - 10e-9, 0, None)
    wave = 1 - (1 - share) * np.exp(-after / fast) - share * np.exp(-after / slow)
    return time, np.where(time > 10e-9, wave, 0.0)


@pytest.mark.parametrize("share, slow", [(0.15, 5e-9), (0.08, 3e-9)])
def test_slow_tail_gives_its_share_and_both_time_constants(share, slow):
    time, wave = two_part_step(share, slow)
    found_share, found_slow, found_fast = settling_tail(time, wave, 10e-9, 95e-9)
    assert found_share == pytest.approx(share, rel=0.02)
    assert found_slow == pytest.approx(slow, rel=0.02)
    assert found_fast == pytest.approx(0.5e-9, rel=0.05)


def test_single_pole_has_no_slow_tail():
    time, out = slew_step()
    with pytest.raises(MeasurementError):
        settling_tail(time, out, 20e-9, 95e-9)


def test_step_without_a_step_fails():
    time, out = slew_step()
    with pytest.raises(MeasurementError, match="does not step"):
        step_time_constant(time, out, 12e-9, 19e-9, window=2e-9)


def test_step_outside_the_record_fails():
    time, out = slew_step()
    with pytest.raises(MeasurementError, match="does not fit"):
        slew_rate(time, out, 100e-9, 300e-9)


def test_truncated_step_file_fails(tmp_path):
    data = (CASES / "slew_step.raw.txt").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "cut.raw")


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "slew_step.raw.txt")


# MIRROR LAG

def mirror(tau, exponent=0.5, switch=1e-9, levels=(16e-6, 47e-6, 16e-6), edges=(1e-6, 4e-6), stop=7e-6):
    """A stepped input through a switch lag and then a mirror whose time constant goes as I^-exponent."""
    high = max(levels)

    def slope(t, state):
        target = levels[int(np.searchsorted(edges, t, side="right"))]
        lagged, current = state
        return [(target - lagged) / switch, (lagged - current) / (tau * (high / current) ** exponent)]

    time = np.linspace(0, stop, 3501)
    solution = integrate.solve_ivp(slope, (0, stop), [levels[0]] * 2, t_eval=time, max_step=5e-9, rtol=1e-9, atol=1e-15)
    return time, solution.y[1]


@pytest.mark.parametrize("tau, exponent, switch", [(120e-9, 0.5, 1e-9), (100e-9, 0.62, 25e-9), (280e-9, 0.3, 10e-9)])
def test_mirror_lag_gives_its_time_constants(tau, exponent, switch):
    time, current = mirror(tau, exponent, switch)
    lag = mirror_lag(time, current, [1e-6, 4e-6])
    assert lag.tau_high == pytest.approx(tau, rel=0.02)
    assert lag.exponent == pytest.approx(exponent, abs=0.02)
    assert lag.tau_switch == pytest.approx(switch, rel=0.1, abs=1e-9)
    assert lag.current_high == pytest.approx(47e-6, rel=1e-3)
    assert lag.tau_low == pytest.approx(tau * (47 / 16) ** exponent, rel=0.03)


def test_mirror_lag_stepping_down_first():
    # The same mirror read from a high start, so that the levels are not taken in one order only
    time, current = mirror(100e-9, 0.62, 25e-9, levels=(47e-6, 16e-6, 47e-6))
    lag = mirror_lag(time, current, [1e-6, 4e-6])
    assert lag.tau_high == pytest.approx(100e-9, rel=0.02)
    assert lag.exponent == pytest.approx(0.62, abs=0.02)
    assert lag.current_low == pytest.approx(16e-6, rel=1e-3)


def test_mirror_that_does_not_step_fails():
    time, current = mirror(150e-9, levels=(16e-6, 16.2e-6, 16e-6))
    with pytest.raises(MeasurementError, match="does not step"):
        mirror_lag(time, current, [1e-6, 4e-6])


def test_mirror_that_does_not_settle_fails():
    time, current = mirror(3e-6)
    with pytest.raises(MeasurementError):
        mirror_lag(time, current, [1e-6, 4e-6])


def test_mirror_with_a_gap_in_its_record_fails():
    time, current = mirror(120e-9)
    current[1000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        mirror_lag(time, current, [1e-6, 4e-6])
