"""Records too long for sign-off, run through the Verilog-A model: python3 -m diecoa.records [RUN_FOLDER].

RUN_FOLDER is a model bench run (params.json and header.spice); by default the tt run
of signoff run. Figures go to build/records/records.txt.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import _solve, mean_between, value_at
from .model import OSDI, ROOT, SUPPLIES, ModelError, run
from .waves import MeasureError, column, read_table

DEFAULT_RUN = ROOT / "build/signoff/diecoa/spec/model/tt"
OUT = ROOT / "build/records"

# pulse oximeter timing: 100 pulses a second, EN high for 12 us from power-down, LED on for the first 8 us
PULSES = 100
PERIOD = 10e-3
FIRST = 1e-6
ENABLE = 12e-6
LED = 8e-6
AMBIENT = 0.1e-6
STEP = 2.5e-6
DEPTH = 0.01
CARDIAC = 1.2
# samples: LED on just before it falls, dark just before EN falls
LIT_SAMPLE = (LED - 0.5e-6, LED)
DARK_SAMPLE = (ENABLE - 0.5e-6, ENABLE)
MAX_STEP = "2u"

# linearity: photocurrent from -15 to 15 uA, a differential input of -30 to 30 uA
SWEEP_LIMIT = 15e-6
SWEEP_STEP = 0.1e-6
SMALL_SIGNAL = 0.5e-6
LINEAR_BAND = 0.01
NOMINAL_OUTPUT = 20e-6


def _bench(header, params, source, control):
    card = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f"""diecoa model records
.include {header}
.include {ROOT / 'benches/fixture.sp'}
{SUPPLIES}
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive
Cpd INP INN 20p
{source}
Ndut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa_model
.model diecoa_model diecoa {card}
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
* times near one second need more digits than the default to stay apart
set numdgt=15
{control}
.endc
.end
"""


def pulse_train_deck(header, params):
    source = f"""Ven ENS 0 PULSE(0 {{vdd}} {FIRST:g} 5n 5n {ENABLE:g} {PERIOD:g})
Ren ENS EN 1k
Vled LED 0 PULSE(0 1 {FIRST:g} 5n 5n {LED:g} {PERIOD:g})
Rled LED 0 1meg
* the LED step carries the cardiac modulation
Bpd INN INP I = {AMBIENT:g} + {STEP:g} * (1 + {DEPTH:g} * sin(2 * pi * {CARDIAC:g} * time)) * v(LED)"""
    control = f"""save i(Vmp) i(Vmn)
tran 10n {PULSES * PERIOD:g} 0 {MAX_STEP}
let dout = i(Vmp) - i(Vmn)
wrdata train.txt dout"""
    return _bench(header, params, source, control)


def linearity_deck(header, params):
    source = """Ven ENS 0 {vdd}
Ren ENS EN 1k
Ipd INN INP 0"""
    control = f"""save i(Vmp) i(Vmn)
