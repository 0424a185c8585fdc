"""Write doc/characteristics.rst, the datasheet's table of electrical characteristics, from sign-off runs.

python3 -m diecoa.datasheet --runs build/signoff --run-name TEXT
"""

import argparse
import json
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc/characteristics.rst"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
PLACE = re.compile(r"^(tt|slow_cold|fast_hot)(_sample_\d+)?(_.+)?$")
CONFIGURATIONS = ("diecoa", "input_stage", "mirrors", "output_stage", "trim_dac")
LOGS = ("post.log", "command.log", "run.log")

WHOLE = "S"
EXTRACTED = "X"
MODEL = "M"
LAYOUT = "L"
VIEWS = {WHOLE: "the whole circuit with the input stage, mirrors, output stage and trim DAC extracted and the "
                "feedback network, cmfb and bias as schematics",
         EXTRACTED: "a drawn block extracted, in its own bench, with the undrawn blocks that the bench needs as "
                    "schematics",
         MODEL: "the Verilog-A model, its parameters from the same run",
         LAYOUT: "the drawn block"}
AMBIENT = "ambient_2u"

# section, parameter, conditions, run, bench, figure, unit, limit, view
TABLE = (
    ("Closed loop", "Closed-loop current gain", "2.5 uA pulse", "diecoa", "pulse", "gain", "", "3.92 to 4.08",
     WHOLE),
    ("Closed loop", "Gain error", "10 mismatch seeds", "diecoa", "gain", "error_pct", "%", "at most 2", WHOLE),
    ("Closed loop", "Open-loop current gain", "10 Hz", "diecoa", "loop", "gain_db", "dB", "at least 55", WHOLE),
    ("Closed loop", "Unity-gain loop crossover", "", "diecoa", "loop", "unity_mhz", "MHz", "", WHOLE),
    ("Closed loop", "Unity-gain phase margin", "", "diecoa", "loop", "pm_deg", "deg", "at least 50", WHOLE),
    ("Closed loop", "Unity-gain gain margin", "", "diecoa", "loop", "gm_db", "dB", "at least 10", WHOLE),
    ("Closed loop", "Gain-4 loop crossover", "rsil network", "diecoa", "loop", "unity4_mhz", "MHz", "", WHOLE),
    ("Closed loop", "Gain-4 phase margin", "rsil network", "diecoa", "loop", "pm4_deg", "deg", "at least 50",
     WHOLE),
    ("Closed loop", "Closed-loop -3 dB bandwidth", "gain 4, photodiode", "diecoa", "model",
     "transistor_bandwidth_mhz", "MHz", "", WHOLE),
    ("Closed loop", "Closed-loop -3 dB bandwidth", "gain 4, photodiode", "diecoa", "model", "bandwidth_mhz",
     "MHz", "", MODEL),
    ("Closed loop", "Model against transistors", "-3 dB bandwidth", "diecoa", "model", "bandwidth_error_pct",
     "%", "at most 15", MODEL),
    ("Closed loop", "Common-mode loops, worst phase margin", "", "diecoa", "cmloop", "pm_deg", "deg",
     "at least 45", WHOLE),
    ("Closed loop", "Input regulation, worst phase margin", "open, 0.5 to 20 pF", "input_stage", "inloop", "pm_deg",
     "deg", "at least 45", EXTRACTED),
    ("Closed loop", "Mirror pole", "45 deg lag, mirrors alone", "mirrors", "mirror", "pole_mhz", "MHz",
     "at least 25", EXTRACTED),
    ("Closed loop", "Output stage current at clipping", "A+ and A- 1 V apart", "output_stage", "fcs", "clip_ua",
     "uA", "at least 36", EXTRACTED),
    ("Closed loop", "Linear output range", "gain within 1%", "diecoa", "overload", "linear_range_ua", "uA",
     "at least 40", WHOLE),
    ("Closed loop", "CMRR", "10 Hz, 10 mismatch seeds", "diecoa", "cmrr", "cmrr_db", "dB", "at least 40",
     WHOLE),
    ("Closed loop", "Input noise current", "100 Hz to 100 kHz", "diecoa", "noise", "in_rms_na", "nA rms",
     "at most 5", WHOLE),
    ("Closed loop", "Output noise voltage, differential", "100 Hz to 100 MHz", "diecoa", "noise", "out_wide_uv",
     "uV rms", "", WHOLE),
    ("Closed loop", "Input noise current, whole band", "100 Hz to 100 MHz, by the DC transimpedance", "diecoa",
     "noise", "in_wide_na", "nA rms", "", WHOLE),
    ("Duty-cycled use", "Settling to 1% after EN", "worse of two pulses", "diecoa", "pulse", "settle_us", "us",
     "at most 2", WHOLE),
    ("Duty-cycled use", "Settling to 1% after EN", "2 uA of ambient", "diecoa", f"pulse@{AMBIENT}", "settle_us", "us",
     "at most 2", WHOLE),
    ("Duty-cycled use", "Settling, first pulse", "from power-down", "diecoa", "pulse", "settle_first_us", "us", "",
     WHOLE),
    ("Duty-cycled use", "Settling, repeated pulse", "after 8 us off", "diecoa", "pulse", "settle_repeat_us", "us",
     "", WHOLE),
    ("Duty-cycled use", "Settling at trim code 63", "", "diecoa", "pulse_full", "settle_us", "us", "at most 2",
     WHOLE),
    ("Duty-cycled use", "Bias lines within 1%", "after EN", "diecoa", "pulse", "bias_wake_us", "us", "at most 0.3",
     WHOLE),
    ("Duty-cycled use", "Trim DAC line within 1%", "code 63, after EN", "trim_dac", "dac", "wake_us", "us",
     "at most 0.3", EXTRACTED),
    ("Duty-cycled use", "Energy from EN to settled", "", "diecoa", "pulse", "energy_nj", "nJ", "", WHOLE),
    ("Duty-cycled use", "Wake-up time constant", "line NB1 after EN", "diecoa", "model", "wake_tau_ns", "ns", "",
     WHOLE),
    ("Duty-cycled use", "Start-up, EN tied to VDD", "10 us supply ramp", "diecoa", "startup", "out_us", "us",
     "at most 30", WHOLE),
    ("Duty-cycled use", "Overload recovery", "four nominal steps", "diecoa", "overload", "recovery_us", "us",
     "at most 4", WHOLE),
    ("Supply", "Active supply current", "EN high", "diecoa", "pulse", "idd_ua", "uA", "at most 250 at tt", WHOLE),
    ("Supply", "Power-down current", "EN low", "diecoa", "powerdown", "idd_na", "nA",
     "at most 100 at fast_hot", WHOLE),
    ("Offset and trim", "Offset before trim", "10 mismatch seeds", "diecoa", "trim", "offset_before_na", "nA", "",
     WHOLE),
    ("Offset and trim", "Offset after trim", "-20 to 85 C", "diecoa", "trim", "offset_after_na", "nA",
     "at most 60", WHOLE),
    ("Offset and trim", "Offset after trim, 1 uA added", "-20 to 85 C", "diecoa", "trim", "far_offset_after_na",
     "nA", "at most 60", WHOLE),
    ("Offset and trim", "Trim step", "input-referred", "diecoa", "model", "trim_step_na", "nA", "", WHOLE),
    ("Layout", "Area", "input stage", "input_stage", None, "input_stage.area_um2", "um2", "", LAYOUT),
    ("Layout", "Largest distance to a substrate tie", "LU.b, input stage", "input_stage", "rules", "lu_b_um", "um",
     "at most 20", LAYOUT),
    ("Layout", "Spaces below the wide-metal rules", "input stage", "input_stage", "rules", "wide_space_violations", "", "0",
     LAYOUT),
    ("Layout", "Area", "mirrors", "mirrors", None, "mirrors.area_um2", "um2", "", LAYOUT),
    ("Layout", "Largest distance to a substrate tie", "LU.b, mirrors", "mirrors", "rules", "lu_b_um", "um",
     "at most 20", LAYOUT),
    ("Layout", "Spaces below the wide-metal rules", "mirrors", "mirrors", "rules", "wide_space_violations", "", "0",
     LAYOUT),
    ("Layout", "Area", "output stage", "output_stage", None, "output_stage.area_um2", "um2", "", LAYOUT),
    ("Layout", "Largest distance to a substrate tie", "LU.b, output stage", "output_stage", "rules", "lu_b_um", "um",
     "at most 20", LAYOUT),
    ("Layout", "Spaces below the wide-metal rules", "output stage", "output_stage", "rules", "wide_space_violations", "", "0",
     LAYOUT),
    ("Layout", "Area", "trim DAC", "trim_dac", None, "trim_dac.area_um2", "um2", "", LAYOUT),
    ("Layout", "Largest distance to a substrate tie", "LU.b, trim DAC", "trim_dac", "rules", "lu_b_um", "um",
     "at most 20", LAYOUT),
    ("Layout", "Spaces below the wide-metal rules", "trim DAC", "trim_dac", "rules", "wide_space_violations", "", "0",
     LAYOUT),
)


