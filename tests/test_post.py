import math
from pathlib import Path

import pytest

from diecoa import post
from diecoa.waves import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


PULSE_NAMES = ["time", "dout", "din", "idd", "en", "vdd", "acm", "ocm", "nline_fast", "pline_slow"]
RISES = (1e-6, 21e-6, 37e-6)


def pulse_rows(gains=(4.0, 4.0), taus=(0.25e-6, 0.25e-6), ambient=0.8e-6, tail=None, lines=(50e-9, 100e-9)):
    """The bench's record: two pulses and a long enable, first-order responses at each EN edge.

    Each pulse settles toward its own gain times 5 uA plus the ambient; tail, if given, is
    (amplitude, time constant) of a slow approach that the first pulse adds. The nline
    rises to 0.8 V and the pline falls to 2.5 V (0.8 V below the 3.3 V supply) with the
    two time constants of lines.
    """
    rows = []
    for index in range(0, 38501):
        t = index * 2e-9
        if t < 21e-6:
            start, gain, tau = RISES[0], gains[0], taus[0]
        elif t < 37e-6:
            start, gain, tau = RISES[1], gains[1], taus[1]
        else:
            start, gain, tau = RISES[2], 4.0, 0.25e-6
        elapsed = t - start
        enabled = elapsed >= 0 and (start == RISES[2] or elapsed < 12e-6)
        level = ambient + (gain * 5e-6 if start == RISES[2] or elapsed < 8e-6 else 0.0)
        if elapsed < 0 or not enabled:
            out = 0.0
        elif elapsed < 8e-6 or start == RISES[2]:
            out = level * (1 - math.exp(-elapsed / tau))
            if tail and start == RISES[0]:
                out -= tail[0] * math.exp(-elapsed / tail[1])
        else:
            out = ambient + gain * 5e-6 * math.exp(-(elapsed - 8e-6) / tau)
        on = 1.0 if enabled else 0.0
        lit = elapsed >= 0 and (start == RISES[2] or elapsed < 8e-6)
        din = ambient / 4 + (5e-6 if lit else 0.0)
        nline = 0.8 * on * (1 - math.exp(-max(elapsed, 0) / lines[0]))
        pline = 3.3 - 0.8 * on * (1 - math.exp(-max(elapsed, 0) / lines[1]))
        rows.append((t, out, din, 120e-6 * on, 3.3 * on, 3.3, -2e-3, 1e-3, nline, pline))
    return rows


def pulse_figures(tmp_path, **kwargs):
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, pulse_rows(**kwargs))
    return post.pulse(tmp_path)


