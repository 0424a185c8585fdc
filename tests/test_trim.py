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


class StoppingSpice:
    """Stands in for ngspice: the first `stops` power-ups stop on a small time step."""

    def __init__(self, stops, level=100e-9):
        self.stops = stops
        self.level = level
        self.log = []
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            self.log.append("doAnalyses: TRAN:  Timestep too small\n" if self.stops else "done\n")
            self.stops -= 1

    def vector(self, name):
        steps = 1201
        if name == "time":
            return [index * trim.POWER_UP_END / (steps - 1) for index in range(steps)]
        return [self.level if name == "vmp#branch" else 0.0] * steps


def test_a_stopped_power_up_is_run_again_with_the_finer_step():
    spice = StoppingSpice(stops=1)
    assert trim._measure(spice, 32, 27.0) == pytest.approx(100e-9)
    steps = [text.split()[-1] for text in spice.commands if text.startswith("tran")]
    assert steps == list(trim.POWER_UP_MAX_STEPS)
    assert spice.commands.index("option temp=27.0") > spice.commands.index("reset")


def test_a_power_up_that_stops_at_every_step_fails():
    with pytest.raises(trim.SpiceError):
        trim._measure(StoppingSpice(stops=2), 32, 85.0)
