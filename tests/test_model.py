import math

import pytest

from diecoa import model
from diecoa.measure import bandwidth_3db, error_pct, first_order_tau, fit_error, fit_poles
from diecoa.waves import MeasureError


def sweep(start=10.0, stop=1e8, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def poles_response(freq, gain, poles):
    return [gain / math.prod(1 + 1j * f / pole for pole in poles) for f in freq]


def test_one_pole_fit_returns_gain_and_pole():
    freq = sweep()
    gain, poles = fit_poles(freq, poles_response(freq, 2500.0, [3e4]), 1)
    assert gain == pytest.approx(2500.0, rel=1e-4)
    assert poles[0] == pytest.approx(3e4, rel=1e-4)


def test_three_pole_fit_returns_the_loop():
    # a loop like the gain-4 loop: 85 dB, 36 Hz, and two poles near 7 and 15 MHz
    freq = [f for f in sweep() if f <= 2e6]
    response = poles_response(freq, 10 ** (85.5 / 20), [36.5, 7e6, 15e6])
    gain, poles = fit_poles(freq, response, 3)
    assert 20 * math.log10(gain) == pytest.approx(85.5, abs=0.01)
    assert poles[0] == pytest.approx(36.5, rel=1e-3)
    assert poles[1] == pytest.approx(7e6, rel=0.05)
    assert poles[2] == pytest.approx(15e6, rel=0.05)
    assert fit_error(freq, response, gain, poles) < 1e-3


def test_fit_error_sees_a_pole_off_by_two():
    freq = sweep()
    response = poles_response(freq, 100.0, [1e4, 1e6])
    assert fit_error(freq, response, 100.0, [2e4, 1e6]) > 0.3


def test_fit_refuses_too_few_points_and_zeros():
    with pytest.raises(MeasureError):
        fit_poles([1.0, 2.0, 3.0], [1, 1, 1], 3)
    with pytest.raises(MeasureError):
        fit_poles([1.0, 2.0, 3.0, 4.0], [1, 0, 1, 1], 1)
    with pytest.raises(MeasureError):
        fit_poles([1.0, 3.0, 2.0, 4.0], [1, 1, 1, 1], 1)


def test_first_order_rise_gives_its_time_constant():
    tau, start = 60e-9, 1e-6
    time = [index * 2e-9 for index in range(1501)]
    line = [0.0 if t < start else 1.3 * (1 - math.exp(-(t - start) / tau)) for t in time]
    assert first_order_tau(time, line, start, start + 2e-6) == pytest.approx(tau, rel=0.01)
    # a delayed lag reads its delay plus its time constant
    delayed = [0.0 if t < start + 20e-9 else 1.3 * (1 - math.exp(-(t - start - 20e-9) / tau)) for t in time]
    assert first_order_tau(time, delayed, start, start + 2e-6) == pytest.approx(tau + 20e-9, rel=0.01)


def test_time_constant_of_a_flat_or_unsettled_record_fails():
    time = [index * 1e-8 for index in range(101)]
    with pytest.raises(MeasureError):
        first_order_tau(time, [1.0] * 101, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        first_order_tau(time, [t / 1e-6 for t in time], 0.0, 1e-6, final=2.0)


def test_bandwidth_of_a_single_pole():
    freq = sweep()
    assert bandwidth_3db(freq, poles_response(freq, 4.0, [1e6])) == pytest.approx(1e6, rel=0.002)
    assert bandwidth_3db(freq, poles_response(freq, 4.0, [2e6])) == pytest.approx(2e6, rel=0.002)


def test_bandwidth_beyond_the_sweep_fails():
    freq = sweep(stop=1e5)
    with pytest.raises(MeasureError):
        bandwidth_3db(freq, poles_response(freq, 4.0, [1e6]))


def test_bandwidth_error_in_both_orders():
    assert error_pct(1.1e6, 1.0e6) == pytest.approx(10.0)
    assert error_pct(0.9e6, 1.0e6) == pytest.approx(10.0)
    assert error_pct(1.0e6, 1.1e6) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        error_pct(1.0, 0.0)


def test_compare_reads_the_model_against_the_transistors():
    freq = sweep()
    figures = model.compare(freq, poles_response(freq, 4.0, [1e6]), poles_response(freq, 4.0, [1.2e6]))
    assert figures["transistor_bandwidth_mhz"] == pytest.approx(1.0, rel=0.002)
    assert figures["bandwidth_mhz"] == pytest.approx(1.2, rel=0.002)
    assert figures["bandwidth_error_pct"] == pytest.approx(20.0, abs=0.3)


def test_node_capacitors_are_read_from_the_cell(tmp_path):
    cell = tmp_path / "mirrors.sp"
    cell.write_text("XCA1 AP VSS cap_cmim w=63.2u l=63.2u ; 6 pF\nXCA3 AN VSS cap_cmim w=63.2u l=63.2u ; 6 pF\n")
    assert model.node_capacitors(cell) == [["w=63.2u", "l=63.2u"]]
    cell.write_text("XR1 AP VSS rppd w=1u l=2u\n")
    with pytest.raises(model.ModelError):
        model.node_capacitors(cell)


def test_garbled_table_fails(tmp_path):
    from diecoa.waves import read_table
    path = tmp_path / "ac.txt"
    path.write_text("frequency frequency closed closed\n10 0 4.0 x\n")
    with pytest.raises(MeasureError):
        read_table(path)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        model.main()


def synthetic_runs(offset=30e-9, step=41e-9, tau=60e-9, gain=4.0):
    freq = sweep()
    rin = 170.0
    input_pole = 1 / (2 * math.pi * 2 * rin * 20e-12)
    loop = poles_response(freq, 10 ** (85.5 / 20), [36.5, 6e6, input_pole])
    node = [1 / (1 / (2 * rin) + 2j * math.pi * f * 20e-12) for f in freq]
    # equal injection ratios of 2T + 1 give the loop gain T
    injected = [2 * value + 1 for value in loop]
    gmo, share, load, r2, r1, ca = 215e-6, 0.98, 10e3, 76e3, 24.6e3, 12e-12
    ac = {"frequency": freq, "tv": injected, "ti": injected, "vad": [1.0] * len(freq),
          "ifb": [gmo] * len(freq), "iload": [share * gmo] * len(freq), "vload": [share * gmo * load] * len(freq),
          "closed": poles_response(freq, gain, [0.8e6]), "inet2": [1 / r2] * len(freq),
          "inet1": [1 / (2 * r1)] * len(freq), "icap": [2j * math.pi * f * ca for f in freq],
          "vin": [2e-3 * value for value in node], "iin": [2e-3] * len(freq)}
    time = [index * 10e-9 for index in range(1201)]
    edge = model.ENABLE_EDGE

    def reading(code, added=0.0, clip=None):
        level = gain * (offset + added + (code - 31.5) * step)
        return [level if clip is None else clip for _ in time]

    low = {"time": time, "out": reading(model.CODE),
           "idd": [3e-9 if t < edge else 155e-6 for t in time],
           "pin_current": [0.0 if t < edge else 5e-6 for t in time],
           "pin_voltage": [3.3 if t < edge else 0.85 for t in time],
           "nb1": [0.0 if t < edge else 1.3 * (1 - math.exp(-(t - edge) / tau)) for t in time]}
    high = {"time": time, "out": reading(model.HIGH_CODE)}
    overload = {"time": time, "out": reading(model.CODE, clip=39e-6)}
    return ac, low, high, overload


def test_extraction_returns_the_parameters_put_in():
    params, figures = model.extract(*synthetic_runs())
    assert figures["gain_db"] - figures["loop_gain_db"] == pytest.approx(20 * math.log10(1 + 76 / 24.6), abs=0.01)
    assert figures["dominant_pole_hz"] == pytest.approx(36.5, rel=1e-3)
    assert params["ca"] == pytest.approx(12e-12, rel=1e-6)
    assert params["ra"] == pytest.approx(1 / (2 * math.pi * 36.5 * 12e-12), rel=1e-3)
    assert params["rin"] == pytest.approx(170.0, rel=1e-6)
    assert figures["input_pole_mhz"] == pytest.approx(23.4, rel=0.01)
    assert params["fmirror"] == pytest.approx(6e6, rel=1e-3)
    assert params["ka"] * params["ra"] * params["gmo"] == pytest.approx(10 ** (85.5 / 20) * (1 + 76 / 24.6), rel=1e-3)
    assert params["gmo"] == pytest.approx(215e-6)
    assert params["rout"] == pytest.approx(2 * 10e3 * 0.98 / 0.02)
    assert params["ioffset"] == pytest.approx(30e-9, rel=1e-6)
    assert params["itrim"] == pytest.approx(41e-9, rel=1e-6)
    assert params["ilim"] == pytest.approx(39e-6 / 0.98 / 2)
    assert params["tau"] == pytest.approx(60e-9, rel=0.02)
    assert params["idd"] == pytest.approx(155e-6) and params["ipd"] == pytest.approx(3e-9)
    assert params["iref"] == pytest.approx(5e-6) and params["viref"] == pytest.approx(0.85)
    assert figures["idd_ua"] == pytest.approx(160.0) and figures["iref_ua"] == pytest.approx(5.0)


def test_extraction_keeps_the_sign_of_the_offset():
    params, _ = model.extract(*synthetic_runs(offset=-45e-9))
    assert params["ioffset"] == pytest.approx(-45e-9, rel=1e-6)


def test_extraction_refuses_an_output_that_never_clips():
    ac, low, high, overload = synthetic_runs()
    overload["out"] = [4.0 * model.OVERLOAD] * len(overload["time"])
    with pytest.raises(model.ModelError):
        model.extract(ac, low, high, overload)


def test_extraction_refuses_a_missing_column():
    ac, low, high, overload = synthetic_runs()
    del ac["icap"]
    with pytest.raises(MeasureError):
        model.extract(ac, low, high, overload)


def test_extraction_refuses_an_input_that_is_not_resistive():
    ac, low, high, overload = synthetic_runs()
    ac["vin"] = [-value for value in ac["vin"]]
    with pytest.raises(model.ModelError):
        model.extract(ac, low, high, overload)


def test_extraction_refuses_a_loop_that_two_poles_cannot_fit():
    ac, low, high, overload = synthetic_runs()
    # a zero at 100 kHz in the loop gain T, whose ratios are 2T + 1
    ac["tv"] = ac["ti"] = [(value - 1) * (1 + 1j * f / 1e5) + 1 for f, value in zip(ac["frequency"], ac["tv"])]
    with pytest.raises(model.ModelError, match="pole fit misses"):
        model.extract(ac, low, high, overload)


def test_extraction_refuses_loads_that_take_too_little():
    ac, low, high, overload = synthetic_runs()
    ac["iload"] = [0.3 * value for value in ac["ifb"]]
    with pytest.raises(model.ModelError, match="loads take 30.0%"):
        model.extract(ac, low, high, overload)


# readings before and after EN rises
@pytest.mark.parametrize("reading, off, on", [("idd", -3e-9, 155e-6), ("idd", 3e-9, 2e-9), ("pin_current", 0.0, 0.0),
                                               ("pin_voltage", 3.3, 3.3), ("pin_voltage", 3.3, -0.1)])
def test_extraction_refuses_supply_readings_out_of_order(reading, off, on):
    ac, low, high, overload = synthetic_runs()
    low[reading] = [off if t < model.ENABLE_EDGE else on for t in low["time"]]
    with pytest.raises(model.ModelError, match="out of order"):
        model.extract(ac, low, high, overload)
