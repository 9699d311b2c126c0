import numpy as np

from ldomeas.errors import MeasurementError


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal must be equal-length vectors of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise from point to point")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds points that are not finite")
    return time, signal


def undershoot_mv(time, signal, step_time, before=200e-9, after=None):
    """Steady value before a load step minus the lowest value after it, in mV (a dip is positive).

    The steady value is the time average over the window `before` ahead of the step, and the
    minimum is searched from the step to `after` past it, or to the end of the record.
    """
    time, signal = _waveform(time, signal)
    start = step_time - before
    end = time[-1] if after is None else step_time + after
    if before <= 0 or start < time[0] or step_time >= time[-1] or end > time[-1]:
        raise MeasurementError(
            f"windows {start:.3g} to {step_time:.3g} s and {step_time:.3g} to {end:.3g} s "
            f"are not inside the record ({time[0]:.3g} to {time[-1]:.3g} s)"
        )

    grid = np.union1d(time[(time > start) & (time < step_time)], [start, step_time])
    level = np.interp(grid, time, signal)
    steady = np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / before

    inside = (time >= step_time) & (time <= end)
    lowest = min(np.interp(step_time, time, signal), np.interp(end, time, signal))
    if np.any(inside):
        lowest = min(lowest, signal[inside].min())
    return (steady - lowest) * 1e3


def settling_time(time, signal, edge_time, target, tolerance=0.01):
    """Time from the input edge to the last exit from a band of +-tolerance x target.

    A signal that is inside the band from the edge on settles in zero time. One that is still
    outside at the end of the record raises.
    """
    time, signal = _waveform(time, signal)
    if not time[0] <= edge_time < time[-1]:
        raise MeasurementError(f"edge at {edge_time:.3g} s lies outside the record ({time[0]:.3g} to {time[-1]:.3g} s)")
    half_band = abs(target) * tolerance
    if half_band == 0:
        raise MeasurementError("a zero target gives no band")

    grid = np.union1d(time[time > edge_time], [edge_time])
    values = np.interp(grid, time, signal)
    error = values - target
    outside = np.nonzero(np.abs(error) > half_band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasurementError(
            f"signal is still {error[-1]:+.4g} from the target {target:.4g} at the end of the record"
        )

    # Interpolate to where the error meets the edge of the band it left from.
    bound = np.copysign(half_band, error[last])
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    return grid[last] + fraction * (grid[last + 1] - grid[last]) - edge_time


def step_excursion_mv(time, signal, edge_time, end_time, window=100e-9):
    """Largest excursion outside the span of the settled levels on either side of a step, in mV.

    The level before the step is the average over `window` up to `edge_time`, the level after
    it the average over `window` up to `end_time`. A signal that stays between the two reads 0.
    """
    time, signal = _waveform(time, signal)
    if window <= 0 or edge_time - window < time[0] or end_time > time[-1] or end_time - window <= edge_time:
        raise MeasurementError(
            f"step from {edge_time:.4g} to {end_time:.4g} s with a {window:.3g} s window "
            f"does not fit the record ({time[0]:.4g} to {time[-1]:.4g} s)"
        )
    before = _mean(time, signal, edge_time - window, edge_time)
    after = _mean(time, signal, end_time - window, end_time)
    # The end point is left out, because the next step may start exactly there.
    inside = (time > edge_time) & (time < end_time)
    values = np.concatenate([signal[inside], np.interp([edge_time], time, signal)])
    above = values.max() - max(before, after)
    below = min(before, after) - values.min()
    return max(above, below, 0.0) * 1e3, before, after


def _mean(time, signal, start, end):
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    level = np.interp(grid, time, signal)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (end - start)
