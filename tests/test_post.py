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


def pulse_rows(gains=(4.0, 4.0), taus=(0.25e-6, 0.25e-6), ambient=0.8e-6, tail=None, lines=(50e-9, 100e-9),
               repeat_lines=None, supply=(120e-6, 120e-6, 120e-6)):
    """The bench's record: two pulses and a long enable, first-order responses at each EN edge.

    Each pulse settles toward its own gain times 5 uA plus the ambient; tail, if given, is
    (amplitude, time constant) of a slow approach that the first pulse adds. The nline
    rises to 0.8 V and the pline falls to 2.5 V (0.8 V below the 3.3 V supply) with the
    two time constants of lines, or of repeat_lines in the second pulse. supply holds the
    current of each enable.
    """
    rows = []
    for index in range(0, 38501):
        t = index * 2e-9
        if t < 21e-6:
            start, gain, tau, line_taus, idd = RISES[0], gains[0], taus[0], lines, supply[0]
        elif t < 37e-6:
            start, gain, tau, line_taus, idd = RISES[1], gains[1], taus[1], repeat_lines or lines, supply[1]
        else:
            start, gain, tau, line_taus, idd = RISES[2], 4.0, 0.25e-6, lines, supply[2]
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
        nline = 0.8 * on * (1 - math.exp(-max(elapsed, 0) / line_taus[0]))
        pline = 3.3 - 0.8 * on * (1 - math.exp(-max(elapsed, 0) / line_taus[1]))
        rows.append((t, out, din, idd * on, 3.3 * on, 3.3, -2e-3, 1e-3, nline, pline))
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


@pytest.mark.parametrize("first, repeat", [((50e-9, 100e-9), (50e-9, 200e-9)), ((50e-9, 200e-9), (50e-9, 100e-9))])
def test_the_slower_pulse_sets_the_bias_wake(tmp_path, first, repeat):
    assert pulse_figures(tmp_path, lines=first, repeat_lines=repeat)["bias_wake_us"] == \
        pytest.approx(0.2 * math.log(100), rel=0.02)


@pytest.mark.parametrize("supply", [(130e-6, 120e-6, 110e-6), (120e-6, 130e-6, 110e-6)])
def test_supply_current_of_the_worse_pulse(tmp_path, supply):
    assert pulse_figures(tmp_path, supply=supply)["idd_ua"] == pytest.approx(130.0)


def test_a_pulse_below_the_reference_never_settles(tmp_path):
    # a gain of 3.9 ends 0.5 uA below the output of the long enable
    assert pulse_figures(tmp_path, gains=(4.0, 3.9))["settle_repeat_us"] == pytest.approx(8.0, abs=0.01)


def test_a_pulse_record_with_a_missing_enable_fails(tmp_path):
    rows = [row for row in pulse_rows() if row[0] < 36e-6]
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, rows)
    with pytest.raises(MeasureError, match="EN rises 2"):
        post.pulse(tmp_path)


def test_a_step_that_outlasts_its_enable_fails(tmp_path):
    rows = [(t, out, 5.2e-6 if t >= 21e-6 else din, *rest) for t, out, din, *rest in pulse_rows()]
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, rows)
    with pytest.raises(MeasureError, match="does not end inside"):
        post.pulse(tmp_path)


def test_a_short_reference_enable_fails(tmp_path):
    write_table(tmp_path / "pulse.txt", PULSE_NAMES, [row for row in pulse_rows() if row[0] <= 60e-6])
    with pytest.raises(MeasureError, match="long enable lasts 23.0 us"):
        post.pulse(tmp_path)


def test_a_pulse_record_without_bias_lines_fails(tmp_path):
    write_table(tmp_path / "pulse.txt", PULSE_NAMES[:8], [row[:8] for row in pulse_rows()])
    with pytest.raises(MeasureError, match="no bias line"):
        post.pulse(tmp_path)


def test_garbled_and_short_records_fail(tmp_path):
    for name in ("garbled_pulse.txt", "short_row.txt"):
        (tmp_path / "pulse.txt").write_text((CASES / name).read_text())
        with pytest.raises(MeasureError):
            post.pulse(tmp_path)


