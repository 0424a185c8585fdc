"""Datasheet figures from a signoff run: python3 -m diecoa.figures RUN OUT [--run-name NAME]."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import post
from .measure import _unwrapped_phase, loop_margins, mean_between
from .waves import MeasureError, column, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
WIDTH_IN = 6.0
DPI = 100

# pulse bench: EN rises at 1, 21 and 37 us, each pulse is enabled for 12 us
PULSE_SPAN = (-0.5e-6, 12e-6)
ZOOM_SPAN = (-0.2e-6, 3e-6)
ZOOM_UA = 1.0
OFFSET_LIMIT_NA = 60.0
SETTLE_LIMIT_US = 2.0
NOISE_BAND = (100.0, 100e3)
WIDE_BAND = (100.0, 100e6)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _corner_folder(run, bench, corner):
    # a run may be given per corner, as build/sim_noise_{corner}/spec
    return Path(str(run).format(corner=corner)) / bench / corner


def _save(figure, png, note, bottom):
    # the footnote names the run below the axes
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3", ha="left", va="bottom")
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    _pyplot().close(figure)
    print(f"figures: wrote {png}")


def _note(bench, corners, run_name, netlist):
    where = corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"
    words = f"{bench} bench at {where}"
    if netlist:
        words += f" ({netlist})"
    return f"{words}, run {run_name}"


# pulse response at the corners

def _pulse_record(folder):
    path = folder / "pulse.txt"
    table = read_table(path)
    time = column(table, "time", path)
    out = column(table, "dout", path)
    rises, _ = post._edges(time, column(table, "en", path))
    if len(rises) != 3:
        raise MeasureError(f"{path}: EN rises {len(rises)} times, the bench has 3")
    end = time[-1]
    return time, out, rises, mean_between(time, out, end - post.REFERENCE_WINDOW, end)


def _window(time, values, start):
    shown = [(t - start, value) for t, value in zip(time, values)
             if start + PULSE_SPAN[0] <= t <= start + PULSE_SPAN[1]]
    if len(shown) < 2:
        raise MeasureError(f"no points from {PULSE_SPAN[0] * 1e6:g} to {PULSE_SPAN[1] * 1e6:g} us after EN")
    return [point[0] for point in shown], [point[1] for point in shown]


def pulse_corners(run, png, note):
    pyplot = _pyplot()
    figure, (full, zoom) = pyplot.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=False)
    for corner in CORNERS:
        time, out, rises, final = _pulse_record(_corner_folder(run, "pulse", corner))
        for start, style, label in ((rises[0], "-", "first"), (rises[1], "--", "repeated")):
            shifted, values = _window(time, out, start)
            elapsed = [t * 1e6 for t in shifted]
            full.plot(elapsed, [value * 1e6 for value in values], style, color=COLORS[corner], linewidth=1,
                      label=f"{corner}, {label}")
            zoom.plot(elapsed, [(value - final) * 1e6 for value in values], style,
                      color=COLORS[corner], linewidth=1)

    full.set_ylabel("dout (uA)")
    full.set_xlim(PULSE_SPAN[0] * 1e6, PULSE_SPAN[1] * 1e6)
    full.legend(fontsize=7, ncol=3, loc="center")
    full.grid(True, alpha=0.3)
    band = post.SETTLE_BAND * 1e6
    zoom.axhspan(-band, band, color="0.85", label=f"{band:g} uA, 1% of the 20 uA step")
    zoom.set_xlim(ZOOM_SPAN[0] * 1e6, ZOOM_SPAN[1] * 1e6)
    zoom.set_ylim(-ZOOM_UA, ZOOM_UA)
    zoom.set_xlabel("time after EN (us)")
    zoom.set_ylabel("dout - settled level (uA)")
    zoom.legend(fontsize=7, loc="lower right")
    zoom.grid(True, alpha=0.3)
    full.set_title("Output current after EN, first and repeated pulse", fontsize=10)
    _save(figure, png, note, 0.03)


# loop gain at the corners

def _loop_responses(folder):
    path = folder / "loop.txt"
    table = read_table(path)
    freq = column(table, "frequency", path)
    return freq, {"unity gain": post._loop_gain(table, path, "1"), "gain 4": post._loop_gain(table, path, "4")}


def loop_gain(run, png, note):
    pyplot = _pyplot()
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    for corner in CORNERS:
        freq, responses = _loop_responses(_corner_folder(run, "loop", corner))
        for (name, response), style in zip(responses.items(), ("-", "--")):
            pm_deg = loop_margins(freq, response)[2]
            magnitude.semilogx(freq, [20 * math.log10(abs(value)) for value in response], style,
                               color=COLORS[corner], linewidth=1, label=f"{corner}, {name}, PM {pm_deg:.0f} deg")
            phase.semilogx(freq, _unwrapped_phase(response), style, color=COLORS[corner], linewidth=1)

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7, ncol=2, loc="lower left")
    magnitude.grid(True, which="both", alpha=0.3)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    magnitude.set_title("Differential loop gain, unity-gain and gain-4 feedback", fontsize=10)
    _save(figure, png, note, 0.03)


# settling against ambient current

AMBIENT_COLUMNS = ("ambient_ua", "settle_us", "settle_first_us", "settle_repeat_us", "corner", "run")


def read_ambient(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    missing = [name for name in AMBIENT_COLUMNS if name not in rows[0]]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in AMBIENT_COLUMNS}
    for number, row in enumerate(rows, start=2):
        for name in AMBIENT_COLUMNS[:-2]:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {number} has no number in {name}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: row {number} holds {value} in {name}")
            table[name].append(value)
        table["corner"].append(row["corner"])
        table["run"].append(row["run"])
    if len(set(table["run"])) != 1:
        raise MeasureError(f"{path}: rows come from the runs {', '.join(sorted(set(table['run'])))}")
    return table


def settling_ambient(source, png, note):
    table = read_ambient(source)
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, 3.6))
    for corner in dict.fromkeys(table["corner"]):
        order = sorted((index for index, name in enumerate(table["corner"]) if name == corner),
                       key=table["ambient_ua"].__getitem__)
        ambient = [table["ambient_ua"][index] for index in order]
        for name, style, label in (("settle_first_us", "o-", "first pulse"),
                                   ("settle_repeat_us", "s--", "repeated pulse")):
            axis.plot(ambient, [table[name][index] for index in order], style, color=COLORS[corner], linewidth=1,
                      markersize=4, label=f"{corner}, {label}", fillstyle="full" if name == "settle_first_us" else "none")
    axis.axhline(SETTLE_LIMIT_US, color="black", linestyle=":", linewidth=1, label="2 us limit")
    axis.set_xlabel("ambient photocurrent (uA)")
    axis.set_ylabel("settling time to 0.2 uA (us)")
    axis.set_ylim(0, 1.15 * SETTLE_LIMIT_US)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Settling after EN against ambient current, trim code 32", fontsize=10)
    _save(figure, png, note.format(run=table["run"][0]), 0.05)


# offset before and after trim

def _values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in ("row", "where", "value")):
        raise MeasureError(f"{path}: no row, where and value columns")
    return rows


def _row_by_corner(rows, name, path):
    found = {corner: [] for corner in CORNERS}
    for row in rows:
        if row["row"] != name:
            continue
        corner = row["where"].split()[0]
        if corner in found:
            try:
                found[corner].append(float(row["value"]))
            except ValueError:
                raise MeasureError(f"{path}: {name} at {row['where']} is not a number") from None
    return found


def _logged_before(run, corner):
    """Untrimmed offsets that the trim search printed for each sample of a corner."""
    folders = sorted(Path(run).glob(f"trim/{corner}_sample_*"))
    if not folders:
        raise MeasureError(f"{Path(run) / 'trim'}: no {corner} samples")
    values = []
    for folder in folders:
        log = folder / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        match = re.search(r"^offset_before_na = (\S+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise MeasureError(f"{log}: no offset_before_na")
        values.append(float(match.group(1)))
    return values


def offset_trim(run, png, note):
    path = Path(run) / "values.csv"
    rows = _values(path)
    groups = {"before trim": _row_by_corner(rows, "offset_untrimmed", path),
              "after trim": _row_by_corner(rows, "offset_trimmed", path),
              "after trim, 1 uA added": _row_by_corner(rows, "far_code_trim", path)}
    for corner in CORNERS:
        if not groups["before trim"][corner]:
            groups["before trim"][corner] = _logged_before(run, corner)
    for group, found in groups.items():
        for corner, values in found.items():
            if not values:
                raise MeasureError(f"{path}: no {group} offsets at {corner}")

    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, 3.8))
    shifts = (-0.25, 0.0, 0.25)
    markers = ("o", "s", "^")
    for (group, found), shift, marker in zip(groups.items(), shifts, markers):
        for position, corner in enumerate(CORNERS):
            values = [abs(value) for value in found[corner]]
            spread = [position + shift + 0.1 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
            axis.plot(spread, values, marker, color=COLORS[corner], markersize=4, alpha=0.8,
                      fillstyle="full" if group == "before trim" else "none")
        axis.plot([], [], marker, color="0.3", markersize=4, fillstyle="full" if group == "before trim" else "none",
                  label=group)
    axis.axhline(OFFSET_LIMIT_NA, color="black", linestyle=":", linewidth=1, label="60 nA limit after trim")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|input offset| (nA)")
    axis.set_ylim(0, 1.3 * axis.get_ylim()[1])
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7, loc="upper center", ncol=2)
    axis.set_title("Input-referred offset over the mismatch samples", fontsize=10)
    _save(figure, png, note, 0.05)


# input noise density

def _noise_density(folder):
    path = folder / "noise.txt"
    table = read_table(path)
    freq = column(table, "frequency", path)
    density = column(table, "in_density", path)
    if freq[0] > WIDE_BAND[0] * 1.001 or freq[-1] < WIDE_BAND[1] * 0.999:
        raise MeasureError(f"{path}: spans {freq[0]:g} to {freq[-1]:g} Hz, not 100 Hz to 100 MHz")
    if min(density) <= 0:
        raise MeasureError(f"{path}: the density is not positive everywhere")
    return freq, density


def _integrated(freq, density, top=math.inf):
    return math.sqrt(sum((f1 - f0) * (d0 * d0 + d1 * d1) / 2
                         for f0, f1, d0, d1 in zip(freq, freq[1:], density, density[1:]) if f1 <= top * 1.001))


def noise_density(run, png, note):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, 3.8))
    for corner in CORNERS:
        freq, density = _noise_density(_corner_folder(run, "noise", corner))
        axis.loglog(freq, density, color=COLORS[corner], linewidth=1,
                    label=f"{corner}, {_integrated(freq, density, NOISE_BAND[1]) * 1e9:.2f} and "
                          f"{_integrated(freq, density) * 1e9:.1f} nA rms")
    axis.axvspan(*NOISE_BAND, color="0.9", zorder=0, label="specification's band")
    axis.set_xlim(*WIDE_BAND)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise current (A/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, title="integrated to 100 kHz and to 100 MHz", title_fontsize=7)
    axis.set_title("Input-referred noise current density, .noise estimate", fontsize=10)
    _save(figure, png, note, 0.05)


# the tt pulse, and the schematic against the extracted view

def pulse_tt(run, png, note):
    path = _corner_folder(run, "pulse", "tt") / "pulse.txt"
    table = read_table(path)
    time = [value * 1e6 for value in column(table, "time", path)]
    out = [value * 1e6 for value in column(table, "dout", path)]
    enable = column(table, "en", path)
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, 3.2))
    axis.plot(time, out, linewidth=1, label="iout(OUTP) - iout(OUTN)")
    axis.plot(time, [20 * value / max(enable) for value in enable], ":", linewidth=1, label="EN (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center", fontsize=8)
    axis.set_title("Pulse bench at tt", fontsize=10)
    _save(figure, png, note, 0.05)


def views_tt(runs, png, note):
    extracted, schematic = runs
    pyplot = _pyplot()
    figure, (settle, loop) = pyplot.subplots(1, 2, figsize=(WIDTH_IN * 1.6, 3.6))
    for run, style, label in ((schematic, "--", "schematic"), (extracted, "-", "extracted")):
        time, out, rises, final = _pulse_record(_corner_folder(run, "pulse", "tt"))
        shifted, values = _window(time, out, rises[0])
        settle.plot([t * 1e6 for t in shifted], [(value - final) * 1e6 for value in values], style,
                    color=COLORS["tt"], linewidth=1, label=label)
        freq, responses = _loop_responses(_corner_folder(run, "loop", "tt"))
        response = responses["unity gain"]
        pm_deg = loop_margins(freq, response)[2]
        loop.semilogx(freq, [20 * math.log10(abs(value)) for value in response], style, color=COLORS["tt"],
                      linewidth=1, label=f"{label}, PM {pm_deg:.1f} deg")
    band = post.SETTLE_BAND * 1e6
    settle.axhspan(-band, band, color="0.85")
    settle.set_xlim(ZOOM_SPAN[0] * 1e6, ZOOM_SPAN[1] * 1e6)
    settle.set_ylim(-ZOOM_UA, ZOOM_UA)
    settle.set_xlabel("time after EN (us)")
    settle.set_ylabel("dout - settled level (uA)")
    settle.set_title("First pulse, tt", fontsize=10)
    settle.legend(fontsize=8)
    settle.grid(True, alpha=0.3)
    loop.axhline(0, color="0.4", linewidth=0.8)
    loop.set_xlabel("frequency (Hz)")
    loop.set_ylabel("unity-gain loop gain (dB)")
    loop.set_title("Unity-gain loop, tt", fontsize=10)
    loop.legend(fontsize=8)
    loop.grid(True, which="both", alpha=0.3)
    _save(figure, png, note, 0.06)


FIGURES = {"pulse_tt": (pulse_tt, "pulse"), "views_tt": (views_tt, "pulse and loop"),
           "pulse_corners": (pulse_corners, "pulse"), "loop_gain": (loop_gain, "loop"),
           "settling_ambient": (settling_ambient, "pulse"), "offset_trim": (offset_trim, "trim"),
           "noise_density": (noise_density, "noise")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diecoa.figures")
    parser.add_argument("run", help="a run's spec folder, as build/signoff/diecoa/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--run-name", default="unnamed", help="printed on every figure, as a commit")
    parser.add_argument("--netlist", default="", help="what was simulated, printed on every figure")
    parser.add_argument("--ambient", default="doc/settling_ambient.csv", help="table that make ambient writes")
    parser.add_argument("--noise-run", help="spec folder of the noise runs, {corner} for one a corner")
    parser.add_argument("--noise-name", help="run name for the noise figure")
    parser.add_argument("--schematic-run", help="spec folder of the pulse and loop benches at tt on the schematics")
    parser.add_argument("--schematic-name", help="run name of the schematic run")
    parser.add_argument("--only", nargs="+", choices=sorted(FIGURES), help="make these figures alone")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    failed = False
    for name in args.only or FIGURES:
        function, bench = FIGURES[name]
        source, run_name, corners = args.run, args.run_name, CORNERS
        if name == "settling_ambient":
            source, run_name = args.ambient, "{run}"
            corners = tuple(dict.fromkeys(read_ambient(args.ambient)["corner"])) if Path(args.ambient).is_file() else CORNERS
        elif name in ("pulse_tt", "views_tt"):
            corners = ("tt",)
            if name == "views_tt":
                if not args.schematic_run:
                    print("figures: views_tt needs --schematic-run", file=sys.stderr)
                    failed = True
                    continue
                source = (args.run, args.schematic_run)
                run_name = f"{args.run_name} and {args.schematic_name or args.run_name} (schematic)"
        elif name == "noise_density" and args.noise_run:
            source, run_name = args.noise_run, args.noise_name or args.run_name
        try:
            function(source, Path(args.out) / f"{name}.png", _note(bench, corners, run_name, args.netlist))
        except MeasureError as error:
            print(f"figures: {name}: {error}", file=sys.stderr)
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
