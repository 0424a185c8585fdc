"""Production offset trim: binary search of the code at 27 C with the inputs open.

Run as a command bench: python3 -m diecoa.trim. It reads the corner's models and
the cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints code, offset_before_na and offset_after_na.
"""

import os
import sys
from pathlib import Path

from .measure import NOMINAL_GAIN, mean_between
from .ngshared import Spice, SpiceError, command_bench

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
TRIM_TEMP = 27.0
CHECK_TEMPS = (-20.0, 27.0, 85.0)
# a part whose own offset sits far from mid-code: 1 uA of differential input added by the bench
FAR_OFFSET = 1e-6
# each reading powers the part up from its power-down state, as the tester does, and averages the
# output over the last microsecond; a direct operating point failed on some mismatch samples
POWER_UP_STEP = "10n"
POWER_UP_END = 12e-6
# a 100 ns largest step reads the same as 20 ns and is faster, but it stopped on one power-up at
# -20 C, so a power-up that stops is run once more with the finer step
POWER_UP_MAX_STEPS = ("100n", "20n")
MEAN_WINDOW = 1e-6
SETTLED_DRIFT = 2e-9


class TrimError(Exception):
    """The procedure could not finish."""


def search(output, bits=BITS):
    """Code whose output lies nearest zero, for an output that rises with the code.

    output(code) returns the differential output current. A successive
    approximation keeps each bit while the output stays at or below zero, then
    the code and the next one up are compared.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if output(trial) <= 0:
            code = trial
    if code == 0 and output(0) > 0:
        return 0
    if code < (1 << bits) - 1 and abs(output(code + 1)) < abs(output(code)):
        return code + 1
    return code


def procedure(output):
    """output(code, temp, added) gives the differential output current; returns the figures.

    added is a differential input current that the bench adds to the part's own
    offset. The part is trimmed and checked as it is, then again with FAR_OFFSET
    added, which moves the code far from mid-scale.
    """
    figures = {}
    for prefix, added in (("", 0.0), ("far_", FAR_OFFSET)):
        code = search(lambda trial: output(trial, TRIM_TEMP, added))
        after = max(abs(output(code, temp, added)) / NOMINAL_GAIN for temp in CHECK_TEMPS)
        figures[f"{prefix}code"] = code
        figures[f"{prefix}offset_after_na"] = after * 1e9
    before = (output(31, TRIM_TEMP, 0.0) + output(32, TRIM_TEMP, 0.0)) / 2 / NOMINAL_GAIN
    figures["offset_before_na"] = before * 1e9
    return figures


def _deck(folder, header, netlist):
    lines = ["diecoa production trim, inputs open", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in
              ("cells/coa.sp", "cells/diecoa.sp", "benches/fixture.sp", "benches/trim.cir")]
    path = Path(folder) / "trim.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    return path


def _measure(spice, code, temp, added=0.0):
    """Output after a power-up at one code and temperature: the mean over the last microsecond."""
    # the bench's source carries half the differential input out of INN and into INP
    spice.command(f"alterparam added={added / 2:.6g}")
    spice.command(f"alterparam code={code}")
    for max_step in POWER_UP_MAX_STEPS:
        spice.command("reset")
        spice.command(f"option temp={temp}")
        start = len(spice.log)
        spice.command(f"tran {POWER_UP_STEP} {POWER_UP_END} 0 {max_step}")
        text = "".join(spice.log[start:]).lower()
        if not any(mark in text for mark in ("aborted", "could not be simulated", "timestep too small")):
            break
        print(f"note: the power-up at code {code}, {temp:g} C stopped with a largest step of {max_step}")
    else:
        raise SpiceError(f"the power-up failed at code {code}, {temp} C")
    time = spice.vector("time")
    out = [plus - minus for plus, minus in zip(spice.vector("vmp#branch"), spice.vector("vmn#branch"))]
    settled = mean_between(time, out, POWER_UP_END - MEAN_WINDOW, POWER_UP_END)
    earlier = mean_between(time, out, POWER_UP_END - 3 * MEAN_WINDOW, POWER_UP_END - 2 * MEAN_WINDOW)
    if abs(settled - earlier) > SETTLED_DRIFT:
        raise SpiceError(f"the output still moved {abs(settled - earlier) * 1e9:.1f} nA between the last "
                         f"microseconds at code {code}, {temp} C")
    return settled


def simulator(deck):
    # ngspice reads the kit's .spiceinit from the working folder when it starts
    os.chdir(deck.parent)
    spice = Spice()
    spice.command("set num_threads=1")
    spice.command(f"source {deck.name}")
    cache = {}

    def output(code, temp, added=0.0):
        if (code, temp, added) not in cache:
            cache[code, temp, added] = _measure(spice, code, temp, added)
            print(f"note: code {code} at {temp:g} C with {added * 1e9:.0f} nA added gives "
                  f"{cache[code, temp, added] * 1e9:.2f} nA out")
        return cache[code, temp, added]

    return output


def main():
    try:
        header, netlist, folder = command_bench(TrimError)
        figures = procedure(simulator(_deck(folder, header, netlist)))
    except (TrimError, SpiceError) as error:
        sys.exit(f"trim: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