class DatasheetError(Exception):
    """A run folder or one of its figures is missing."""


def read_figures(path):
    """name = number lines of one log; any other line is ignored."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise DatasheetError(f"{path}: '{line.strip()}' is not a number") from error
    return figures


def bench_values(run, bench, figure):
    """{place: value} over every corner and sample folder of one bench.

    bench@case takes the folders of a row run at other parameters, named corner_case; a plain bench
    takes the corner and sample folders alone.
    """
    bench, _, case = bench.partition("@")
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    values = {}
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = PLACE.match(place.name)
        if not match or (match[3] or "") != (f"_{case}" if case else ""):
            continue
        for name in LOGS:
            log = place / name
            if log.is_file():
                found = read_figures(log)
                if figure in found:
                    values[place.name] = found[figure]
                    break
    if not values:
        raise DatasheetError(f"no run of {bench}{' at ' + case if case else ''} printed {figure}")
    return values


def report_figure(run, figure):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = json.loads(path.read_text()).get("figures", {})
    if figure not in figures:
        raise DatasheetError(f"{path} has no figure {figure}")
    return {"layout": float(figures[figure])}


def corner_of(place):
    match = PLACE.match(place)
    return match[1] if match else place


def summary(values):
    """Least, typical and greatest: typical is the tt run, or the median of the tt samples."""
    typical = [value for place, value in values.items() if corner_of(place) == "tt"]
    middle = typical[0] if len(typical) == 1 else (statistics.median(typical) if typical else None)
    return min(values.values()), middle, max(values.values())


def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def table(runs, run_name):
    lines = ["Electrical characteristics",
             "--------------------------",
             "",
             f"Generated by `python3 -m diecoa.datasheet` (`make characteristics`) from the sign-off runs of "
             f"{run_name}. Do not edit by hand. Least and greatest are taken over the corners tt, slow_cold and "
             "fast_hot and, where the row names them, the mismatch seeds; typical is the tt run or the median of "
             "its seeds. A figure given at one corner was simulated there alone.",
             "",
             "Views: " + "; ".join(f"{key}, {text}" for key, text in VIEWS.items()) + ".",
             ""]
    section = None
    for heading, parameter, conditions, source, bench, figure, unit, limit, view in TABLE:
        if heading != section:
            if section is not None:
                lines.append("")
            lines += [f".. list-table:: {heading}", "   :header-rows: 1", "   :widths: 30 18 9 9 9 8 12 5", "",
                      "   * - Parameter", "     - Conditions", "     - Least", "     - Typical", "     - Greatest",
                      "     - Unit", "     - Limit", "     - View"]
            section = heading
        run = runs[source]
        values = report_figure(run, figure) if bench is None else bench_values(run, bench, figure)
        least, middle, greatest = summary(values)
        if len(values) == 1:
            (place, value), = values.items()
            least = middle = greatest = None
            if corner_of(place) in ("tt", "layout"):
                middle = value
            else:
                greatest = value
                conditions = f"{conditions}, {corner_of(place)}" if conditions else corner_of(place)
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {number(least)}",
                  f"     - {number(middle)}", f"     - {number(greatest)}", f"     - {unit}", f"     - {limit}",
                  f"     - {view}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diecoa.datasheet")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff",
                        help="folder that holds a run folder a configuration, as build/signoff")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = table({name: args.runs / name for name in CONFIGURATIONS}, args.run_name)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()
