import math
from pathlib import Path

import pytest

from diecoa import post
from diecoa.waves import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_rows(gain=4.0, tau=0.25e-6, ambient=0.8e-6):
    rows = []
    for index in range(0, 7001):
        t = index * 2e-9
        on = t >= 1e-6
        en = 3.3 if 1e-6 <= t < 13e-6 else 0.0
        level = ambient + (gain * 5e-6 if t < 9e-6 else 0.0)
        out = 0.0 if not on else level * (1 - math.exp(-(t - 1e-6) / tau))
        if t >= 9e-6:
            out = ambient + gain * 5e-6 * math.exp(-(t - 9e-6) / tau)
        rows.append((t, out, 120e-6, en))
    return rows


def test_pulse_figures(tmp_path):
    write_table(tmp_path / "pulse.txt", ["time", "dout", "idd", "en"], pulse_rows())
    figures = post.pulse(tmp_path)
    assert figures["gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(120.0)
    # 20.8 uA into a 0.2 uA band: ln(104) time constants
    assert figures["settle_us"] == pytest.approx(0.25 * math.log(20.8 / 0.2), rel=0.02)


def test_pulse_of_a_sign_swapped_amplifier(tmp_path):
    write_table(tmp_path / "pulse.txt", ["time", "dout", "idd", "en"], pulse_rows(gain=-4.0, ambient=-0.8e-6))
    assert post.pulse(tmp_path)["gain"] == pytest.approx(-4.0, rel=1e-3)


def test_two_pulses_are_told_apart(tmp_path):
    slow = [(t, out * 0.5, idd, en) for t, out, idd, en in pulse_rows(tau=0.5e-6)]
    fast = [(t + 20e-6, out, idd, en) for t, out, idd, en in pulse_rows(tau=0.25e-6)[1:]]
    write_table(tmp_path / "pulse.txt", ["time", "dout", "idd", "en"], slow + fast)
    figures = post.pulse(tmp_path)
    assert figures["gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gain_first"] == pytest.approx(2.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(0.25 * math.log(20.8 / 0.2), rel=0.02)
    assert figures["settle_first_us"] == pytest.approx(0.5 * math.log(10.4 / 0.2), rel=0.02)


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
