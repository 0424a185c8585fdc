"""Print a bench's figures from what its deck wrote: python3 -m diecoa.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

from .measure import (NOMINAL_GAIN, compression_point, double_injection, loop_margins, mean_between,
                      pulse_gain, ratio_db, settling_time, slope_error, value_at)
from .waves import MeasureError, column, read_table

SETTLE_BAND = 0.2e-6
GAIN_WINDOWS = ((4.5e-6, 5e-6), (9.5e-6, 10e-6))
LEVEL_WINDOW = 0.5e-6
PULSE_WINDOW = 8e-6
REFERENCE_ENABLE = 30e-6
REFERENCE_WINDOW = 1e-6
LINE_BAND = 0.01
# startup bench: code 31 adds -20 nA to the differential input
STARTUP_DAC = -20e-9
STARTUP_ACM_BAND = 10e-3
# overload bench: staircase levels end at 6, 8, ... 32 us and the last at 36 us
STAIR_START = 6e-6
STAIR_STEP = 2e-6
STAIR_LEVELS = 14
STAIR_LAST_END = 36e-6
STAIR_WINDOW = 0.3e-6
LINEAR_LOSS = 0.01
NOMINAL_INPUT = 5.2e-6
NOMINAL_TOLERANCE = 0.5e-6
OVERLOAD_END = 47e-6
RECOVERY_WINDOW = 8e-6
RECOVERY_BAND = 0.01


def _table(folder, name):
    path = Path(folder) / name
    return read_table(path), path


def _edges(time, signal):
    """Rising and falling crossings of the midpoint between the signal's least and greatest value."""
    half = (max(signal) + min(signal)) / 2
    rises, falls = [], []
    for index in range(len(time) - 1):
        low, high = signal[index], signal[index + 1]
        if (low < half) == (high < half):
            continue
        share = (half - low) / (high - low)
        edge = time[index] + share * (time[index + 1] - time[index])
        (rises if high >= half else falls).append(edge)
    return rises, falls


def _one_pulse(time, out, din, idd, rise, step_end, enable_end, final):
    """Gain, settling and supply of one pulse, in windows ending at the step's and EN's falling edges."""
    high = (step_end - LEVEL_WINDOW, step_end)
    low = (enable_end - LEVEL_WINDOW, enable_end)
    step = mean_between(time, din, *high) - mean_between(time, din, *low)
    return {
        "gain": pulse_gain(time, out, step, high, low),
        "settle_us": settling_time(time, out, rise, step_end, SETTLE_BAND, final=final) * 1e6,
        "idd_ua": mean_between(time, idd, step_end - REFERENCE_WINDOW, step_end) * 1e6,
    }


def _lines(table, path, vdd):
    """Bias lines as distances from their rails: nline_ columns from VSS, pline_ columns from VDD."""
    lines = {}
    for name, values in table.items():
        if name.startswith("nline_"):
            lines[name[6:]] = values
        elif name.startswith("pline_"):
            lines[name[6:]] = [supply - value for supply, value in zip(vdd, values)]
    if not lines:
        raise MeasureError(f"{path}: no bias line columns")
    return lines


