"""Parameters of the Verilog-A model from block runs at one corner, and the model against the transistors.

Run as a command bench: python3 -m diecoa.model. It reads the corner's models and the
cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, writes the
parameters it used to params.json there and prints them with bandwidth_error_pct.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import (bandwidth_3db, double_injection, error_pct, fit_error, fit_poles, first_order_tau,
                      loop_margins, mean_between, value_at)
from .ngshared import command_bench
from .waves import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/diecoa.osdi"
MIRRORS = ROOT / "cells/mirrors.sp"

# test conditions
PHOTODIODE = 20e-12
AMBIENT = 0.1e-6
# a trimmed part sits at code 32; the dac step is read between it and full scale
CODE = 32
HIGH_CODE = 63
OVERLOAD = 20e-6
SWEEP = "dec 20 10 100meg"
# a cold start from the DC supply reaches the levels of a 60 us optran by 20 us at tt; 25 us keeps a margin.
# 20 ns optran steps and 10 ns power-up steps, because longer ones stalled at ss, 3.6 V, -20 C with the
# drawn blocks extracted
OPTRAN = "optran 0 0 0 20n 25u 0"
POWER_UP = "tran 10n 12u 0 10n"
ENABLE_EDGE = 1e-6
WAKE_WINDOW = 2e-6
MEAN_WINDOW = (11e-6, 12e-6)
OFF_WINDOW = (0.2e-6, 0.9e-6)
# the pole fit spans the loop's crossover and a little more, below the resonances near 10 MHz
FIT_SPAN = 3.0
FIT_LIMIT = 0.05


# supplies, mid-rail and reference, as the benches of benches/ feed them
SUPPLIES = """Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vcm VCMS 0 {vdd/2}
Rcm VCMS VCM 1k
Xiref IREFS VDDB 0 iref_source
Viref IREFS IREF 0"""


class ModelError(Exception):
    """The bench could not finish."""


def _drives(tag, code=CODE):
    return f"""Vcm{tag} VCMS{tag} 0 {{vdd/2}}
Rcm{tag} VCMS{tag} VCM{tag} 1k
Ven{tag} ENS{tag} 0 {{vdd}}
Ren{tag} ENS{tag} EN{tag} 1k
Xtrim{tag} T0{tag} T1{tag} T2{tag} T3{tag} T4{tag} T5{tag} 0 trim_drive code={code}
Xiref{tag} IREFS{tag} VDDB 0 iref_source
Viref{tag} IREFS{tag} IREF{tag} 0
"""


def _pins(tag):
    return f"VCM{tag} IREF{tag} EN{tag} T0{tag} T1{tag} T2{tag} T3{tag} T4{tag} T5{tag} VDD 0"


def _closed_loop(tag, device):
    # the closed-loop bench shared by the transistors and the model
    return _drives(tag) + f"""Cpd{tag} INP{tag} INN{tag} {PHOTODIODE:g}
Ipd{tag} INN{tag} INP{tag} dc {AMBIENT:g} ac 1
{device}
Vmp{tag} OUTP{tag} LP{tag} 0
Vmn{tag} OUTN{tag} LN{tag} 0
Xlp{tag} LP{tag} VCM{tag} 0 adc_load
Xln{tag} LN{tag} VCM{tag} 0 adc_load
"""


def node_capacitors(path=MIRRORS):
    """The cap_cmim lines on node AP of the mirrors, as drawn."""
    lines = [line.split(";")[0].split() for line in Path(path).read_text().splitlines()]
    found = [words[4:] for words in lines if len(words) >= 5 and words[0].upper().startswith("XCA")
             and words[1].upper() == "AP" and words[3] == "cap_cmim"]
    if not found:
        raise ModelError(f"{path} has no cap_cmim on AP")
    return found


def transistor_ac_deck(header, netlist):
    capacitors = "\n".join(f"XCAM{index} CAM 0 cap_cmim {' '.join(sizes)}"
                           for index, sizes in enumerate(node_capacitors(), start=1))
    return f"""diecoa model extraction, gain-4 loop opened for ac, closed-loop bench and blocks
.include {header}
.include {netlist}
.include {ROOT / 'cells/coa.sp'}
.include {ROOT / 'cells/diecoa.sp'}
.include {ROOT / 'benches/fixture.sp'}
Vdd VDD 0 {{vdd}}
Vddb VDDB 0 {{vdd}}

