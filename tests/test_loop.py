from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ldomeas import MeasurementError, margins, read_raw, read_tian, tian_return_ratio

CASES = Path(__file__).parent / "cases"
RC_LOOP = CASES / "tian_rc_loop.raw.txt"


# KNOWN-ANSWER LOOP
# Element values of tests/cases/tian_rc_loop.cir.

def rc_loop(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    driven = 10e3 / (1 + s * 10e3 * 0.3e-12)
    driving = 20e3 / (1 + s * 20e3 * 0.5e-12)
    first = 0.1e-3 * 100e3 / (1 + s * 100e3 * 16e-12)
    second = 1e-3 * 1e3 / (1 + s * 1e3 * 2.65e-12)
    return first * second * 1.5e-3 * driven * driving / (driven + driving)


def rc_loop_exact():
    crossover = brentq(lambda f: abs(rc_loop(f)) - 1, 1e6, 1e8, xtol=1e-3)
    phase_margin = 180 + np.degrees(np.angle(rc_loop(crossover)))
    phase180 = brentq(lambda f: np.angle(rc_loop(f)), 1e7, 1e9, xtol=1e-3)
    return crossover, phase_margin, -20 * np.log10(abs(rc_loop(phase180)))


def rc_vectors():
    plot = read_raw(RC_LOOP)[0]
    names = ("tian_vx_v", "tian_vy_v", "tian_ip_v", "tian_vx_i", "tian_vy_i", "tian_ip_i")
    return np.real(plot.scale), [plot.vector(name) for name in names]


def test_tian_matches_the_written_loop_gain():
    frequency, ratio = read_tian(RC_LOOP)
    assert len(frequency) == 71
    assert np.max(np.abs(ratio / rc_loop(frequency) - 1)) < 1e-6


def test_case_is_bilateral():
    # Either injection alone is far from the loop gain, so the combination is what the test checks.
    frequency, (vx_v, vy_v, _, _, _, ip_i) = rc_vectors()
    voltage_ratio = -vy_v / vx_v
    current_ratio = -(1 + ip_i) / ip_i
    exact = rc_loop(frequency)
    assert np.max(np.abs(voltage_ratio / exact - 1)) > 0.4
    assert np.max(np.abs(current_ratio / exact - 1)) > 0.4


def test_flipped_current_sign_is_caught():
    frequency, (vx_v, vy_v, ip_v, vx_i, vy_i, ip_i) = rc_vectors()
    wrong = tian_return_ratio(vx_v, vy_v, ip_v, vx_i, vy_i, -ip_i)
    assert np.max(np.abs(wrong / rc_loop(frequency) - 1)) > 0.1


def test_swapped_runs_are_caught():
    _, (vx_v, vy_v, ip_v, vx_i, vy_i, ip_i) = rc_vectors()
    with pytest.raises(MeasurementError, match="voltage run"):
        tian_return_ratio(vx_i, vy_i, ip_i, vx_v, vy_v, ip_v)
    with pytest.raises(MeasurementError, match="voltage run"):
        tian_return_ratio(vy_v, vx_v, ip_v, vx_i, vy_i, ip_i)
    with pytest.raises(MeasurementError, match="current run"):
        tian_return_ratio(vx_v, vy_v, ip_v, vx_v, vy_v, ip_i)


def test_rc_loop_margins():
    crossover, phase_margin, gain_margin = rc_loop_exact()
    loop = margins(*read_tian(RC_LOOP))
    assert len(loop.unity) == 1
    assert loop.crossover == pytest.approx(crossover, rel=0.01)
    assert loop.phase_margin == pytest.approx(phase_margin, abs=0.5)
    assert len(loop.phase180) == 1
    assert loop.gain_margin == pytest.approx(gain_margin, abs=0.5)


# PIECEWISE LOOP GAINS
# Gain in dB and phase are straight in log frequency between corners, so interpolation is exact.

def piecewise(corners_hz, gain_db, phase_deg, points_per_decade=20):
    log_corners = np.log10(corners_hz)
    frequency = np.logspace(log_corners[0], log_corners[-1], int(round((log_corners[-1] - log_corners[0]) * points_per_decade)) + 1)
    frequency = np.union1d(frequency, corners_hz)
    gain = np.interp(np.log10(frequency), log_corners, gain_db)
    phase = np.interp(np.log10(frequency), log_corners, phase_deg)
    return frequency, 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def test_single_crossing_exact():
    frequency, ratio = piecewise([1e3, 1e5, 1e8], [40, 0, -60], [-90, -120, -270])
    loop = margins(frequency, ratio)
    assert [crossing.frequency for crossing in loop.unity] == pytest.approx([1e5], rel=1e-9)
    assert loop.phase_margin == pytest.approx(60, abs=1e-9)
    # -180 deg lies 0.4 of the way from 1e5 to 1e8 in log frequency, at -24 dB.
    assert loop.phase180[0].frequency == pytest.approx(10 ** 6.2, rel=1e-9)
    assert loop.gain_margin == pytest.approx(24, abs=1e-9)


@pytest.mark.parametrize("phases, expected", [
    ([-80, -100, -150, -130, -200], [260 / 3, 55, 35]),
    ([-80, -150, -100, -160, -200], [160 / 3, 55, 65]),
    ([-80, -170, -170, -100, -200], [40, 10, 27.5]),
])
def test_every_crossing_and_the_lowest(phases, expected):
    # Unity crossings at 10^(3 + 2/3), 10^4.5 and 10^5.5 Hz.
    frequency, ratio = piecewise([1e3, 1e4, 1e5, 1e7, 1e8], [20, -10, 10, -30, -50], phases)
    loop = margins(frequency, ratio)
    crossings = [crossing.frequency for crossing in loop.unity]
    assert crossings == pytest.approx([10 ** (3 + 2 / 3), 10 ** 4.5, 10 ** 5.5], rel=1e-9)
    assert loop.crossover == pytest.approx(10 ** 5.5, rel=1e-9)
    assert [crossing.margin for crossing in loop.unity] == pytest.approx(expected, abs=1e-9)
    assert loop.phase_margin == pytest.approx(min(expected), abs=1e-9)


def test_gain_margin_skips_crossings_above_0db():
    # Conditionally stable: the phase passes -180 deg twice above 0 dB before it falls through it at -12 dB.
    frequency, ratio = piecewise([1e2, 1e3, 1e4, 1e6, 1e8], [40, 20, 8, -32, -72], [-60, -220, -100, -260, -300])
    loop = margins(frequency, ratio)
    assert loop.phase_margin == pytest.approx(48, abs=1e-9)
    assert len(loop.phase180) == 1
    assert loop.phase180[0].frequency == pytest.approx(1e5, rel=1e-9)
    assert loop.gain_margin == pytest.approx(12, abs=1e-9)


@pytest.mark.parametrize("gains, expected", [([-10, -40, -60], [5, 25, 50]), ([-50, -30, -6], [25, 40, 18])])
def test_lowest_gain_margin_in_both_orders(gains, expected):
    # The phase crosses -180 deg halfway along each of the last three decades.
    frequency, ratio = piecewise([1e3, 1e5, 1e6, 1e7, 1e8], [40, 0] + gains, [-90, -150, -210, -150, -210])
    loop = margins(frequency, ratio)
    assert [crossing.margin for crossing in loop.phase180] == pytest.approx(expected, abs=1e-9)
    assert loop.gain_margin == pytest.approx(min(expected), abs=1e-9)
    assert loop.phase_margin == pytest.approx(30, abs=1e-9)


def test_unstable_loop_has_negative_margin():
    frequency, ratio = piecewise([1e3, 1e5, 1e8], [40, 0, -60], [-90, -200, -270])
    assert margins(frequency, ratio).phase_margin == pytest.approx(-20, abs=1e-9)


# BAD INPUT

def test_no_unity_crossing():
    frequency, ratio = piecewise([1e3, 1e8], [-3, -60], [-10, -200])
    with pytest.raises(MeasurementError, match="never crosses 0 dB"):
        margins(frequency, ratio)


def test_no_gain_margin_crossing():
    frequency, ratio = piecewise([1e3, 1e8], [40, -60], [-90, -170])
    with pytest.raises(MeasurementError, match="-180"):
        margins(frequency, ratio).gain_margin


@pytest.mark.parametrize("damage", ["reverse", "short", "zero", "nan", "negative"])
def test_garbled_sweep(damage):
    frequency, ratio = piecewise([1e3, 1e5, 1e8], [40, 0, -60], [-90, -120, -270])
    if damage == "reverse":
        frequency = frequency[::-1]
    elif damage == "short":
        ratio = ratio[:-1]
    elif damage == "zero":
        ratio[5] = 0
    elif damage == "nan":
        ratio[5] = np.nan
    else:
        frequency = frequency - 2e3
    with pytest.raises(MeasurementError):
        margins(frequency, ratio)


def test_tian_file_without_a_vector(tmp_path):
    data = RC_LOOP.read_bytes().replace(b"v(tian_vy_i)", b"v(tian_vz_i)")
    path = tmp_path / "tian.raw"
    path.write_bytes(data)
    with pytest.raises(MeasurementError, match="tian_vy_i"):
        read_tian(path)
