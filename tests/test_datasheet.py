import json

import pytest

from diecoa import datasheet
from diecoa.datasheet import DatasheetError, bench_values, read_figures, summary, table


def write_log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_of_a_log(tmp_path):
    write_log(tmp_path, "post.log", "note: slowest line nb1\ngain = 4.01\nsettle_us = 6.5e-01\nx=1\n")
    assert read_figures(tmp_path / "post.log") == {"gain": 4.01, "settle_us": 0.65}


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "post.log", "gain = four\n")
    with pytest.raises(DatasheetError):
        read_figures(tmp_path / "post.log")


def test_values_over_corners_and_samples(tmp_path):
    spec = tmp_path / "spec/gain"
    for place, value in (("tt_sample_1", 0.2), ("tt_sample_2", 0.6), ("tt_sample_3", 0.4),
                         ("fast_hot_sample_1", 0.9), ("slow_cold_sample_1", 0.1)):
        write_log(spec / place, "post.log", f"error_pct = {value}\n")
    values = bench_values(tmp_path, "gain", "error_pct")
    assert len(values) == 5
    assert summary(values) == (0.1, 0.4, 0.9)


def test_typical_is_the_tt_run(tmp_path):
    assert summary({"slow_cold": 3.0, "tt": 2.0, "fast_hot": 1.0}) == (1.0, 2.0, 3.0)
    assert summary({"fast_hot": 1.0, "tt": 2.0, "slow_cold": 3.0}) == (1.0, 2.0, 3.0)


def test_missing_bench_and_figure_fail(tmp_path):
    with pytest.raises(DatasheetError):
        bench_values(tmp_path, "pulse", "gain")
    write_log(tmp_path / "spec/pulse/tt", "post.log", "gain = 4\n")
    with pytest.raises(DatasheetError):
        bench_values(tmp_path, "pulse", "settle_us")


def test_table_places_a_lone_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "TABLE", (
        ("Supply", "Active supply current", "EN high", "diecoa", "pulse", "idd_ua", "uA", "", "S"),
        ("Supply", "Power-down current", "EN low", "diecoa", "powerdown", "idd_na", "nA", "", "S"),
        ("Layout", "Input stage area", "", "input_stage", None, "input_stage.area_um2", "um2", "", "L")))
    for place, value in (("tt", 160.0), ("slow_cold", 150.0), ("fast_hot", 170.0)):
        write_log(tmp_path / "d/spec/pulse" / place, "post.log", f"idd_ua = {value}\n")
    write_log(tmp_path / "d/spec/powerdown/fast_hot", "post.log", "idd_na = 4.5\n")
    write_log(tmp_path / "i", "report.json", json.dumps({"figures": {"input_stage.area_um2": 77911.2}}))
    text = table({"diecoa": tmp_path / "d", "input_stage": tmp_path / "i"}, "a run")
    rows = text.split("   * - ")
    supply = next(row for row in rows if row.startswith("Active"))
    assert supply.split("\n     - ")[2:5] == ["150.0", "160.0", "170.0"]
    powerdown = next(row for row in rows if row.startswith("Power-down"))
    assert powerdown.split("\n     - ")[1:5] == ["EN low, fast_hot", "", "", "4.5"]
    area = next(row for row in rows if row.startswith("Input stage area"))
    assert area.split("\n     - ")[3] == "77911"


def test_a_row_run_at_other_parameters_stays_apart(tmp_path):
    spec = tmp_path / "spec/pulse"
    for place, value in (("tt", 0.6), ("slow_cold", 0.7), ("tt_ambient_2u", 1.1), ("fast_hot_ambient_2u", 0.9)):
        write_log(spec / place, "post.log", f"settle_us = {value}\n")
    assert bench_values(tmp_path, "pulse", "settle_us") == {"tt": 0.6, "slow_cold": 0.7}
    assert bench_values(tmp_path, "pulse@ambient_2u", "settle_us") == {"tt_ambient_2u": 1.1,
                                                                       "fast_hot_ambient_2u": 0.9}
    with pytest.raises(DatasheetError, match="at ambient_1u"):
        bench_values(tmp_path, "pulse@ambient_1u", "settle_us")
