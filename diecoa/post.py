"""Print a bench's figures from what its deck wrote: python3 -m diecoa.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

from .measure import (double_injection, loop_margins, mean_between, pulse_gain, ratio_db, settling_time, slope_error,
                      value_at)
from .waves import MeasureError, column, read_table

STEP = 5e-6
SETTLE_BAND = 0.2e-6
GAIN_WINDOWS = ((4.5e-6, 5e-6), (9.5e-6, 10e-6))


def _table(folder, name):
    path = Path(folder) / name
    return read_table(path), path


def _enable_rises(time, enable):
    half = max(enable) / 2
    rises = []
    for index in range(len(time) - 1):
        if enable[index] < half <= enable[index + 1]:
            share = (half - enable[index]) / (enable[index + 1] - enable[index])
            rises.append(time[index] + share * (time[index + 1] - time[index]))
    if not rises:
        raise MeasureError("EN never rises")
    return rises


def _one_pulse(time, out, idd, start):
    # windows as for a pulse whose EN and step rise at 1 us: the step ends at 9 us, EN at 13 us
    shift = start - 1e-6
    return {
        "gain": pulse_gain(time, out, STEP, (8.5e-6 + shift, 9e-6 + shift), (12.5e-6 + shift, 13e-6 + shift)),
        "settle_us": settling_time(time, out, start, 9e-6 + shift, SETTLE_BAND) * 1e6,
        "idd_ua": mean_between(time, idd, 8e-6 + shift, 9e-6 + shift) * 1e6,
    }


def pulse(folder):
    """Figures of the last pulse, and the gain and settling of the first one after power-up."""
    table, path = _table(folder, "pulse.txt")
    time = column(table, "time", path)
    out = column(table, "dout", path)
    idd = column(table, "idd", path)
    rises = _enable_rises(time, column(table, "en", path))
    last = _one_pulse(time, out, idd, rises[-1])
    first = _one_pulse(time, out, idd, rises[0])
    return {**last, "gain_first": first["gain"], "settle_first_us": first["settle_us"]}


def gain(folder):
    table, path = _table(folder, "gain.txt")
    time = column(table, "time", path)
    points = [(mean_between(time, column(table, "din", path), *window),
               mean_between(time, column(table, "dout", path), *window)) for window in GAIN_WINDOWS]
    slope, sign, error = slope_error([point[0] for point in points], [point[1] for point in points])
    return {"slope": slope, "sign": sign, "error_pct": error}


def _margins(freq, response, prefix=""):
    gain_db, sign, pm_deg, unity_hz, gm_db, found = loop_margins(freq, response)
    figures = {f"{prefix}gain_db": gain_db, f"{prefix}sign": sign, f"{prefix}pm_deg": pm_deg,
               f"{prefix}unity_mhz": unity_hz / 1e6, f"{prefix}gm_db": gm_db}
    if not found:
        print(f"note: {prefix or 'loop '}phase never reaches -180 deg in the sweep; gm_db is the gain below "
              "unity at the sweep's end, a lower bound")
    return figures


def _loop_gain(table, path, suffix):
    return double_injection(column(table, "tv" + suffix, path), column(table, "ti" + suffix, path))


def loop(folder):
    table, path = _table(folder, "loop.txt")
    freq = column(table, "frequency", path)
    unity = _margins(freq, _loop_gain(table, path, "1"))
    four = _margins(freq, _loop_gain(table, path, "4"), "g4_")
    return {**unity, "pm4_deg": four["g4_pm_deg"], "unity4_mhz": four["g4_unity_mhz"],
            "gm4_db": four["g4_gm_db"]}


def cmloop(folder):
    table, path = _table(folder, "cmloop.txt")
    freq = column(table, "frequency", path)
    output = _margins(freq, _loop_gain(table, path, "_out"), "ocm_")
    node_a = _margins(freq, _loop_gain(table, path, "_a"), "acm_")
    return {"pm_deg": min(output["ocm_pm_deg"], node_a["acm_pm_deg"]),
            "pm_out_deg": output["ocm_pm_deg"], "pm_a_deg": node_a["acm_pm_deg"],
            "unity_out_mhz": output["ocm_unity_mhz"], "unity_a_mhz": node_a["acm_unity_mhz"],
            "gain_out_db": output["ocm_gain_db"], "gain_a_db": node_a["acm_gain_db"]}


def cmrr(folder):
    table, path = _table(folder, "cmrr.txt")
    freq = column(table, "frequency", path)
    differential = value_at(freq, column(table, "adm", path), 10.0)
    common = value_at(freq, column(table, "acm", path), 10.0)
    return {"cmrr_db": ratio_db(differential, common), "closed_dm_db": ratio_db(differential, 1.0)}


def powerdown(folder):
    table, path = _table(folder, "powerdown.txt")
    time = column(table, "time", path)
    return {"idd_na": mean_between(time, column(table, "idd", path), time[-1] - 5e-6, time[-1]) * 1e9}


BENCHES = {"pulse": pulse, "powerdown": powerdown, "gain": gain, "loop": loop, "cmloop": cmloop, "cmrr": cmrr}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m diecoa.post {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        sys.exit(f"{argv[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
