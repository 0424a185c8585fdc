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
# a temperature's first reading powers the part up from its power-down state, as the tester does;
# a direct operating point failed on some mismatch samples
POWER_UP_STEP = "10n"
POWER_UP_END = 12e-6
# a 100 ns largest step reads the same as 20 ns and is faster, but it stopped on one power-up at
# -20 C, so a power-up that stops is run once more with the finer step
POWER_UP_MAX_STEPS = ("100n", "20n")
# later readings at that temperature change the code and the added input in the paused run, as
# the tester does on a powered part. ngspice's alter of a source in a paused run ended in a
# time step too small at some changes, so the sources are external and ramp over 0.2 us
RUN_END = "2000u"
CHANGE_DELAY = 10e-9
CHANGE_RAMP = 0.2e-6
CHANGE_READ = 5e-6
MEAN_WINDOW = 1e-6
SETTLED_DRIFT = 2e-9
STOPPED = ("aborted", "could not be simulated", "timestep too small")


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
    added, which moves the code far from mid-scale. Every reading at the trim
    temperature comes first, so that each temperature is one power-up.
    """
    before = (output(31, TRIM_TEMP, 0.0) + output(32, TRIM_TEMP, 0.0)) / 2 / NOMINAL_GAIN
    cases = (("", 0.0), ("far_", FAR_OFFSET))
    codes = {prefix: search(lambda trial: output(trial, TRIM_TEMP, added)) for prefix, added in cases}
    after = {prefix: [] for prefix, _ in cases}
    for temp in CHECK_TEMPS:
        for prefix, added in cases:
            after[prefix].append(abs(output(codes[prefix], temp, added)) / NOMINAL_GAIN)

    figures = {}
    for prefix, _ in cases:
        figures[f"{prefix}code"] = codes[prefix]
        figures[f"{prefix}offset_after_na"] = max(after[prefix]) * 1e9
    figures["offset_before_na"] = before * 1e9
    return figures


def _deck(folder, header, netlist):
    lines = ["diecoa production trim, inputs open", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in
              ("cells/coa.sp", "cells/diecoa.sp", "benches/fixture.sp", "benches/trim.cir")]
    path = Path(folder) / "trim.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    return path


class Program:
    """The tester's drive of the external sources: the code bits (0 or 1) and the added input current."""

    def __init__(self):
        self.levels = {}

    def set(self, code, added, start=None):
        """New levels from start on, ramped from the old ones; None sets them from time 0."""
        values = {f"vbit{bit}": float((code >> bit) & 1) for bit in range(BITS)}
        # the bench's source carries half the differential input out of INN and into INP
        values["iadd"] = added / 2
        for name, value in values.items():
            old = value if start is None else self.source(name, start)
            self.levels[name] = (old, value, start or 0.0)

    def source(self, name, time):
        old, new, start = self.levels[name]
        share = min(max((time - start) / CHANGE_RAMP, 0.0), 1.0)
        return old + (new - old) * share


class Tester:
    """Readings of the settled output: one power-up a temperature, then changes in the paused run."""

    def __init__(self, spice, program):
        self.spice = spice
        self.program = program
        self.temp = None
        self.end = 0.0

    def read(self, code, temp, added=0.0):
        if self.temp == temp:
            if self._change(code, added):
                return self._settled()
            print(f"note: the change to code {code} at {temp:g} C stopped, so the part is powered up again")
        self._power_up(code, temp, added)
        return self._settled()

    def _run(self, command, end):
        start = len(self.spice.log)
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {end:.9g}")
        self.spice.command(command)
        text = "".join(self.spice.log[start:]).lower()
        return not any(mark in text for mark in STOPPED) and self.spice.vector("time")[-1] >= end

    def _power_up(self, code, temp, added):
        self.temp = None
        self.program.set(code, added)
        for max_step in POWER_UP_MAX_STEPS:
            self.spice.command("reset")
            self.spice.command(f"option temp={temp}")
            if self._run(f"tran {POWER_UP_STEP} {RUN_END} 0 {max_step}", POWER_UP_END):
                break
            print(f"note: the power-up at code {code}, {temp:g} C stopped with a largest step of {max_step}")
        else:
            raise SpiceError(f"the power-up failed at code {code}, {temp} C")
        self.temp = temp
        self.end = POWER_UP_END
        self.code = code

    def _change(self, code, added):
        self.program.set(code, added, self.end + CHANGE_DELAY)
        if not self._run("resume", self.end + CHANGE_READ):
            self.temp = None
            return False
        self.end += CHANGE_READ
        self.code = code
        return True

    def _settled(self):
        time = self.spice.vector("time")
        out = [plus - minus for plus, minus in zip(self.spice.vector("vmp#branch"), self.spice.vector("vmn#branch"))]
        settled = mean_between(time, out, self.end - MEAN_WINDOW, self.end)
        earlier = mean_between(time, out, self.end - 3 * MEAN_WINDOW, self.end - 2 * MEAN_WINDOW)
        if abs(settled - earlier) > SETTLED_DRIFT:
            raise SpiceError(f"the output still moved {abs(settled - earlier) * 1e9:.1f} nA between the last "
                             f"microseconds at code {self.code}, {self.temp} C")
        return settled


def simulator(deck):
    # ngspice reads the kit's .spiceinit from the working folder when it starts
    os.chdir(deck.parent)
    program = Program()
    spice = Spice(source=program.source)
    spice.command("set num_threads=1")
    spice.command(f"source {deck.name}")
    tester = Tester(spice, program)
    cache = {}

    def output(code, temp, added=0.0):
        if (code, temp, added) not in cache:
            cache[code, temp, added] = tester.read(code, temp, added)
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