def test_pulse_figures(tmp_path):
    figures = pulse_figures(tmp_path)
    assert figures["gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(120.0)
    # 20.8 uA into a 0.2 uA band: ln(104) time constants
    assert figures["settle_us"] == pytest.approx(0.25 * math.log(20.8 / 0.2), rel=0.02)
    assert figures["reference_ua"] == pytest.approx(20.8, rel=1e-3)
    assert figures["acm_mv"] == pytest.approx(-2.0) and figures["ocm_mv"] == pytest.approx(1.0)
    assert figures["energy_nj"] == pytest.approx(3.3 * 120 * figures["settle_us"] * 1e-3, rel=1e-6)


def test_pulse_of_a_sign_swapped_amplifier(tmp_path):
    assert pulse_figures(tmp_path, gains=(-4.0, -4.0), ambient=-0.8e-6)["gain"] == pytest.approx(-4.0, rel=1e-3)


def test_the_worse_pulse_is_taken_in_either_order(tmp_path):
    # a gain of 3.97 ends at 20.65 uA, 0.15 uA below the reference and inside its band, which it
    # enters at 20.6 uA
    slow_first = pulse_figures(tmp_path, taus=(0.5e-6, 0.25e-6), gains=(3.97, 4.0))
    slow_second = pulse_figures(tmp_path, taus=(0.25e-6, 0.5e-6), gains=(4.0, 3.97))
    for figures in (slow_first, slow_second):
        assert figures["gain"] == pytest.approx(3.97, rel=1e-3)
        assert figures["settle_us"] == pytest.approx(0.5 * math.log(20.65 / 0.05), rel=0.01)
    assert slow_first["gain_first"] == pytest.approx(3.97, rel=1e-3)
    assert slow_first["gain_repeat"] == pytest.approx(4.0, rel=1e-3)
    assert slow_second["settle_first_us"] < slow_second["settle_repeat_us"]


def test_a_slow_tail_inside_the_band_of_the_pulse_is_seen(tmp_path):
    # 2.4 uA that decays over 200 us moves 0.1 uA within the step, but the output is 2.3 uA short at its end
    figures = pulse_figures(tmp_path, tail=(2.4e-6, 200e-6))
    assert figures["settle_first_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["settle_repeat_us"] < 2.0


def test_a_pulse_that_never_leaves_the_band_fails(tmp_path):
    rows = [(t, 20.8e-6, *rest) for t, _, *rest in pulse_rows()]
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, rows)
    with pytest.raises(MeasureError, match="never leaves"):
        post.pulse(tmp_path)


def test_the_slowest_bias_line_in_either_order(tmp_path):
    # 1% of the level: ln(100) time constants
    slow_p = pulse_figures(tmp_path, lines=(50e-9, 100e-9))["bias_wake_us"]
    slow_n = pulse_figures(tmp_path, lines=(100e-9, 50e-9))["bias_wake_us"]
    assert slow_p == pytest.approx(0.1 * math.log(100), rel=0.02)
    assert slow_n == pytest.approx(slow_p, rel=1e-3)


def test_a_pulse_below_the_reference_never_settles(tmp_path):
    # a gain of 3.9 ends 0.5 uA below the output of the long enable
    assert pulse_figures(tmp_path, gains=(4.0, 3.9))["settle_repeat_us"] == pytest.approx(8.0, abs=0.01)


def test_a_pulse_record_with_a_missing_enable_fails(tmp_path):
    rows = [row for row in pulse_rows() if row[0] < 36e-6]
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, rows)
    with pytest.raises(MeasureError, match="EN rises 2"):
        post.pulse(tmp_path)


def test_garbled_and_short_records_fail(tmp_path):
    for name in ("garbled_pulse.txt", "short_row.txt"):
        (tmp_path / "pulse.txt").write_text((CASES / name).read_text())
        with pytest.raises(MeasureError):
            post.pulse(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_header_without_rows_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "header_only.txt")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "gain.txt", ["time", "din", "out"], gain_rows(4.0))
    with pytest.raises(MeasureError, match="dout"):
        post.gain(tmp_path)


def gain_rows(slope, ambient_out=0.4e-6):
    rows = []
    for index in range(0, 1001):
        t = index * 1e-8
        din = -4.8e-6 if t < 5e-6 else 5.2e-6
        rows.append((t, din, ambient_out + slope * din))
    return rows