def test_header_without_rows_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "header_only.txt")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_a_record_holding_nan_or_inf_fails(tmp_path, value):
    lines = ["time din dout"] + [f"{t:.8e} {din:.8e} {out:.8e}" for t, din, out in gain_rows(4.0)]
    lines[600] = " ".join(lines[600].split()[:2] + [value])
    (tmp_path / "gain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 601 holds nan or inf"):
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


def powerdown_rows():
    return [(index * 1e-7, 100e-6 if index * 1e-7 < 5e-6 else (40e-9 if index * 1e-7 < 19e-6 else 30e-9))
            for index in range(251)]


def test_powerdown_mean_of_the_last_five_microseconds(tmp_path):
    write_table(tmp_path / "powerdown.txt", ["time", "idd"], powerdown_rows())
    assert post.powerdown(tmp_path)["idd_na"] == pytest.approx(30.0, rel=1e-3)


def test_command_line_reports_a_missing_record(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        post.main(["loop", str(tmp_path)])
    with pytest.raises(SystemExit, match="usage"):
        post.main(["nothing"])


def startup_rows(start=12e-6, tau=4e-6, acm_tau=6e-6, target=10.88e-6, dead=False, acm_end=0.0):
    rows = []
    for index in range(8001):
        t = index * 1e-8
        rise = 0.0 if t < start or dead else 1 - math.exp(-(t - start) / tau)
        acm = -1.65 if dead else acm_end - (1.65 + acm_end) * math.exp(-t / acm_tau)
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


@pytest.mark.parametrize("acm_end", [20e-3, -20e-3])
def test_node_a_away_from_vcm_fails(tmp_path, acm_end):
    write_table(tmp_path / "startup.txt", ["time", "dout", "din", "acm"], startup_rows(acm_end=acm_end))
    with pytest.raises(MeasureError, match="node-A common mode ends"):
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


def test_overload_staircase_without_the_nominal_level_fails(tmp_path):
    # a tenth more input puts the levels 0.5 uA and 0.62 uA from the nominal 5.2 uA
    rows = [(t, out, 1.1 * din) for t, out, din in overload_rows()]
    write_table(tmp_path / "overload.txt", ["time", "dout", "din"], rows)
    with pytest.raises(MeasureError, match="no single level"):
        post.overload(tmp_path)


# the ac benches sweep 20 points a decade from 1 Hz
SWEEP = [10 ** (index / 20) for index in range(190)]

# unity-gain frequency, dominant pole and double pole (Hz)
LOW_MARGIN = (10e6, 100.0, 40e6)
HIGH_MARGIN = (3e6, 300.0, 40e6)


def loop_gain(freq, unity, poles):
    scale = math.prod(abs(1 + 1j * unity / pole) for pole in poles)
    return [scale / math.prod(1 + 1j * f / pole for pole in poles) for f in freq]


def margins(unity, dominant, double):
    """Gain at 10 Hz, phase and gain margins of a loop with a dominant and a double pole.

    The phase reaches -180 deg where atan(f / dominant) + 2 atan(f / double) = pi, which is
    at f = double * sqrt(1 + 2 dominant / double).
    """
    poles = [dominant, double, double]
    pm = 180 - math.degrees(math.atan(unity / dominant) + 2 * math.atan(unity / double))
    turn = double * math.sqrt(1 + 2 * dominant / double)
    low, at_turn = loop_gain([10.0, turn], unity, poles)
    return 20 * math.log10(abs(low)), pm, -20 * math.log10(abs(at_turn))


def loop_record(loops, suffixes):
    # injection ratios (3T + 1) / 2 and 3T + 2, which the double injection turns back into T
    names, columns = ["frequency"], [SWEEP]
    for suffix, (unity, dominant, double) in zip(suffixes, loops):
        loop = loop_gain(SWEEP, unity, [dominant, double, double])
        for name, ratio in (("tv", [(3 * value + 1) / 2 for value in loop]), ("ti", [3 * value + 2 for value in loop])):
            names += [name + suffix] * 2
            columns += [[value.real for value in ratio], [value.imag for value in ratio]]
    return names, list(zip(*columns))


def test_loop_figures_of_both_loops(tmp_path):
    write_table(tmp_path / "loop.txt", *loop_record((LOW_MARGIN, HIGH_MARGIN), ("1", "4")))
    figures = post.loop(tmp_path)
    gain_db, pm, gm = margins(*LOW_MARGIN)
    assert figures["sign"] == 1
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.01)
    assert figures["unity_mhz"] == pytest.approx(10.0, rel=1e-3)
    _, pm4, gm4 = margins(*HIGH_MARGIN)
    assert figures["pm4_deg"] == pytest.approx(pm4, abs=0.05)
    assert figures["gm4_db"] == pytest.approx(gm4, abs=0.01)
    assert figures["unity4_mhz"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("output, node_a", [(LOW_MARGIN, HIGH_MARGIN), (HIGH_MARGIN, LOW_MARGIN)])
def test_common_mode_margin_is_the_worse_loop(tmp_path, output, node_a):
    write_table(tmp_path / "cmloop.txt", *loop_record((output, node_a), ("_out", "_a")))
    figures = post.cmloop(tmp_path)
    assert figures["pm_out_deg"] == pytest.approx(margins(*output)[1], abs=0.05)
    assert figures["pm_a_deg"] == pytest.approx(margins(*node_a)[1], abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margins(*LOW_MARGIN)[1], abs=0.05)
    assert figures["unity_out_mhz"] == pytest.approx(output[0] / 1e6, rel=1e-3)
    assert figures["unity_a_mhz"] == pytest.approx(node_a[0] / 1e6, rel=1e-3)


def cmrr_record():
    # 10 points a decade from 1 Hz; a common-mode zero at 10 Hz lifts the common-mode gain 3 dB where
    # the ratio is read
    freq = [10 ** (index / 10) for index in range(61)]
    differential = [4 / (1 + 1j * f / 1e6) for f in freq]
    common = [4e-3 * (1 + 1j * f / 10) for f in freq]
    rows = [(f, dm.real, dm.imag, cm.real, cm.imag) for f, dm, cm in zip(freq, differential, common)]
    return ["frequency", "adm", "adm", "acm", "acm"], rows


def test_cmrr_at_10_hz(tmp_path):
    write_table(tmp_path / "cmrr.txt", *cmrr_record())
    figures = post.cmrr(tmp_path)
    assert figures["cmrr_db"] == pytest.approx(60 - 10 * math.log10(2), abs=0.01)
    assert figures["closed_dm_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


RECORDS = {
    "pulse": lambda: (PULSE_NAMES, pulse_rows()),
    "startup": lambda: (["time", "dout", "din", "acm"], startup_rows()),
    "overload": lambda: (["time", "dout", "din"], overload_rows()),
    "powerdown": lambda: (["time", "idd"], powerdown_rows()),
    "gain": lambda: (["time", "din", "dout"], gain_rows(4.0)),
    "loop": lambda: loop_record((LOW_MARGIN, HIGH_MARGIN), ("1", "4")),
    "cmloop": lambda: loop_record((LOW_MARGIN, HIGH_MARGIN), ("_out", "_a")),
    "cmrr": cmrr_record,
}


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_record_fails(tmp_path, bench):
    with pytest.raises(MeasureError, match="no such file"):
        post.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_every_missing_column_fails(tmp_path, bench):
    names, rows = RECORDS[bench]()
    path = tmp_path / f"{bench}.txt"
    write_table(path, names, rows)
    assert post.BENCHES[bench](tmp_path)

    # a single bias line may be left out, as long as one remains
    for name in dict.fromkeys(name for name in names if not name.startswith(("nline_", "pline_"))):
        kept = [index for index, other in enumerate(names) if other != name]
        write_table(path, [names[index] for index in kept], [[row[index] for index in kept] for row in rows])
        with pytest.raises(MeasureError, match=rf"no column {name} "):
            post.BENCHES[bench](tmp_path)