dc Ipd {-SWEEP_LIMIT:g} {SWEEP_LIMIT:g} {SWEEP_STEP:g}
let dout = i(Vmp) - i(Vmn)
wrdata linearity.txt dout"""
    return _bench(header, params, source, control)


def pulse_samples(time, out, starts):
    """LED-on minus dark sample of each pulse."""
    samples = []
    for start in starts:
        lit = mean_between(time, out, start + LIT_SAMPLE[0], start + LIT_SAMPLE[1])
        dark = mean_between(time, out, start + DARK_SAMPLE[0], start + DARK_SAMPLE[1])
        samples.append(lit - dark)
    return samples


def sine_fit(times, values, frequency):
    """Mean, amplitude and phase (rad) of a sine of known frequency fitted by least squares."""
    if len(times) != len(values) or len(times) < 4:
        raise MeasureError("a sine fit needs at least four samples")
    basis = [(1.0, math.sin(2 * math.pi * frequency * t), math.cos(2 * math.pi * frequency * t)) for t in times]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(3)]
    mean, sine, cosine = _solve(normal, right)
    return mean, math.hypot(sine, cosine), math.atan2(cosine, sine)


def modulation(times, samples, frequency, depth):
    """Recovered modulation depth, its error in percent of the depth put in, and the worst sample's
    departure from the fitted sine in percent of the mean."""
    mean, amplitude, phase = sine_fit(times, samples, frequency)
    if mean == 0:
        raise MeasureError("the pulses read zero")
    recovered = amplitude / mean
    worst = max(abs(value - mean - amplitude * math.sin(2 * math.pi * frequency * t + phase))
                for t, value in zip(times, samples))
    return recovered, 100 * (recovered / depth - 1), 100 * worst / abs(mean)


def linearity(inputs, outputs, small=SMALL_SIGNAL, band=LINEAR_BAND, nominal=NOMINAL_OUTPUT):
    """Small-signal gain, worst deviation from its straight line within the nominal output in percent
    of it, and the smaller of the two sides' largest outputs up to which every point stays within band
    of the line."""
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise MeasureError("the sweep is too short")
    gain = (value_at(inputs, outputs, small) - value_at(inputs, outputs, -small)) / (2 * small)
    if gain == 0:
        raise MeasureError("the sweep shows no gain")
    offset = value_at(inputs, outputs, 0.0)
    deviation = [(out - offset) - gain * x for x, out in zip(inputs, outputs)]
    inside = [abs(d) for x, d in zip(inputs, deviation) if abs(gain * x) <= nominal]
    worst_nominal = 100 * max(inside) / nominal
    ranges = []
    for sign in (1, -1):
        side = sorted((sign * x, d, abs(out - offset)) for x, d, out in zip(inputs, deviation, outputs) if sign * x > 0)
        reach = None
        for index, (x, d, out) in enumerate(side):
            if abs(d) > band * abs(gain) * x:
                break
            reach = out
        else:
            index = len(side)
        if reach is None or index == len(side):
            raise MeasureError("the sweep does not leave the 1% band on both sides")
        ranges.append(reach)
    return gain, worst_nominal, min(ranges)


def main():
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN).resolve()
    try:
        header, parameters = folder / "header.spice", folder / "params.json"
        for path in (header, parameters, OSDI):
            if not path.is_file():
                raise ModelError(f"{path} is missing; run the model bench first")
        params = json.loads(parameters.read_text())
        OUT.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(kit, OUT / ".spiceinit")

        run(OUT, "linearity.sp", linearity_deck(header, params))
        table = read_table(OUT / "linearity.txt")
        # the source carries the photocurrent, half the differential input
        inputs = [2 * value for value in column(table, "v-sweep" if "v-sweep" in table else "i-sweep")]
        gain, deviation, reach = linearity(inputs, column(table, "dout"))

        run(OUT, "train.sp", pulse_train_deck(header, params))
        train = read_table(OUT / "train.txt")
        starts = [FIRST + index * PERIOD for index in range(PULSES)]
        samples = pulse_samples(column(train, "time"), column(train, "dout"), starts)
        recovered, depth_error, scatter = modulation(starts, samples, CARDIAC, DEPTH)
        settle = max(abs(value / (gain * 2 * STEP * (1 + DEPTH * math.sin(2 * math.pi * CARDIAC * t))) - 1)
                     for t, value in zip(starts, samples)) * 100
    except (ModelError, MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"records: {error}")

    figures = {
        "pulses": PULSES,
        "modulation_in_pct": DEPTH * 100,
        "modulation_out_pct": recovered * 100,
        "modulation_error_pct": depth_error,
        "pulse_scatter_pct": scatter,
        "settling_error_pct": settle,
        "small_signal_gain": gain,
        "deviation_20ua_pct": deviation,
        "linear_range_ua": reach * 1e6,
    }
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (OUT / "records.txt").write_text("\n".join(lines) + "\n")
    (OUT / "records_text.txt").write_text(
        f"Through the Verilog-A model with the parameters of the model bench run in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}, "
        f"a train of {PULSES} LED pulses over one second, each with EN high for 12 us from power-down and a "
        f"2.5 uA photocurrent step carrying a {DEPTH:.0%} modulation at {CARDIAC:g} Hz, gives back a modulation "
        f"depth of {recovered * 100:.4f}% ({depth_error:+.2g}% of the depth put in) from the LED-on minus dark "
        f"sample of each pulse. The worst pulse departs {scatter:.2g}% from the fitted sine and {settle:.2g}% from "
        f"the DC gain times its input at the sample. A DC sweep of the differential input keeps the output "
        f"within {deviation:.2g}% of 20 uA of a straight line up to 20 uA and within 1% of the line up to "
        f"{reach * 1e6:.1f} uA.\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
