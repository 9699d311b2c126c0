import numpy as np

from ldomeas.errors import MeasurementError
from ldomeas.transient import _mean, _waveform, settling_time, undershoot_mv


def code_target(code):
    """VOUT that a code sets, 2.0 V + 50 mV x code."""
    if not 0 <= code <= 31:
        raise MeasurementError(f"code {code} is outside 0 to 31")
    return 2.0 + 0.05 * code


def walk(start, targets, first, hold):
    """Code edges of a walk from `start` out to each target and back, one hold apart, as (time, from, to)."""
    if hold <= 0 or not targets:
        raise MeasurementError("a walk needs a positive hold and one target or more")
    edges = []
    for index, target in enumerate(targets):
        edges.append((first + 2 * index * hold, start, target))
        edges.append((first + (2 * index + 1) * hold, target, start))
    return edges


def _band_end(time, vout, target, end, band):
    """Distance of VOUT outside +-band around target at `end`, 0 when inside."""
    return max(abs(np.interp(end, time, vout) - target) - band, 0.0)


def _window_settling(time, vout, edge, end, target, tolerance):
    keep = time <= end
    window_time = np.append(time[keep], end) if time[keep][-1] < end else time[keep]
    window_vout = np.interp(window_time, time, vout)
    return settling_time(window_time, window_vout, edge, target, tolerance)


def edge_settling(time, vout, edges, end, tolerance=0.01, steady=0.1):
    """Settling of VOUT after each code edge to within `tolerance` of the new code's target, in s.

    Each edge is read up to the next one, the last up to `end`. At the close of every window, and
    at the first edge, VOUT must lie inside the band and have moved less than `steady` times the
    band over the last quarter of the window, because each edge is taken to start from a settled
    output. A window that closes outside the band, or still moving, raises.
    """
    time, vout = _waveform(time, vout)
    moments = [edge[0] for edge in edges] + [end]
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MeasurementError("code edges must rise in time and end before the record's end")
    if moments[0] <= time[0] or end > time[-1]:
        raise MeasurementError(f"edges from {moments[0]:.4g} to {end:.4g} s do not fit the record "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")

    windows = [(time[0], moments[0], edges[0][1])] + [(edge[0], close, edge[2]) for edge, close in zip(edges, moments[1:])]
    for opening, close, code in windows:
        target = code_target(code)
        band = tolerance * target
        quarter = (close - opening) / 4
        window = min(100e-9, quarter)
        drift = abs(_mean(time, vout, close - window, close) - _mean(time, vout, close - quarter - window, close - quarter))
        if _band_end(time, vout, target, close, band) > 0 or drift > steady * band:
            raise MeasurementError(
                f"VOUT has not settled at code {code:05b} by {close:.4g} s "
                f"({np.interp(close, time, vout):.4f} V against {target:.4f} V, drift {drift * 1e3:.3f} mV)"
            )
    return [_window_settling(time, vout, edge[0], close, code_target(edge[2]), tolerance)
            for edge, close in zip(edges, moments[1:])]


def _settled_level(time, vout, opening, close, band, steady):
    """Level at the close of a window, or None when VOUT still moves there by more than steady x band."""
    quarter = (close - opening) / 4
    window = min(100e-9, quarter)
    level = _mean(time, vout, close - window, close)
    drift = abs(level - _mean(time, vout, close - quarter - window, close - quarter))
    return level if drift <= steady * band else None


def burst_figures(time, vout, bursts, end, tolerance=0.001, steady=0.1):
    """Undershoot and settling of each burst of a pattern.

    A burst is a dict with its code, the time `change` at which that code is applied, and the
    load edges `step` (up) and `release` (down). VOUT must hold still before the step, and the
    undershoot is read from the step to the release. The settling after the step is read up to the release, and after the release up to
    the next burst's code change (or `end`), to within `tolerance` of the code's target around
    the level that VOUT holds at the close of that window. A window at whose close VOUT still
    moves by more than `steady` times the band, or lies outside the band, leaves its edge
    unsettled, with the whole window as its settling.
    """
    time, vout = _waveform(time, vout)
    moments = [moment for burst in bursts for moment in (burst["change"], burst["step"], burst["release"])] + [end]
    if not bursts or any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MeasurementError("each burst's code change, step and release must follow the last burst in time")
    if moments[0] < time[0] or end > time[-1]:
        raise MeasurementError(f"bursts from {moments[0]:.4g} to {end:.4g} s do not fit the record "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")

    found = []
    closes = [burst["change"] for burst in bursts[1:]] + [end]
    for burst, close in zip(bursts, closes):
        # Each burst is read from its own stretch of the record, which can hold millions of points.
        first = max(np.searchsorted(time, burst["change"]) - 1, 0)
        last = min(np.searchsorted(time, close) + 1, len(time))
        stretch_time, stretch_vout = time[first:last], vout[first:last]

        band = tolerance * code_target(burst["code"])
        if _settled_level(stretch_time, stretch_vout, burst["change"], burst["step"], band, steady) is None:
            raise MeasurementError(f"VOUT still moves from the code change at {burst['change']:.4g} s when the load steps "
                                   f"at {burst['step']:.4g} s, so no undershoot can be read")
        figures = {"undershoot_mv": undershoot_mv(stretch_time, stretch_vout, burst["step"], after=burst["release"] - burst["step"])}
        for name, edge, stop in (("step", burst["step"], burst["release"]), ("release", burst["release"], close)):
            level = _settled_level(stretch_time, stretch_vout, edge, stop, band, steady)
            settled = level is not None and _band_end(stretch_time, stretch_vout, level, stop, band) == 0
            figures[f"{name}_settled"] = settled
            figures[f"settle_{name}"] = (_window_settling(stretch_time, stretch_vout, edge, stop, level, band / abs(level))
                                         if settled else stop - edge)
        found.append(figures)
    return found


def worst(values):
    """Index and value of the largest entry; a missing or non-finite entry raises."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("a worst case needs finite values")
    index = int(np.argmax(values))
    return index, float(values[index])
