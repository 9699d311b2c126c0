from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from ldomeas.errors import MeasurementError


@dataclass
class FirstOrder:
    """H(s) = gain * (1 + s / (2 pi zero_hz)) / (1 + s / (2 pi pole_hz)); zero_hz is None for a pure pole."""

    gain: float
    pole_hz: float
    zero_hz: float | None
    residual: float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        numerator = 1 if self.zero_hz is None else 1 + s / (2 * np.pi * self.zero_hz)
        return self.gain * numerator / (1 + s / (2 * np.pi * self.pole_hz))


def _response(frequency, response, band):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError("frequency and response must be equal-length vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("the response holds points that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise from point to point")
    if band is not None:
        keep = (frequency >= band[0]) & (frequency <= band[1])
        frequency, response = frequency[keep], response[keep]
    if len(frequency) < 4:
        raise MeasurementError("a first-order fit needs four points or more in its band")
    if np.any(np.abs(response) == 0):
        raise MeasurementError("the response is zero at some frequency")
    return frequency, response


def first_order_fit(frequency, response, band=None, zero=False):
    """Fit one pole, and a real zero of either sign if asked, to a complex response.

    The fit is linear in gain, gain/zero and 1/pole, and is reweighted until 1/pole settles, so
    that it minimises the relative error. It raises when the pole is not in the left half plane or
    when the fit misses the data by more than a fifth.
    """
    frequency, response = _response(frequency, response, band)
    omega = 2 * np.pi * frequency
    inverse_pole = 0.0
    # From a start with no pole, a response whose pole lies low in the band takes a few tens of passes.
    for _ in range(100):
        previous = inverse_pole
        weight = 1 / np.abs(response * (1 + 1j * omega * inverse_pole))
        # Unknowns: gain, 1/pole and, with a zero, gain/zero.
        real_rows = [np.ones_like(omega), omega * response.imag]
        imaginary_rows = [np.zeros_like(omega), -omega * response.real]
        if zero:
            real_rows.append(np.zeros_like(omega))
            imaginary_rows.append(omega)
        matrix = np.vstack([np.column_stack(real_rows) * weight[:, None], np.column_stack(imaginary_rows) * weight[:, None]])
        target = np.concatenate([response.real * weight, response.imag * weight])
        # Columns are normalised, because gain and 1/pole differ by many decades.
        norms = np.linalg.norm(matrix, axis=0)
        if np.any(norms == 0):
            raise MeasurementError("the response carries no information on the fit")
        solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
        solution = solution / norms
        inverse_pole = solution[1]
        if abs(inverse_pole - previous) <= 1e-9 * abs(inverse_pole):
            break
    gain = solution[0]
    if not np.isfinite(inverse_pole) or inverse_pole <= 0 or gain == 0:
        raise MeasurementError("the response has no pole in the left half plane")
    # The reweighted passes can settle on a point that is not the least relative error, as they
    # do for a pole a decade into a band that spans four and a half: the EA's output impedance at
    # 0.5 mA read 352 kOhm with a pole at 1.8 MHz there, against 65 MOhm and 9.3 kHz that miss the
    # data by a tenth. For a given pole the relative error is linear in gain and gain/zero, so the
    # pole is searched over a grid across the band and refined, and the better of the two is kept.
    best = _relative_error(omega, response, inverse_pole, zero)
    grid = np.geomspace(0.01 / omega[-1], 100 / omega[0], 241)
    errors = [_relative_error(omega, response, tau, zero)[0] for tau in grid]
    index = int(np.argmin(errors))
    bounds = np.log(grid[max(index - 1, 0)]), np.log(grid[min(index + 1, len(grid) - 1)])
    refined = optimize.minimize_scalar(lambda u: _relative_error(omega, response, np.exp(u), zero)[0],
                                       bounds=bounds, method="bounded", options={"xatol": 1e-6})
    candidate = _relative_error(omega, response, float(np.exp(refined.x)), zero)
    if candidate[0] < best[0]:
        best = candidate
    _, inverse_pole, solution = best
    gain = solution[0]
    if gain == 0:
        raise MeasurementError("the response has no pole in the left half plane")
    zero_hz = None
    if zero:
        if solution[1] == 0:
            raise MeasurementError("the fitted zero lies at infinity; fit a pure pole instead")
        zero_hz = gain / solution[1] / (2 * np.pi)
    fit = FirstOrder(gain, 1 / inverse_pole / (2 * np.pi), zero_hz, 0.0)
    fit.residual = float(np.sqrt(np.mean(np.abs(fit.response(frequency) / response - 1) ** 2)))
    if fit.residual > 0.2:
        raise MeasurementError(f"a first-order response misses the data by {100 * fit.residual:.0f}% rms")
    return fit


def _relative_error(omega, response, inverse_pole, zero):
    """Rms relative error of the best gain (and gain/zero) for one pole, the pole, and the solution."""
    denominator = (1 + 1j * omega * inverse_pole) * response
    columns = [1 / denominator]
    if zero:
        columns.append(1j * omega / denominator)
    basis = np.column_stack(columns)
    matrix = np.vstack([basis.real, basis.imag])
    target = np.concatenate([np.ones_like(omega), np.zeros_like(omega)])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = float(np.sqrt(np.mean(np.abs(basis @ solution - 1) ** 2)))
    return error, inverse_pole, solution


def _step(time, signal, edge_time, end_time, window):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal must be equal-length vectors of two points or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise MeasurementError("time must rise and the signal must be finite")
    if edge_time - window < time[0] or end_time > time[-1] or end_time - window <= edge_time:
        raise MeasurementError(
            f"step from {edge_time:.4g} to {end_time:.4g} s does not fit the record ({time[0]:.4g} to {time[-1]:.4g} s)"
        )
    initial = np.interp(edge_time, time, signal)
    final = np.mean(np.interp(np.linspace(end_time - window, end_time, 21), time, signal))
    if abs(final - initial) <= 1e-9 + 1e-6 * max(abs(initial), abs(final)):
        raise MeasurementError("the signal does not step")
    return time, signal, initial, final


def _crossing(time, signal, edge_time, level, initial, final):
    """First time after the edge at which the signal has covered `level` of its step."""
    share = (signal - initial) / (final - initial)
    after = np.nonzero((time >= edge_time) & (share >= level))[0]
    if len(after) == 0:
        raise MeasurementError(f"the signal never covers {100 * level:.0f}% of its step")
    i = after[0]
    if i == 0 or time[i - 1] < edge_time:
        return time[i]
    return time[i - 1] + (level - share[i - 1]) / (share[i] - share[i - 1]) * (time[i] - time[i - 1])


def slew_rate(time, signal, edge_time, end_time, low=0.2, high=0.5, window=10e-9):
    """Average slope between `low` and `high` of a step, in V/s, signed as the step.

    The step runs from the value at `edge_time` to the average over `window` up to `end_time`.
    Read a slew early in the step, while the stage is still limited.
    """
    time, signal, initial, final = _step(time, signal, edge_time, end_time, window)
    start = _crossing(time, signal, edge_time, low, initial, final)
    stop = _crossing(time, signal, edge_time, high, initial, final)
    if stop <= start:
        raise MeasurementError("the step covers its slew window in no time")
    return (high - low) * (final - initial) / (stop - start)


def step_time_constant(time, signal, edge_time, end_time, window=10e-9):
    """Time constant of a single-pole step, from its 20% and 80% points: tau = (t80 - t20) / ln 4."""
    time, signal, initial, final = _step(time, signal, edge_time, end_time, window)
    start = _crossing(time, signal, edge_time, 0.2, initial, final)
    stop = _crossing(time, signal, edge_time, 0.8, initial, final)
    if stop <= start:
        raise MeasurementError("the step covers 20% to 80% in no time")
    return (stop - start) / np.log(4)


def settling_tail(time, signal, edge_time, end_time, window=10e-9, high=0.06, low=0.005):
    """Share and time constant of a slow tail after a fast step, and the time constant of the fast part.

    The residual (final - signal)/(final - initial) is fitted as share * exp(-t / tau_slow) where it
    lies between `high` and `low`; the fast part is what is left, read from its 20% and 80% points.
    Returns (share, tau_slow, tau_fast).
    """
    time, signal, initial, final = _step(time, signal, edge_time, end_time, window)
    residual = (final - signal) / (final - initial)
    after = time > edge_time
    # The window's top falls to a quarter of the share found, where the fast part has died out.
    for _ in range(5):
        inside = after & (residual < high) & (residual > low)
        if np.count_nonzero(inside) < 5:
            raise MeasurementError("the step has no slow tail between its limits")
        first = np.nonzero(inside)[0][0]
        if np.any(residual[first:][time[first:] < time[inside][-1]] > high):
            raise MeasurementError("the tail of the step is not monotonic")
        slope, intercept = np.polyfit(time[inside] - edge_time, np.log(residual[inside]), 1)
        if slope >= 0:
            raise MeasurementError("the tail of the step does not decay")
        share, tau_slow = float(np.exp(intercept)), float(-1 / slope)
        high = min(high, share / 4)
    if not 0 < share < 0.5:
        raise MeasurementError(f"a slow tail of {100 * share:.0f}% of the step is not a tail")
    fast = residual - share * np.exp(-(time - edge_time) / tau_slow)
    fast = np.where(after, 1 - fast / (1 - share), 0.0)
    start = _crossing(time, fast, edge_time, 0.2, 0.0, 1.0)
    stop = _crossing(time, fast, edge_time, 0.8, 0.0, 1.0)
    if stop <= start:
        raise MeasurementError("the fast part covers 20% to 80% in no time")
    return share, tau_slow, float((stop - start) / np.log(4))


@dataclass
class MirrorLag:
    """Fitted lag of a stepped mirror, time constants in s and currents in A."""

    tau_high: float
    current_high: float
    exponent: float
    tau_switch: float
    tau_low: float
    current_low: float
    residual: float


def mirror_lag(time, current, edges, settle=100e-9):
    """Lag of a stepped diode-loaded mirror: a short switch lag, then the mirror gate.

    The input steps at each edge to the level the current has settled to just before the next
    edge (or the end). It passes a first-order lag tau_switch, and the mirror current then follows
    dI/dt = (x - I) / tau(I), with tau(I) = tau_high * (I_high / I)^exponent. A gate charged through
    a square-law gm has an exponent of 0.5; the fit leaves it free, so that the time constants at
    the highest and lowest levels both come from the record. Returns a MirrorLag.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and current must be equal-length vectors with rising time")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the current holds points that are not finite")
    edges = sorted(edges)
    bounds = edges + [time[-1]]
    if not edges or edges[0] - settle < time[0] or any(b - a <= settle for a, b in zip(bounds, bounds[1:])):
        raise MeasurementError("every edge needs a settled stretch before it inside the record")

    def settled(end):
        return np.mean(np.interp(np.linspace(end - settle, end, 11), time, current))

    levels = [settled(edges[0])] + [settled(end) for end in bounds[1:]]
    if min(levels) <= 0:
        raise MeasurementError("a settled current is not positive")
    steps = np.abs(np.diff(levels))
    if np.any(steps < 0.05 * max(levels)):
        raise MeasurementError("the current does not step at every edge")
    high = max(levels)
    span = time >= edges[0]
    shortest = min(b - a for a, b in zip(bounds, bounds[1:]))

    def model(tau_high, exponent, tau_switch):
        result = np.empty(np.count_nonzero(span))
        state = np.array([levels[0], levels[0]])
        for index, (start, stop) in enumerate(zip(bounds, bounds[1:])):
            target = levels[index + 1]

            def slope(t, y):
                # The switch lag has a closed form; the mirror current is held positive.
                x = target + (state[0] - target) * np.exp(-(t - start) / tau_switch)
                i = max(y[0], 1e-3 * high)
                return [(x - y[0]) / (tau_high * (high / i) ** exponent)]

            inside = (time[span] >= start) & ((time[span] < stop) | (stop == bounds[-1]))
            count = np.count_nonzero(inside)
            moments = time[span][inside]
            if moments[-1] < stop:
                moments = np.append(moments, stop)
            solution = integrate.solve_ivp(slope, (start, stop), [state[1]], t_eval=moments, rtol=1e-7,
                                           atol=1e-7 * high, max_step=(stop - start) / 100)
            if not solution.success:
                raise MeasurementError(f"the mirror lag could not be integrated ({solution.message})")
            result[inside] = solution.y[0][:count]
            state = np.array([target + (state[0] - target) * np.exp(-(stop - start) / tau_switch), solution.y[0][-1]])
        return result

    def residuals(unknowns):
        return (model(np.exp(unknowns[0]), unknowns[1], np.exp(unknowns[2])) - current[span]) / high

    # Start from the square-law exponent, with a switch lag of a tenth of the mirror's
    guess = [np.log(shortest / 20), 0.5, np.log(shortest / 200)]
    lower = [np.log(shortest / 1e4), 0.0, np.log(shortest / 1e5)]
    upper = [np.log(shortest), 1.5, np.log(shortest / 10)]
    fit = optimize.least_squares(residuals, guess, bounds=(lower, upper), diff_step=1e-4, x_scale=[1, 0.1, 1])
    tau_high, exponent, tau_switch = float(np.exp(fit.x[0])), float(fit.x[1]), float(np.exp(fit.x[2]))
    rms = float(np.sqrt(np.mean(fit.fun**2)) * high)
    if not np.isfinite(rms) or rms > 0.05 * max(steps):
        raise MeasurementError(f"the mirror lag misses the current by {rms:.3g} A rms")
    tau_low = tau_high * (high / min(levels)) ** exponent
    if tau_low >= 0.5 * shortest:
        raise MeasurementError("the current does not settle between edges")
    return MirrorLag(tau_high, high, exponent, tau_switch, tau_low, min(levels), rms)
