import pytest

from diecoa import trim


def amplifier(offset, gain=4.0, step=40e-9):
    # output of an ideal part: gain times (offset plus the DAC's share)
    return lambda code, temp=27.0: gain * (offset + (code - 31.5) * step)


@pytest.mark.parametrize("offset", [-1.2e-6, -0.33e-6, -15e-9, 0.0, 17e-9, 0.5e-6, 1.25e-6])
def test_search_finds_the_code_nearest_zero(offset):
    output = amplifier(offset)
    code = trim.search(output)
    assert abs(output(code)) == min(abs(output(trial)) for trial in range(64))


def test_search_in_both_directions_of_a_half_step():
    # codes 32 and 33 share the boundary at -40 nA, codes 31 and 30 at +40 nA
    assert trim.search(amplifier(-39e-9)) == 32 and trim.search(amplifier(-41e-9)) == 33
    assert trim.search(amplifier(39e-9)) == 31 and trim.search(amplifier(41e-9)) == 30


def test_search_saturates_beyond_the_range():
    assert trim.search(amplifier(2e-6)) == 0
    assert trim.search(amplifier(-2e-6)) == 63


def test_procedure_reports_worst_temperature_and_the_offset_before_trim():
    def output(code, temp, added):
        drift = {-20.0: 1.1, 27.0: 1.0, 85.0: 0.9}[temp]
        return 4.0 * (0.3e-6 * drift + added + (code - 31.5) * 40e-9)

    figures = trim.procedure(output)
    assert figures["offset_before_na"] == pytest.approx(300.0)
    code = figures["code"]
    expected = max(abs(output(code, temp, 0.0)) / 4 for temp in (-20.0, 27.0, 85.0)) * 1e9
    assert figures["offset_after_na"] == pytest.approx(expected)
    assert 25.0 < figures["offset_after_na"] < 40.0


def test_far_case_trims_the_added_offset_away_from_mid_code():
    # a DAC whose full scale falls 5% from cold to hot: the far code drifts, the mid code hardly
    def output(code, temp, added):
        scale = {-20.0: 1.025, 27.0: 1.0, 85.0: 0.975}[temp]
        return 4.0 * (-25e-9 + added + (code - 31.5) * 40e-9 * scale)

    figures = trim.procedure(output)
    assert figures["code"] == 32 and figures["far_code"] == 7
    # code 7 leaves -5 nA at 27 C and 24.5 x 40 nA x 2.5% = 24.5 nA more at either end
    assert figures["far_offset_after_na"] == pytest.approx(29.5, abs=0.01)
    assert figures["offset_after_na"] == pytest.approx(5.5, abs=0.01)


def test_procedure_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        trim.main()


def test_every_reading_at_the_trim_temperature_comes_first():
    order = []

    def output(code, temp, added):
        order.append(temp)
        return 4.0 * (0.2e-6 + added + (code - 31.5) * 40e-9)

    trim.procedure(output)
    first_other = next(index for index, temp in enumerate(order) if temp != trim.TRIM_TEMP)
    assert set(order[:first_other]) == {trim.TRIM_TEMP}
    later = [temp for temp in order[first_other:] if temp != trim.TRIM_TEMP]
    assert later == sorted(later) and len(set(later)) == len(trim.CHECK_TEMPS) - 1


def test_program_ramps_each_bit_and_halves_the_added_input():
    program = trim.Program()
    program.set(0b101010, 1e-6)
    assert [program.source(f"vbit{bit}", 0.0) for bit in range(6)] == [0, 1, 0, 1, 0, 1]
    assert program.source("iadd", 5e-6) == pytest.approx(0.5e-6)
    program.set(0b010101, 0.0, start=10e-6)
    assert program.source("vbit0", 10e-6) == 0.0
    assert program.source("vbit0", 10e-6 + trim.CHANGE_RAMP / 4) == pytest.approx(0.25)
    assert program.source("vbit1", 10e-6 + trim.CHANGE_RAMP / 4) == pytest.approx(0.75)
    assert program.source("vbit0", 10e-6 + trim.CHANGE_RAMP) == pytest.approx(1.0)
    assert program.source("iadd", 10e-6 + 2 * trim.CHANGE_RAMP) == 0.0


class FakeSpice:
    """Stands in for ngspice: the output follows the program's code, and runs may stop on a small step."""

    def __init__(self, program, stops=0, resume_stops=0, drift=0.0):
        self.program = program
        self.stops = stops
        self.resume_stops = resume_stops
        self.drift = drift
        self.log = []
        self.commands = []
        self.time = []
        self.stop = None

    def level(self, time):
        code = sum(round(self.program.source(f"vbit{bit}", time)) << bit for bit in range(6))
        return 4.0 * (code - 31.5) * 40e-9 + self.drift * time

    def _advance(self, start, failing):
        if failing:
            self.log.append("doAnalyses: TRAN:  Timestep too small\n")
            return
        steps = int(round((self.stop - start) / 10e-9)) + 1
        self.time += [start + index * 10e-9 for index in range(1 if self.time else 0, steps + 1)]
        self.log.append("simulation interrupted\n")

    def command(self, text):
        self.commands.append(text)
        if text.startswith("stop when time >"):
            self.stop = float(text.split()[-1])
        elif text.startswith("tran"):
            self.time = []
            self._advance(0.0, self.stops > 0)
            self.stops -= 1
        elif text == "resume":
            self._advance(self.time[-1], self.resume_stops > 0)
            self.resume_stops -= 1

    def vector(self, name):
        if name == "time":
            return self.time
        if name == "vmp#branch":
            return [self.level(time) for time in self.time]
        return [0.0] * len(self.time)


def make_tester(**options):
    program = trim.Program()
    spice = FakeSpice(program, **options)
    return trim.Tester(spice, program), spice


def test_a_temperature_powers_up_once_and_later_codes_change_in_the_run():
    bench, spice = make_tester()
    assert bench.read(32, 27.0) == pytest.approx(80e-9)
    assert bench.read(16, 27.0) == pytest.approx(-2480e-9)
    assert bench.read(16, 85.0) == pytest.approx(-2480e-9)
    runs = [text.split()[0] for text in spice.commands if text.split()[0] in ("tran", "resume")]
    assert runs == ["tran", "resume", "tran"]
    assert spice.commands.index("option temp=85.0") > len(spice.commands) - 6


def test_a_stopped_power_up_is_run_again_with_the_finer_step():
    bench, spice = make_tester(stops=1)
    assert bench.read(32, 27.0) == pytest.approx(80e-9)
    steps = [text.split()[-1] for text in spice.commands if text.startswith("tran")]
    assert steps == list(trim.POWER_UP_MAX_STEPS)
    assert spice.commands.index("option temp=27.0") > spice.commands.index("reset")


def test_a_power_up_that_stops_at_every_step_fails():
    bench, _ = make_tester(stops=2)
    with pytest.raises(trim.SpiceError):
        bench.read(32, 85.0)


def test_a_change_that_stops_powers_the_part_up_again():
    bench, spice = make_tester(resume_stops=1)
    bench.read(32, 27.0)
    assert bench.read(31, 27.0) == pytest.approx(-80e-9)
    runs = [text.split()[0] for text in spice.commands if text.split()[0] in ("tran", "resume")]
    assert runs == ["tran", "resume", "tran"]


def test_an_output_still_moving_fails_the_reading():
    bench, _ = make_tester(drift=3e-9 / 2e-6)
    with pytest.raises(trim.SpiceError, match="still moved"):
        bench.read(32, 27.0)
