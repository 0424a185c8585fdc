import math

import pytest

from diecoa import records
from diecoa.waves import MeasureError


def test_sine_fit_recovers_depth_and_pulse_scatter():
    times = [0.001 + index * 0.01 for index in range(100)]
    samples = [20e-6 * (1 + 0.01 * math.sin(2 * math.pi * 1.2 * t + 0.3)) for t in times]
    depth, error, scatter = records.modulation(times, samples, 1.2, 0.01)
    assert depth == pytest.approx(0.01, rel=1e-6)
    assert error == pytest.approx(0.0, abs=1e-4)
    assert scatter == pytest.approx(0.0, abs=1e-6)
    # half the depth reads -50%, and one pulse 0.2 uA low reads 1% of scatter
    half = [20e-6 * (1 + 0.005 * math.sin(2 * math.pi * 1.2 * t)) for t in times]
    assert records.modulation(times, half, 1.2, 0.01)[1] == pytest.approx(-50.0, abs=0.01)
    samples[40] -= 0.2e-6
    assert records.modulation(times, samples, 1.2, 0.01)[2] == pytest.approx(1.0, rel=0.05)


def test_sine_fit_needs_samples():
    with pytest.raises(MeasureError):
        records.sine_fit([0.0, 0.1], [1.0, 1.0], 1.2)
    with pytest.raises(MeasureError):
        records.modulation([0.01 * index for index in range(10)], [0.0] * 10, 1.2, 0.01)


def test_pulse_samples_are_lit_less_dark():
    # pulses of 20 and 10 uA on 0.4 uA of ambient, each LED falling just after its sample
    time = [index * 1e-8 for index in range(4001)]
    out = [0.4e-6 + (20e-6 if 1e-6 <= t < 9.05e-6 else 10e-6 if 21e-6 <= t < 29.05e-6 else 0.0) for t in time]
    assert records.pulse_samples(time, out, [1e-6, 21e-6]) == [pytest.approx(20e-6), pytest.approx(10e-6)]


def soft_limit(limit=20e-6, gain=4.0, span=15e-6, step=0.01e-6):
    inputs = [-span + index * step for index in range(int(round(2 * span / step)) + 1)]
    return inputs, [2 * limit * math.tanh(gain * x / (2 * limit)) for x in inputs]


def test_linearity_of_a_tanh_limit():
    inputs, outputs = soft_limit()
    gain, deviation, reach = records.linearity(inputs, outputs, small=0.01e-6)
    assert gain == pytest.approx(4.0, rel=1e-3)
    # tanh(u) = 0.99 u at u = 0.1741, so the band ends at 40 uA x tanh(0.1741)
    low, high = 0.01, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if math.tanh(middle) / middle > 0.99 else (low, middle)
    assert reach == pytest.approx(40e-6 * math.tanh(low), rel=0.01)
    # at 20 uA on the line u = 0.5, and the curve lies 20 uA - 40 uA x tanh(0.5) below it
    assert deviation == pytest.approx(100 * (20e-6 - 40e-6 * math.tanh(0.5)) / 20e-6, rel=0.01)


def test_linearity_takes_the_worse_side():
    inputs, outputs = soft_limit()
    lopsided = [out if x > 0 else 2 * 10e-6 * math.tanh(4 * x / (2 * 10e-6)) for x, out in zip(inputs, outputs)]
    full = records.linearity(inputs, outputs, small=0.01e-6)[2]
    assert records.linearity(inputs, lopsided, small=0.01e-6)[2] == pytest.approx(full / 2, rel=0.02)
    mirrored = [-out for out in reversed(lopsided)]
    assert records.linearity(inputs, mirrored, small=0.01e-6)[2] == pytest.approx(full / 2, rel=0.02)


def test_linearity_fails_on_a_straight_line_or_a_short_sweep():
    inputs = [index * 1e-6 - 10e-6 for index in range(21)]
    with pytest.raises(MeasureError):
        records.linearity(inputs, [4 * x for x in inputs])
    with pytest.raises(MeasureError):
        records.linearity(inputs[:3], inputs[:3])