def test_gain_figures(tmp_path):
    write_table(tmp_path / "gain.txt", ["time", "din", "dout"], gain_rows(4.0))
    figures = post.gain(tmp_path)
    assert figures["slope"] == pytest.approx(4.0)
    assert figures["sign"] == 1 and figures["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_of_an_inverting_part_and_a_halved_gain(tmp_path):
    write_table(tmp_path / "gain.txt", ["time", "din", "dout"], gain_rows(-4.0))
    assert post.gain(tmp_path)["sign"] == -1
    write_table(tmp_path / "gain.txt", ["time", "din", "dout"], gain_rows(2.0))
    assert post.gain(tmp_path)["error_pct"] == pytest.approx(50.0)


def test_complex_columns_are_paired(tmp_path):
    write_table(tmp_path / "t.txt", ["frequency", "tv1", "tv1"], [(1.0, 2.0, -1.0)])
    table = read_table(tmp_path / "t.txt")
    assert table["tv1"] == [complex(2.0, -1.0)]


def test_powerdown_mean_of_the_last_five_microseconds(tmp_path):
    rows = [(index * 1e-7, 100e-6 if index * 1e-7 < 5e-6 else (40e-9 if index * 1e-7 < 19e-6 else 30e-9))
            for index in range(251)]
    write_table(tmp_path / "powerdown.txt", ["time", "idd"], rows)
    assert post.powerdown(tmp_path)["idd_na"] == pytest.approx(30.0, rel=1e-3)


def test_command_line_reports_a_missing_record(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        post.main(["loop", str(tmp_path)])
    with pytest.raises(SystemExit, match="usage"):
        post.main(["nothing"])


def startup_rows(start=12e-6, tau=4e-6, acm_tau=6e-6, target=10.88e-6, dead=False):
    rows = []
    for index in range(8001):
        t = index * 1e-8
        rise = 0.0 if t < start or dead else 1 - math.exp(-(t - start) / tau)
        acm = -1.65 if dead else -1.65 * math.exp(-t / acm_tau)
        rows.append((t, target * rise, 2.74e-6, acm))
    return rows


def test_startup_times(tmp_path):
    write_table(tmp_path / "startup.txt", ["time", "dout", "din", "acm"], startup_rows())
    figures = post.startup(tmp_path)
    assert figures["target_ua"] == pytest.approx(4 * (2.74 - 0.02))
    assert figures["out_us"] == pytest.approx(12 + 4 * math.log(10.88 / 0.2), rel=0.01)
    write_table(tmp_path / "startup.txt", ["time", "dout", "din", "acm"], startup_rows(tau=8e-6))
    assert post.startup(tmp_path)["out_us"] == pytest.approx(12 + 8 * math.log(10.88 / 0.2), rel=0.01)
    assert figures["acm_us"] == pytest.approx(6 * math.log(165), rel=0.01)


def test_an_amplifier_that_never_starts_fails(tmp_path):
    write_table(tmp_path / "startup.txt", ["time", "dout", "din", "acm"], startup_rows(dead=True))
    with pytest.raises(MeasureError, match="did not start"):
        post.startup(tmp_path)


def overload_rows(limit=36e-6, recovery_tau=0.5e-6, stuck=2e-6):
    # staircase of 0.1 to 7.1 uA photocurrent (twice that of input), a hard clip at limit, and an
    # output that stays at the clip for stuck after the overload ends, then settles with recovery_tau
    rows = []
    for index in range(5601):
        # the bench's edges follow each level's end by 5 ns
        t = index * 1e-8 - 5e-9
        if t < 6e-6:
            photo = 0.1e-6
        elif t < 36e-6:
            photo = 0.1e-6 + 0.5e-6 * min(int((t - 6e-6) / 2e-6) + 1, 14)
        elif t < 44e-6:
            photo = 0.1e-6
        elif t < 47e-6:
            photo = 10.1e-6
        else:
            photo = 2.6e-6
        din = 2 * photo
        out = min(4 * din, limit)
        if 47e-6 <= t < 47e-6 + stuck:
            out = limit
        elif t >= 47e-6 + stuck:
            out = 4 * din + (limit - 4 * din) * math.exp(-(t - 47e-6 - stuck) / recovery_tau)
        rows.append((t + 5e-9, out, din))
    return rows


def test_overload_figures(tmp_path):
    write_table(tmp_path / "overload.txt", ["time", "dout", "din"], overload_rows())
    figures = post.overload(tmp_path)
    assert figures["small_signal_gain"] == pytest.approx(4.0)
    # the chord from the first level keeps a gain of 4 up to 32.8 uA and the clip at 36 uA takes it to
    # 35.2 / 9 = 3.911 (0.978 of 4), so 1% is lost 0.01 / 0.0222 of the way, at 34.24 uA
    assert figures["linear_range_ua"] == pytest.approx(34.24, rel=1e-3)
    write_table(tmp_path / "overload.txt", ["time", "dout", "din"], overload_rows(limit=18e-6))
    assert post.overload(tmp_path)["linear_range_ua"] == pytest.approx(16.886, rel=1e-3)
    assert figures["recovery_us"] == pytest.approx(2 + 0.5 * math.log(15.2 / 0.208), rel=0.01)
    assert figures["overload_out_ua"] == pytest.approx(36.0)


def test_overload_that_never_recovers_reads_the_window(tmp_path):
    write_table(tmp_path / "overload.txt", ["time", "dout", "din"], overload_rows(stuck=20e-6))
    assert post.overload(tmp_path)["recovery_us"] == pytest.approx(8.0, abs=0.02)