* gain-4 loop, voltage injection
{_drives('v')}Cpdv INPv INNv {PHOTODIODE:g}
Ipdv INNv INPv {AMBIENT:g}
Xvolt INPv INNv OUTPv OUTNv FBPv FBNv {_pins('v')} coa
Xfbv FBPv FBNv RIPv RINv 0 feedback
Xlpv OUTPv VCMv 0 adc_load
Xlnv OUTNv VCMv 0 adc_load
Vppv RIPv INPv dc 0 ac 1
Vpnv RINv INNv dc 0 ac 1 180

* gain-4 loop, current injection, probes on the feedback terminals and the loads
{_drives('i')}Cpdi INPi INNi {PHOTODIODE:g}
Ipdi INNi INPi {AMBIENT:g}
Xcur INPi INNi OUTPi OUTNi FBPi FBNi {_pins('i')} coa
Vfpi FBPi FQPi 0
Vfni FBNi FQNi 0
Xfbi FQPi FQNi RIPi RINi 0 feedback
Vlpi OUTPi LPi 0
Vlni OUTNi LNi 0
Xlpi LPi VCMi 0 adc_load
Xlni LNi VCMi 0 adc_load
Vppi RIPi INPi 0
Vpni RINi INNi 0
Iipi 0 INPi dc 0 ac 1
Iini 0 INNi dc 0 ac 1 180

* closed loop
{_closed_loop('d', f"Xdut INPd INNd OUTPd OUTNd {_pins('d')} diecoa")}
* feedback network alone, fbp driven about vcm
Vcmn VCMN 0 {{vdd/2}}
Xnet FBPN FBNN INPN INNN 0 feedback
Vnfp FBPN VCMN dc 0 ac 1
Vnfn FBNN VCMN 0
Vnip INPN VCMN 0
Vnin INNN VCMN 0

* node a capacitors alone, at vcm
Vcam CAM 0 dc {{vdd/2}} ac 1
{capacitors}

.control
set num_threads=1
save v(INPv) v(INNv) v(RIPv) v(RINv) i(Vppi) i(Vpni) v(xcur.ap) v(xcur.an) i(Vfpi) i(Vfni)
save i(Vlpi) i(Vlni) v(OUTPi) v(OUTNi) v(VCMi) i(Vmpd) i(Vmnd) i(Vnip) i(Vnfn) i(Vcam) v(INPi) v(INNi)
{OPTRAN}
ac {SWEEP}
let tv = -(v(RIPv) - v(RINv)) / (v(INPv) - v(INNv))
let ti = -(i(Vppi) - i(Vpni)) / (i(Vppi) - i(Vpni) + 2)
let vad = v(xcur.ap) - v(xcur.an)
let ifb = i(Vfpi) - i(Vfni)
let iload = i(Vlpi) - i(Vlni)
let vload = v(OUTPi) - v(OUTNi)
let closed = (i(Vmpd) - i(Vmnd)) / 2
let inet2 = i(Vnip)
let inet1 = i(Vnfn)
let icap = i(Vcam)
* input node's voltage and the current into it, the injection's 2 included
let vin = v(INPi) - v(INNi)
let iin = i(Vppi) - i(Vpni) + 2
set wr_singlescale
set wr_vecnames
wrdata ac.txt tv ti vad ifb iload vload closed inet2 inet1 icap vin iin
.endc
.end
"""


def power_up_deck(header, netlist):
    # the tester's conditions of diecoa.trim: inputs open, EN raised at 1 us from power-down
    return f"""diecoa model extraction, power-up readings with the inputs open
