from dataclasses import dataclass

import numpy as np

from ldomeas.errors import MeasurementError
from ldomeas.raw import read_raw

TIAN_VECTORS = ("tian_vx_v", "tian_vy_v", "tian_ip_v", "tian_vx_i", "tian_vy_i", "tian_ip_i")


@dataclass
class Crossing:
    frequency: float  # Hz
    margin: float  # deg for a unity crossing, dB for a -180 deg crossing


@dataclass
class Margins:
    unity: list  # every 0 dB crossing, lowest frequency first
    phase180: list  # every -180 deg crossing below 0 dB

    @property
    def phase_margin(self):
        return min(crossing.margin for crossing in self.unity)

    @property
    def crossover(self):
        return self.unity[-1].frequency

    @property
    def gain_margin(self):
        if not self.phase180:
            raise MeasurementError("the phase never crosses -180 deg below 0 dB within the sweep")
        return min(crossing.margin for crossing in self.phase180)


def tian_return_ratio(vx_v, vy_v, ip_v, vx_i, vy_i, ip_i):
    """Return ratio from the voltage run (VPRB ac 1) and the current run (IPRB ac 1)."""
    vx_v, vy_v, vx_i, vy_i, ip_i = (np.asarray(vector, dtype=complex) for vector in (vx_v, vy_v, vx_i, vy_i, ip_i))

    # Check the injections, to catch runs written in the wrong order or a probe turned round.
    if np.max(np.abs(vx_v - vy_v - 1)) > 1e-6 * max(np.max(np.abs(vx_v)), 1):
        raise MeasurementError("v(X) - v(Y) of the voltage run is not the 1 V injected")
    if np.max(np.abs(vx_i - vy_i)) > 1e-6 * max(np.max(np.abs(vx_i)), 1e-12):
        raise MeasurementError("v(X) and v(Y) of the current run differ, so VPRB was not at ac 0")

    if np.any(vx_v == 0) or np.any(ip_i == 0):
        raise MeasurementError("v(X) of the voltage run or i(VPRB) of the current run is zero")
    voltage_ratio = -vy_v / vx_v
    current_ratio = -(1 + ip_i) / ip_i
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero, so the probe runs do not combine")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_tian(path):
    """Frequency and return ratio from a raw file written with the six tian_* vectors."""
    plots = read_raw(path)
    for plot in reversed(plots):
        if all(plot.has(name) for name in TIAN_VECTORS):
            frequency = np.real(plot.scale)
            if plot.names[0].lower() != "frequency":
                raise MeasurementError(f"{path}: the Tian vectors are not over frequency")
            return frequency, tian_return_ratio(*(plot.vector(name) for name in TIAN_VECTORS))
    missing = [name for name in TIAN_VECTORS if not plots[-1].has(name)]
    raise MeasurementError(f"{path}: no plot holds all six Tian vectors (missing {', '.join(missing)})")


def margins(frequency, ratio):
    """Phase margin at every 0 dB crossing and gain margin at every -180 deg crossing below 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or len(frequency) < 2:
        raise MeasurementError("frequency and loop gain must be equal-length vectors of two points or more")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if np.any(ratio == 0) or not np.all(np.isfinite(ratio)):
        raise MeasurementError("loop gain holds zero or non-finite points")

    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # UNITY CROSSINGS
    unity = []
    for index in np.nonzero(np.diff(np.sign(gain_db)) != 0)[0]:
        if gain_db[index] == 0 and index > 0:
            continue
        fraction = _fraction(gain_db[index], gain_db[index + 1], 0.0)
        at_crossing = _between(phase, index, fraction)
        unity.append(Crossing(10 ** _between(log_frequency, index, fraction), _wrap(at_crossing + 180)))
    if not unity:
        raise MeasurementError(
            f"the loop gain never crosses 0 dB between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz "
            f"(it runs from {gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)"
        )

    # -180 DEG CROSSINGS
    phase180 = []
    turns = np.floor((phase + 180) / 360)
    for index in np.nonzero(np.diff(turns) != 0)[0]:
        level = -180 + 360 * max(turns[index], turns[index + 1])
        fraction = _fraction(phase[index], phase[index + 1], level)
        gain_at = _between(gain_db, index, fraction)
        if gain_at < 0:
            phase180.append(Crossing(10 ** _between(log_frequency, index, fraction), -gain_at))

    return Margins(unity, phase180)


def _fraction(start, end, level):
    return 0.0 if end == start else (level - start) / (end - start)


def _between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def _wrap(angle):
    return (angle + 180) % 360 - 180
