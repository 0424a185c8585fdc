import cmath
import math

import pytest

from diecoa.measure import (compression_point, double_injection, loop_margins, mean_between, pulse_gain, ratio_db,
                            settling_time, slope_error, value_at)
from diecoa.waves import MeasureError


def first_order(tau, start, final, stop=14e-6, step=2e-9):
    time = [index * step for index in range(int(stop / step) + 1)]
    out = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, out


def test_mean_of_a_ramp_is_its_midpoint():
    x = [0.0, 1.0, 2.0, 3.0]
    assert mean_between(x, [0.0, 2.0, 4.0, 6.0], 0.5, 2.5) == pytest.approx(3.0)


def test_mean_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        mean_between([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_settling_of_a_first_order_step():
    # within 1% of the final value after ln(100) time constants
    time, out = first_order(0.2e-6, 1e-6, 20e-6)
    assert settling_time(time, out, 1e-6, 9e-6, 0.2e-6) == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_settling_doubles_with_the_time_constant():
    fast = settling_time(*first_order(0.2e-6, 1e-6, 20e-6), 1e-6, 9e-6, 0.2e-6)
    slow = settling_time(*first_order(0.4e-6, 1e-6, 20e-6), 1e-6, 9e-6, 0.2e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_settling_sees_a_late_excursion():
    time, out = first_order(0.1e-6, 1e-6, 20e-6)
    out = [value + (0.5e-6 if 6e-6 <= t <= 6.1e-6 else 0.0) for t, value in zip(time, out)]
    assert settling_time(time, out, 1e-6, 9e-6, 0.2e-6) == pytest.approx(5.1e-6, abs=5e-9)


def test_settling_of_a_falling_output_is_the_same():
    time, out = first_order(0.2e-6, 1e-6, -20e-6)
    assert settling_time(time, out, 1e-6, 9e-6, 0.2e-6) == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_settling_rejects_a_bad_band():
    time, out = first_order(0.2e-6, 1e-6, 20e-6)
    with pytest.raises(MeasureError):
        settling_time(time, out, 1e-6, 9e-6, 0.0)


def test_pulse_gain_is_the_fall_over_the_step():
    time = [index * 1e-7 for index in range(141)]
    out = [20e-6 + 0.4e-6 if t < 9.05e-6 else 0.4e-6 for t in time]
    assert pulse_gain(time, out, 5e-6, (8.5e-6, 9e-6), (12.5e-6, 13e-6)) == pytest.approx(4.0)


def test_pulse_gain_keeps_its_sign():
    time = [index * 1e-7 for index in range(141)]
    out = [-20e-6 if t < 9.05e-6 else 0.0 for t in time]
    assert pulse_gain(time, out, 5e-6, (8.5e-6, 9e-6), (12.5e-6, 13e-6)) == pytest.approx(-4.0)


def test_slope_error_and_sign():
    slope, sign, error = slope_error([-5e-6, 5e-6], [-20.4e-6, 20.4e-6])
    assert (slope, sign) == (pytest.approx(4.08), 1)
    assert error == pytest.approx(2.0)


def test_slope_in_either_order_and_inverted():
    assert slope_error([5e-6, -5e-6], [20e-6, -20e-6])[0] == pytest.approx(4.0)
    slope, sign, error = slope_error([-5e-6, 5e-6], [20e-6, -20e-6])
    assert sign == -1 and error == pytest.approx(200.0)


def test_slope_needs_two_distinct_points():
    with pytest.raises(MeasureError):
        slope_error([1e-6, 1e-6], [1.0, 2.0])
    with pytest.raises(MeasureError):
        slope_error([1e-6], [1.0])


def loop_response(dc_gain, poles, freq):
    return [dc_gain / math.prod(1 + 1j * f / pole for pole in poles) for f in freq]


FREQ = [10 ** (index / 40) for index in range(0, 401)]


def test_single_pole_loop_has_90_degrees():
    gain_db, sign, pm, unity, gm, found = loop_margins(FREQ, loop_response(1000, [1e3], FREQ))
    assert (gain_db, sign) == (pytest.approx(60, abs=0.01), 1)
    assert pm == pytest.approx(90, abs=0.2)
    assert unity == pytest.approx(1e6, rel=0.01)
    assert not found


def test_two_pole_loop_margin():
    # second pole at the unity crossing of the first: 180 - 90 - 45 at about 0.79 MHz
    gain_db, sign, pm, unity, gm, found = loop_margins(FREQ, loop_response(1000, [1e3, 1e6], FREQ))
    assert pm == pytest.approx(51.8, abs=0.5)


def test_three_pole_loop_gain_margin():
    # three equal poles at 1 MHz: phase -180 at sqrt(3) MHz where the gain is 8/K
    gain_db, sign, pm, unity, gm, found = loop_margins(FREQ, loop_response(4, [1e6, 1e6, 1e6], FREQ))
    assert found
    assert gm == pytest.approx(20 * math.log10(8 / 4), abs=0.05)


def test_positive_feedback_fails_every_margin():
    response = [-value for value in loop_response(1000, [1e3], FREQ)]
    gain_db, sign, pm, unity, gm, found = loop_margins(FREQ, response)
    assert sign == -1 and gain_db == pytest.approx(-60, abs=0.01) and pm == 0


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        loop_margins(FREQ, [0.5 + 0j] * len(FREQ))


def test_loop_below_unity_at_low_frequency_fails():
    # a zero at 100 Hz lifts a loop that starts at -6 dB to 54 dB before two poles at 100 kHz bring it down
    response = [0.5 * (1 + 1j * f / 100) / (1 + 1j * f / 1e5) ** 2 for f in FREQ]
    with pytest.raises(MeasureError, match="does not cross unity"):
        loop_margins(FREQ, response)


def test_double_injection_gives_the_true_loop_gain():
    # driver: -A v(L) into Y_D; load Y_L; true gain A / (Y_D + Y_L)
    gain, driver, load = 0.01, 1 / 10e3 + 1j * 1e-9, 1 / 1e3 + 2j * 1e-9
    voltage_ratio = (gain + load) / driver
    current_ratio = (gain + driver) / load
    loop = double_injection([voltage_ratio], [current_ratio])
    assert loop[0] == pytest.approx(gain / (driver + load))


def test_double_injection_needs_equal_lengths():
    with pytest.raises(ValueError):
        double_injection([1.0, 2.0], [1.0])


def test_value_at_and_ratio():
    assert value_at([1.0, 2.0], [10.0, 20.0], 1.5) == pytest.approx(15.0)
    assert ratio_db(100.0, 1.0) == pytest.approx(40.0)
    assert ratio_db(1.0, 100.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        ratio_db(1.0, 0.0)


def test_unordered_abscissae_fail():
    with pytest.raises(MeasureError):
        value_at([2.0, 1.0], [0.0, 1.0], 1.5)


def soft_clip(levels, limit=40e-6, gain=4.0):
    return [(x, limit * math.tanh(gain * x / limit)) for x in levels]


def test_compression_of_a_soft_clip():
    # the chord gain of tanh falls 1% at u = 0.1735, so the output is 40 uA x tanh(0.1735)
    levels = soft_clip([index * 0.05e-6 for index in range(200)])
    assert compression_point(levels, 0.01) == pytest.approx(40e-6 * math.tanh(0.1735), rel=0.01)
    assert compression_point(soft_clip([index * 0.05e-6 for index in range(200)], limit=80e-6), 0.01) == \
        pytest.approx(80e-6 * math.tanh(0.1735), rel=0.01)


def test_compression_needs_a_fall_and_rising_levels():
    with pytest.raises(MeasureError, match="never falls"):
        compression_point([(index * 1e-6, 4 * index * 1e-6) for index in range(10)], 0.01)
    with pytest.raises(MeasureError, match="three"):
        compression_point([(0.0, 0.0), (1e-6, 4e-6)], 0.01)
    with pytest.raises(MeasureError, match="equal"):
        compression_point([(0.0, 0.0), (0.0, 4e-6), (1e-6, 4e-6)], 0.01)


def test_settling_of_a_record_that_never_leaves_the_band():
    time = [index * 1e-8 for index in range(1001)]
    flat = [20e-6] * len(time)
    with pytest.raises(MeasureError, match="never leaves"):
        settling_time(time, flat, 1e-6, 9e-6, 0.2e-6, final=20e-6)
    assert settling_time(time, flat, 1e-6, 9e-6, 0.2e-6, final=20e-6, must_leave=False) == 0.0


def test_settling_against_a_reference_that_is_never_reached():
    time, out = first_order(0.2e-6, 1e-6, 20e-6)
    assert settling_time(time, out, 1e-6, 9e-6, 0.2e-6, final=21e-6) == pytest.approx(8e-6)