.include {header}
.include {netlist}
.include {ROOT / 'cells/coa.sp'}
.include {ROOT / 'cells/diecoa.sp'}
.include {ROOT / 'benches/fixture.sp'}
.param code={CODE}
.param added=0
{SUPPLIES}
Ven ENS 0 PWL(0 0 1u 0 1.005u {{vdd}})
Ren ENS EN 1k
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 trim_drive code={{code}}
Iadd INN INP {{added}}
Xdut INP INN OUTP OUTN VCM IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 diecoa
Vmp OUTP LP 0
Vmn OUTN LN 0
Xlp LP VCM 0 adc_load
Xln LN VCM 0 adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vmp) i(Vmn) i(Vdd) i(Viref) v(IREF) v(xdut.xcoa.nb1)
{POWER_UP}
let out = i(Vmp) - i(Vmn)
let idd = -i(Vdd)
* names apart from the nodes: a vector named iref would shadow v(IREF)
let pin_current = i(Viref)
let pin_voltage = v(IREF)
let nb1 = v(xdut.xcoa.nb1)
wrdata low.txt out idd pin_current pin_voltage nb1
alterparam code={HIGH_CODE}
reset
{POWER_UP}
let out = i(Vmp) - i(Vmn)
wrdata high.txt out
alterparam code={CODE}
alterparam added={OVERLOAD / 2:g}
reset
{POWER_UP}
let out = i(Vmp) - i(Vmn)
wrdata overload.txt out
.endc
.end
"""


def model_deck(header, params):
    card = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f"""diecoa model, closed-loop bench
.include {header}
.include {ROOT / 'benches/fixture.sp'}
Vdd VDD 0 {{vdd}}
Vddb VDDB 0 {{vdd}}
{_closed_loop('d', f"Ndut INPd INNd OUTPd OUTNd {_pins('d')} diecoa_model")}
.model diecoa_model diecoa {card}

