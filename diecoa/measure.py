"""Figures of the benches, computed from simulated waveforms and responses."""

import cmath
import math
from bisect import bisect_left

from .waves import MeasureError

NOMINAL_GAIN = 4.0


def _check_series(x, y):
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} abscissae against {len(y)} values")
    if len(x) < 2:
        raise MeasureError("fewer than two points")
    if any(later <= earlier for earlier, later in zip(x, x[1:])):
        raise MeasureError("abscissae are not strictly rising")


def value_at(x, y, at):
    _check_series(x, y)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    index = bisect_left(x, at)
    if x[index] == at:
        return y[index]
    share = (at - x[index - 1]) / (x[index] - x[index - 1])
    return y[index - 1] + share * (y[index] - y[index - 1])


def mean_between(x, y, start, stop):
    """Time average of y over [start, stop], by the trapezoid rule."""
    _check_series(x, y)
    if not x[0] <= start < stop <= x[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside {x[0]:g} to {x[-1]:g}")
    points = [(start, value_at(x, y, start))]
    points += [(xi, yi) for xi, yi in zip(x, y) if start < xi < stop]
    points.append((stop, value_at(x, y, stop)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def settling_time(x, y, start, stop, band, final=None, must_leave=True):
    """Time from start until y stays within band of final up to stop.

    final defaults to y at stop. A record that stays inside the band from start on
    raises, unless must_leave is False (a bias line already at its level), because a
    pulse that never left the band has not been seen to settle. A record still
    outside the band at stop reads stop - start.
    """
    _check_series(x, y)
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not x[0] <= start < stop <= x[-1]:
        raise MeasureError(f"start {start:g} and stop {stop:g} do not fit the record")
    if final is None:
        final = value_at(x, y, stop)
    last_outside = None
    if abs(value_at(x, y, start) - final) > band:
        last_outside = start
    for index in range(len(x) - 1):
        x0, x1 = x[index], x[index + 1]
        if x1 <= start or x0 >= stop:
            continue
        e0, e1 = abs(y[index] - final) - band, abs(y[index + 1] - final) - band
        if e1 > 0:
            last_outside = min(x1, stop)
        elif e0 > 0:
            # leaves the band's outside between x0 and x1
            last_outside = max(x0 + (x1 - x0) * e0 / (e0 - e1), start)
    if last_outside is None:
        if must_leave:
            raise MeasureError(f"the record never leaves the band of {band:g} around {final:g} after {start:g}")
        return 0.0
    return max(last_outside - start, 0.0)


def compression_point(levels, loss):
    """Output at which the chord gain from the first level falls by loss below the small-signal gain.

    levels are (input, output) pairs in rising input; the small-signal gain is the
    slope of the first two. The point is interpolated in output between levels.
    """
    if len(levels) < 3:
        raise MeasureError("the compression needs at least three levels")
    (in0, out0), (in1, out1) = levels[0], levels[1]
    if in1 == in0:
        raise MeasureError("the first two levels have equal inputs")
    small = (out1 - out0) / (in1 - in0)
    if small == 0:
        raise MeasureError("the small-signal gain is zero")
    previous_ratio, previous_out = 1.0, out1
    for level_in, level_out in levels[2:]:
        if level_in <= in0:
            raise MeasureError("the levels do not rise")
        ratio = (level_out - out0) / (level_in - in0) / small
        if ratio < 1 - loss:
            share = (previous_ratio - (1 - loss)) / (previous_ratio - ratio)
            return previous_out + share * (level_out - previous_out)
        previous_ratio, previous_out = ratio, level_out
    raise MeasureError(f"the gain never falls {loss:.0%} below its small-signal value over the levels")


def pulse_gain(time, out, step, high, low):
    """Fall of the differential output at the step's end, over the input step."""
    if step == 0:
        raise MeasureError("the input step is zero")
    return (mean_between(time, out, *high) - mean_between(time, out, *low)) / step


def slope_error(inputs, outputs, nominal=NOMINAL_GAIN):
    """Slope between two DC points, its sign and its error from nominal in percent."""
    if len(inputs) != 2 or len(outputs) != 2:
        raise MeasureError("the gain needs exactly two DC points")
    if inputs[1] == inputs[0]:
        raise MeasureError("the two DC inputs are equal")
    slope = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    sign = 1 if slope > 0 else -1
    return slope, sign, abs(slope / nominal - 1) * 100


def _unwrapped_phase(response):
    phases = [math.degrees(cmath.phase(value)) for value in response]
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def _log_crossing(freq, values, level, falling=True):
    for index in range(len(freq) - 1):
        v0, v1 = values[index], values[index + 1]
        if (v0 >= level > v1) if falling else (v0 <= level < v1):
            share = (level - v0) / (v1 - v0)
            return math.exp(math.log(freq[index]) + share * (math.log(freq[index + 1]) - math.log(freq[index]))), index, share
    return None


def loop_margins(freq, loop, low_frequency=10.0):
    """Gain, phase margin and gain margin of a loop gain T (negative feedback: T > 0 at DC).

    Returns (gain_db, sign, pm_deg, unity_hz, gm_db, gm_found). gain_db is the
    loop gain at low_frequency, negated when the DC feedback is positive (the
    margins are then 0). The phase
    margin is 180 deg plus the phase at the first unity crossing; the gain margin
    is the loop gain below unity where the phase first reaches -180 deg, or, when
    it never does within the sweep, the gain below unity at the sweep's end
    (gm_found is then False and the figure is a lower bound).
    """
    _check_series(freq, loop)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = [abs(value) for value in loop]
    if min(magnitude) <= 0:
        raise MeasureError("the loop gain is zero somewhere")
    decibels = [20 * math.log10(value) for value in magnitude]
    gain_db = value_at([math.log(f) for f in freq], decibels, math.log(low_frequency))
    if loop[0].real <= 0:
        # positive feedback at DC: the loop latches, so no margin stands
        return -abs(gain_db), -1, 0.0, 0.0, 0.0, False
    phase = _unwrapped_phase(loop)
    crossing = _log_crossing(freq, decibels, 0.0)
    if decibels[0] <= 0 or crossing is None:
        raise MeasureError("the loop gain does not cross unity within the sweep")
    unity_hz, index, share = crossing
    pm_deg = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    turn = _log_crossing(freq, phase, -180.0)
    if turn is None:
        return gain_db, 1, pm_deg, unity_hz, -decibels[-1], False
    _, index, share = turn
    gm_db = -(decibels[index] + share * (decibels[index + 1] - decibels[index]))
    return gain_db, 1, pm_deg, unity_hz, gm_db, True


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook, Tian)."""
    loop = []
    for tv, ti in zip(voltage_ratio, current_ratio, strict=True):
        denominator = tv + ti + 2
        if denominator == 0:
            raise MeasureError("the injection ratios give no loop gain")
        loop.append((tv * ti - 1) / denominator)
    return loop


def ratio_db(numerator, denominator):
    if denominator == 0:
        raise MeasureError("the common-mode response is exactly zero")
    return 20 * math.log10(abs(numerator) / abs(denominator))


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column_index in range(size):
        pivot = max(range(column_index, size), key=lambda row: abs(rows[row][column_index]))
        if abs(rows[pivot][column_index]) < 1e-300:
            raise MeasureError("the fit's normal equations are singular")
        rows[column_index], rows[pivot] = rows[pivot], rows[column_index]
        for row in range(size):
            if row != column_index:
                factor = rows[row][column_index] / rows[column_index][column_index]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column_index])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def _pole_model(freq, gain, poles):
    return [gain / math.prod(1 + 1j * f / pole for pole in poles) for f in freq]


def fit_poles(freq, response, count, guess=None, iterations=200):
    """Gain and real poles (Hz, rising) of gain / prod(1 + j f / p) fitted to a complex response.

    The fit is a damped Gauss-Newton on the complex logarithm, so that every
    decade weighs alike. guess is a list of starting poles; by default they are
    spread over the sweep.
    """
    _check_series(freq, response)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if count < 1 or len(freq) < count + 2:
        raise MeasureError(f"{len(freq)} points cannot fix {count} poles")
    if any(value == 0 for value in response):
        raise MeasureError("the response is zero somewhere")
    phase = [math.radians(value) for value in _unwrapped_phase(response)]
    target = [complex(math.log(abs(value)), angle) for value, angle in zip(response, phase)]
    if guess is None:
        span = math.log(freq[-1] / freq[0])
        guess = [freq[0] * math.exp(span * (index + 1) / (count + 1)) for index in range(count)]
    if len(guess) != count or min(guess) <= 0:
        raise MeasureError("the starting poles must be positive, one a pole")
    params = [target[0].real] + [math.log(pole) for pole in guess]

    def residuals(values):
        poles = [math.exp(value) for value in values[1:]]
        result = []
        for f, wanted in zip(freq, target):
            model = values[0] - sum(cmath.log(1 + 1j * f / pole) for pole in poles)
            result.append(wanted - model)
        return result

    def cost(values):
        return sum(abs(value) ** 2 for value in residuals(values))

    damping = 1e-3
    current = cost(params)
    for _ in range(iterations):
        poles = [math.exp(value) for value in params[1:]]
        rows = []
        for f in freq:
            derivatives = [1.0] + [(1j * f / pole) / (1 + 1j * f / pole) for pole in poles]
            rows.append(derivatives)
        error = residuals(params)
        size = len(params)
        normal = [[sum((row[i].conjugate() * row[j]).real for row in rows) for j in range(size)] for i in range(size)]
        gradient = [sum((row[i].conjugate() * value).real for row, value in zip(rows, error)) for i in range(size)]
        improved = False
        for _ in range(30):
            largest = max(normal[i][i] for i in range(size))
            damped = [[normal[i][j] + (damping * largest if i == j else 0) for j in range(size)] for i in range(size)]
            step = _solve(damped, gradient)
            trial = [value + delta for value, delta in zip(params, step)]
            trial_cost = cost(trial)
            if trial_cost < current:
                params, improved = trial, True
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved or current - trial_cost < 1e-14 * (1 + current):
            current = min(current, trial_cost) if improved else current
            break
        current = trial_cost
    poles = sorted(math.exp(value) for value in params[1:])
    gain = math.exp(params[0])
    if any(not math.isfinite(value) for value in [gain] + poles):
        raise MeasureError("the pole fit diverged")
    return gain, poles


def fit_error(freq, response, gain, poles):
    """Worst relative error of a pole fit over the sweep."""
    return max(abs(model / value - 1) for model, value in zip(_pole_model(freq, gain, poles), response))


def bandwidth_3db(freq, response, reference_frequency=None):
    """Frequency where the magnitude first falls 3.01 dB below its value at the sweep's start."""
    _check_series(freq, response)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = [abs(value) for value in response]
    if min(magnitude) <= 0:
        raise MeasureError("the response is zero somewhere")
    reference = magnitude[0] if reference_frequency is None else value_at(freq, magnitude, reference_frequency)
    level = 20 * math.log10(reference) - 10 * math.log10(2)
    crossing = _log_crossing(freq, [20 * math.log10(value) for value in magnitude], level)
    if crossing is None:
        raise MeasureError("the response does not fall 3 dB within the sweep")
    return crossing[0]


def error_pct(value, reference):
    if reference == 0:
        raise MeasureError("the reference is zero")
    return 100 * abs(value - reference) / abs(reference)


def first_order_tau(time, y, start, stop, final=None):
    """Time constant of the first-order lag that settles y with the same area, from start.

    The area between the record and its final value, over the step, is the time
    constant of a pure first-order lag and the delay plus the time constant of a
    delayed one. final defaults to y at stop.
    """
    _check_series(time, y)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the record")
    initial = value_at(time, y, start)
    if final is None:
        final = value_at(time, y, stop)
    if final == initial:
        raise MeasureError("the record does not move in the window")
    normalised = [(final - value) / (final - initial) for value in y]
    tau = mean_between(time, normalised, start, stop) * (stop - start)
    if not 0 < tau < (stop - start) / 3:
        raise MeasureError(f"a time constant of {tau:g} s does not fit a window of {stop - start:g} s")
    return tau