def pulse(folder):
    """Both pulses judged against the output settled through the long enable at the same photocurrent."""
    table, path = _table(folder, "pulse.txt")
    time = column(table, "time", path)
    out = column(table, "dout", path)
    idd = column(table, "idd", path)
    vdd = column(table, "vdd", path)
    din = column(table, "din", path)
    rises, falls = _edges(time, column(table, "en", path))
    if len(rises) != 3 or len(falls) != 2:
        raise MeasureError(f"{path}: EN rises {len(rises)} and falls {len(falls)} times, the bench has 3 and 2")
    _, step_ends = _edges(time, din)
    step_ends = [next((edge for edge in step_ends if rise < edge < fall), None) for rise, fall in zip(rises, falls)]
    if None in step_ends:
        raise MeasureError(f"{path}: the photodiode step does not end inside each of the first two enables")
    end = time[-1]
    if end - rises[2] < REFERENCE_ENABLE:
        raise MeasureError(f"{path}: the long enable lasts {(end - rises[2]) * 1e6:.1f} us")
    final = mean_between(time, out, end - REFERENCE_WINDOW, end)
    drift = final - mean_between(time, out, end - 10e-6 - REFERENCE_WINDOW, end - 10e-6)
    first = _one_pulse(time, out, din, idd, rises[0], step_ends[0], falls[0], final)
    repeat = _one_pulse(time, out, din, idd, rises[1], step_ends[1], falls[1], final)

    lines = _lines(table, path, vdd)
    levels = {name: mean_between(time, values, end - REFERENCE_WINDOW, end) for name, values in lines.items()}
    wake = {}
    for name, values in lines.items():
        band = LINE_BAND * abs(levels[name])
        wake[name] = max(settling_time(time, values, rise, rise + PULSE_WINDOW, band, final=levels[name],
                                       must_leave=False)
                         for rise in rises[:2])
    slowest = max(wake, key=wake.get)

    worse_gain = max((first["gain"], repeat["gain"]), key=lambda value: abs(value - NOMINAL_GAIN))
    settle_us = max(first["settle_us"], repeat["settle_us"])
    idd_ua = max(first["idd_ua"], repeat["idd_ua"])
    supply = mean_between(time, vdd, end - REFERENCE_WINDOW, end)
    print(f"note: slowest bias line {slowest}; the reference output drifted {drift * 1e9:.1f} nA over its last 10 us")
    return {"gain": worse_gain, "settle_us": settle_us, "idd_ua": idd_ua,
            "gain_first": first["gain"], "gain_repeat": repeat["gain"],
            "settle_first_us": first["settle_us"], "settle_repeat_us": repeat["settle_us"],
            "bias_wake_us": wake[slowest] * 1e6, "energy_nj": supply * idd_ua * settle_us * 1e-3,
            "reference_ua": final * 1e6, "reference_drift_na": drift * 1e9,
            "acm_mv": mean_between(time, column(table, "acm", path), end - REFERENCE_WINDOW, end) * 1e3,
            "ocm_mv": mean_between(time, column(table, "ocm", path), end - REFERENCE_WINDOW, end) * 1e3}


def startup(folder):
    """Time for the output to reach four times the input, and for the node-A common mode to reach VCM."""
    table, path = _table(folder, "startup.txt")
    time = column(table, "time", path)
    out = column(table, "dout", path)
    target = NOMINAL_GAIN * (column(table, "din", path)[-1] + STARTUP_DAC)
    acm = column(table, "acm", path)
    end = time[-1]
    if abs(out[-1] - target) > SETTLE_BAND:
        raise MeasureError(f"{path}: the output ends at {out[-1] * 1e6:.3f} uA, not within "
                           f"{SETTLE_BAND * 1e6:.1f} uA of {target * 1e6:.3f} uA: the amplifier did not start")
    if abs(acm[-1]) > STARTUP_ACM_BAND:
        raise MeasureError(f"{path}: the node-A common mode ends {acm[-1] * 1e3:.1f} mV from VCM")
    return {"out_us": settling_time(time, out, time[0], end, SETTLE_BAND, final=target) * 1e6,
            "acm_us": settling_time(time, acm, time[0], end, STARTUP_ACM_BAND, final=0.0) * 1e6,
            "target_ua": target * 1e6}


def overload(folder):
    """Output at 1% compression of the staircase, and recovery after an input of four nominal steps."""
    table, path = _table(folder, "overload.txt")
    time = column(table, "time", path)
    out = column(table, "dout", path)
    din = column(table, "din", path)
    ends = [STAIR_START + STAIR_STEP * index for index in range(STAIR_LEVELS)] + [STAIR_LAST_END]
    levels = [(mean_between(time, din, end - STAIR_WINDOW, end), mean_between(time, out, end - STAIR_WINDOW, end))
              for end in ends]
    compression = compression_point(levels, LINEAR_LOSS)
    nominal = [level for level in levels if abs(level[0] - NOMINAL_INPUT) < NOMINAL_TOLERANCE]
    if len(nominal) != 1:
        raise MeasureError(f"{path}: the staircase has no single level at {NOMINAL_INPUT * 1e6:.1f} uA")
    final = nominal[0][1]
    recovery = settling_time(time, out, OVERLOAD_END, OVERLOAD_END + RECOVERY_WINDOW, abs(final) * RECOVERY_BAND,
                             final=final, must_leave=False)
    if recovery >= RECOVERY_WINDOW:
        print(f"note: the output had not returned within 1% by the end of the pulse, "
              f"{RECOVERY_WINDOW * 1e6:.0f} us after the overload")
    overloaded = mean_between(time, out, OVERLOAD_END - STAIR_WINDOW, OVERLOAD_END)
    return {"linear_range_ua": compression * 1e6, "small_signal_gain": (levels[1][1] - levels[0][1]) /
            (levels[1][0] - levels[0][0]), "recovery_us": recovery * 1e6, "overload_out_ua": overloaded * 1e6}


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


BENCHES = {"pulse": pulse, "startup": startup, "overload": overload, "powerdown": powerdown, "gain": gain, "loop": loop, "cmloop": cmloop, "cmrr": cmrr}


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