.control
pre_osdi {OSDI}
set num_threads=1
save i(Vmpd) i(Vmnd)
ac {SWEEP}
let closed = (i(Vmpd) - i(Vmnd)) / 2
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt closed
.endc
.end
"""


_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                      r"unable to open|could not|undefined parameter|unknown model", re.I | re.M)


def run(folder, name, text):
    deck = Path(folder) / name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log.write_text(done.stdout + done.stderr)
    found = _FAILURE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"{deck.name} failed ({reason}); see {log}")


def _real(values):
    return [value.real if isinstance(value, complex) else value for value in values]


def network(ac):
    """R2 and R1 of the rsil network from its own ac run (1 V on FBP, the rest held)."""
    r2 = 1 / abs(column(ac, "inet2")[0])
    r1 = 1 / abs(column(ac, "inet1")[0]) / 2
    return r2, r1


def node_capacitance(freq, current):
    return abs(current[0]) / (2 * math.pi * freq[0])


def extract(ac, low, high, overload):
    """Model parameters and the figures behind them, from the transistor runs."""
    freq = _real(column(ac, "frequency"))
    loop = double_injection(column(ac, "tv"), column(ac, "ti"))
    *_, unity_hz, _, _ = loop_margins(freq, loop)

    # regulated input resistance at the crossover, the photodiode taken off the input node
    amplifier = [1 / (current / voltage - 2j * math.pi * f * PHOTODIODE)
                 for f, voltage, current in zip(freq, column(ac, "vin"), column(ac, "iin"))]
    rin = value_at(freq, [value.real for value in amplifier], unity_hz) / 2
    if rin <= 0:
        raise ModelError(f"the regulated inputs read {rin:g} ohm at {unity_hz:g} Hz")
    input_pole = 1 / (2 * math.pi * 2 * rin * PHOTODIODE)

    # with the input pole known, the dominant pole and one more, which stands for the mirrors and the rest
    span = [index for index, f in enumerate(freq) if f <= FIT_SPAN * unity_hz]
    fit_freq = [freq[index] for index in span]
    fit_loop = [loop[index] * (1 + 1j * freq[index] / input_pole) for index in span]
    loop_gain, poles = fit_poles(fit_freq, fit_loop, 2)
    misfit = fit_error(fit_freq, fit_loop, loop_gain, poles)
    if misfit > FIT_LIMIT:
        raise ModelError(f"the pole fit misses the loop gain by {misfit:.1%}")
    dominant, mirror_pole = poles

    r2, r1 = network(ac)
    beta = r1 / (r1 + r2)
    ca = node_capacitance(freq, column(ac, "icap"))
    ra = 1 / (2 * math.pi * dominant * ca)
    vad, ifb, iload, vload = (column(ac, name)[0] for name in ("vad", "ifb", "iload", "vload"))
    gmo = abs(ifb / vad)
    share = abs(iload / ifb)
    if not 0.5 < share < 1:
        raise ModelError(f"the loads take {share:.1%} of the output current")
    load = abs(vload / iload)
    rout = 2 * load * share / (1 - share)
    ka = loop_gain / (ra * gmo * beta)

    closed = column(ac, "closed")
    gain = abs(closed[0])
    time = low["time"]
    out_low = mean_between(time, low["out"], *MEAN_WINDOW)
    out_high = mean_between(high["time"], high["out"], *MEAN_WINDOW)
    step = (out_high - out_low) / (HIGH_CODE - CODE) / gain
    offset = (out_low + out_high) / 2 / gain - ((CODE + HIGH_CODE) / 2 - 31.5) * step
    saturated = abs(mean_between(overload["time"], overload["out"], *MEAN_WINDOW))
    if saturated > 0.9 * gain * OVERLOAD:
        raise ModelError(f"the output reached {saturated * 1e6:.1f} uA without clipping")
    ilim = saturated / share / 2
    tau = first_order_tau(time, low["nb1"], ENABLE_EDGE, ENABLE_EDGE + WAKE_WINDOW)
    idd = mean_between(time, low["idd"], *MEAN_WINDOW)
    iref = mean_between(time, low["pin_current"], *MEAN_WINDOW)
    viref = mean_between(time, low["pin_voltage"], *MEAN_WINDOW)
    ipd = mean_between(time, low["idd"], *OFF_WINDOW)
    if ipd <= 0 or iref <= 0 or idd <= ipd or not 0 < viref < 0.9 * max(low["pin_voltage"]):
        raise ModelError(f"supply currents out of order: {idd:g} A on, {ipd:g} A off, {iref:g} A into IREF")

    params = {"rin": rin, "ioffset": offset, "itrim": step, "fmirror": mirror_pole, "ka": ka, "ra": ra, "ca": ca,
              "gmo": gmo, "ilim": ilim, "rout": rout, "r2": r2, "r1": r1, "tau": tau, "idd": idd, "ipd": ipd,
              "iref": iref, "viref": viref}
    figures = {
        "gain_db": 20 * math.log10(ka * ra * gmo),
        "loop_gain_db": 20 * math.log10(loop_gain),
        "dominant_pole_hz": dominant,
        "input_pole_mhz": input_pole / 1e6,
        "mirror_pole_mhz": mirror_pole / 1e6,
        "unity4_mhz": unity_hz / 1e6,
        "fit_error_pct": misfit * 100,
        "closed_loop_gain": gain,
        "offset_na": offset * 1e9,
        "trim_step_na": step * 1e9,
        "wake_tau_ns": tau * 1e9,
        "idd_ua": (idd + iref) * 1e6,
        "iref_ua": iref * 1e6,
        "ipd_na": ipd * 1e9,
        "ilim_ua": ilim * 1e6,
        "rin_ohm": rin,
        "ka": ka,
        "ra_mohm": ra / 1e6,
        "ca_pf": ca * 1e12,
        "gmo_us": gmo * 1e6,
        "rout_kohm": rout / 1e3,
        "r2_kohm": r2 / 1e3,
        "r1_kohm": r1 / 1e3,
    }
    return params, figures


def compare(freq, transistors, model):
    """Bandwidths of the two closed-loop responses and their error in percent of the transistors'."""
    transistor_bw = bandwidth_3db(freq, transistors)
    model_bw = bandwidth_3db(freq, model)
    return {"bandwidth_error_pct": error_pct(model_bw, transistor_bw), "bandwidth_mhz": model_bw / 1e6,
            "transistor_bandwidth_mhz": transistor_bw / 1e6, "model_gain": abs(model[0])}


def main():
    try:
        header, netlist, folder = command_bench(ModelError, OSDI)
        run(folder, "powerup.sp", power_up_deck(header, netlist))
        run(folder, "ac.sp", transistor_ac_deck(header, netlist))
        ac = read_table(folder / "ac.txt")
        low, high, overload = (read_table(folder / name) for name in ("low.txt", "high.txt", "overload.txt"))
        params, figures = extract(ac, low, high, overload)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        run(folder, "model.sp", model_deck(header, params))
        response = read_table(folder / "model_ac.txt")
        figures.update(compare(_real(column(ac, "frequency")), column(ac, "closed"), column(response, "closed")))
    except (ModelError, MeasureError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
