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


def pulse_gain(time, out, step, high=(8.5e-6, 9e-6), low=(12.5e-6, 13e-6)):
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
