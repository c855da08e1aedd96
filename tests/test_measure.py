"""Known-answer tests of the measurement code, on waveform tables written here in the form of ngspice's wrdata."""

from pathlib import Path

import numpy as np
import pytest

from measure import fullscale, loop, offset, rails, reg, report, signals, stability, startup, trip_low, waves
from measure.loopbench import NAMES as LOOP_NAMES
from tables import write_table

CASES = Path(__file__).parent / "cases"
PERIOD, RELEASE, FIRST_EDGE, STEP = 20e-6, 15e-6, 20e-6, 0.1e-6


def clock_grid(periods):
    time = np.arange(0, FIRST_EDGE + (periods + 1) * PERIOD + STEP / 2, STEP)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clock = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), 0.6, 0.0)
    return time, clock


def per_period(time, values, default=0.0, delay=0.5e-6):
    """Expand one value per period (period 1 from the first edge) to samples, changing delay after each edge."""
    index = np.floor((time - FIRST_EDGE - delay) / PERIOD).astype(int)
    expanded = np.full(time.shape, default, dtype=float)
    inside = (index >= 0) & (index < len(values))
    expanded[inside] = np.asarray(values, dtype=float)[index[inside]]
    return expanded


def packet_current(time, codes, peak=250e-9, width=15e-6):
    """CE current: a sink packet is negative, a source packet positive, from 1 us after the edge."""
    sign = [-1 if code == "down" else 1 if code == "up" else 0 for code in codes]
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    inside = (phase >= 1e-6) & (phase < 1e-6 + width)
    return peak * per_period(time, sign, delay=0) * inside


def loop_table(folder, codes, vre, holds=None, vdd_na=50.0, core_na=10.0, log="clean.log", vref=None, edit=None):
    time, clock = clock_grid(len(codes))
    ce = packet_current(time, codes)
    holds = holds or ["none"] * len(codes)
    columns = {
        "time": time,
        "v(clk)": clock,
        "v(pd)": np.where(time < RELEASE, 0.6, 0.0),
        "v(re)": vre(time),
        "v(we)": 0.4 - 5e-5 * (ce != 0),
        "v(dn_c)": 1.2 * per_period(time, [code == "down" for code in codes]),
        "v(up_c)": 1.2 * per_period(time, [code == "up" for code in codes]),
        "i(vce)": ce,
        "v(vdd)": np.full(time.shape, 0.6),
        "v(vcore)": np.full(time.shape, 1.2),
        "i(vsupply)": -(vdd_na * 1e-9 + ce.clip(min=0)),
        "i(vcoresupply)": np.full(time.shape, -core_na * 1e-9),
        "v(xdut.hold_hi)": 0.6 * per_period(time, [hold == "hi" for hold in holds]),
        "v(xdut.hold_lo)": 0.6 * per_period(time, [hold == "lo" for hold in holds]),
    }
    if vref is not None:
        columns["v(vref)"] = np.full(time.shape, vref)
    if edit:
        edit(columns)
    return write_table(folder, columns, log)


def regulation_codes(count, every=3):
    return ["down" if number % every == 0 else "none" for number in range(1, count + 1)]


def sine(mean, amplitude, periods_per_cycle=4):
    return lambda time: mean + amplitude * np.sin(2 * np.pi * (time - FIRST_EDGE) / (periods_per_cycle * PERIOD))


# signals

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    triangle = 1 - np.abs(time - 2)
    assert signals.crossings(time, triangle, 0.5, rising=True) == pytest.approx([1.5])
    assert signals.crossings(time, triangle, 0.5, rising=False) == pytest.approx([2.5])


def test_integral_of_a_ramp_with_interpolated_ends():
    time = np.linspace(0, 1, 11)
    assert signals.integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(waves.MeasureError):
        signals.integral(time, time, 0.5, 1.5)


# reading a run

def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "wave.txt", ["v(clk)"])


def test_garbled_table_fails():
    with pytest.raises(waves.MeasureError):
        waves.load(CASES / "garbled_wave.txt", ["v(clk)"])


def test_short_row_fails():
    with pytest.raises(waves.MeasureError):
        waves.load(CASES / "short_wave.txt", ["v(clk)"])


def test_missing_vector_fails(tmp_path):
    time, clock = clock_grid(3)
    write_table(tmp_path, {"time": time, "v(clk)": clock})
    with pytest.raises(waves.MeasureError, match="no vector"):
        waves.load(tmp_path / "wave.txt", ["v(clk)", "v(re)"])


def test_transient_operating_point_fails():
    with pytest.raises(waves.MeasureError, match="transient"):
        waves.check_log(CASES / "transient_op.log")
    assert "Initial Transient Solution" in waves.check_log(CASES / "clean.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.check_log(tmp_path / "run.log")


def test_failed_measurement_exits_nonzero(capsys):
    def broken():
        raise waves.MeasureError("no waveform table")
    with pytest.raises(SystemExit) as stop:
        report.main(broken)
    assert stop.value.code == 1
    assert "=" not in capsys.readouterr().out


# periods and codes

def test_periods_count_from_release(tmp_path):
    codes = regulation_codes(30)
    data = waves.load(loop_table(tmp_path, codes, sine(0.2, 0.0)) / "wave.txt", LOOP_NAMES)
    periods = loop.Periods.from_edge(data, "v(pd)", rising=False)
    assert len(periods) == 30
    assert periods.period == pytest.approx(PERIOD, rel=1e-3)
    assert periods.span(1, 1) == pytest.approx((FIRST_EDGE, FIRST_EDGE + PERIOD), abs=STEP)
    with pytest.raises(waves.MeasureError):
        periods.span(1, 31)


def test_stream_codes_and_packets_agree_and_catch_a_sign(tmp_path):
    codes = ["down", "none", "up", "down"] * 5
    data = waves.load(loop_table(tmp_path, codes, sine(0.2, 0.0)) / "wave.txt", LOOP_NAMES)
    periods = loop.Periods.from_edge(data, "v(pd)", rising=False)
    assert loop.stream_codes(periods, 1, 20) == codes
    assert loop.packets(periods, 1, 20) == codes
    assert loop.stream_errors(periods, 1, 20) == 0
    data["i(vce)"] = -data["i(vce)"]
    assert loop.stream_errors(periods, 1, 20) == 15


def test_compensation_cycles_count_runs(tmp_path):
    holds = ["hi", "hi", "none", "lo", "hi", "lo", "lo", "none", "hi", "none"]
    data = waves.load(loop_table(tmp_path, ["none"] * 10, sine(0.2, 0.0), holds) / "wave.txt", LOOP_NAMES)
    periods = loop.Periods.from_edge(data, "v(pd)", rising=False)
    assert loop.compensation_cycles(periods, 1, 10, "v(xdut.hold_hi)", "v(xdut.hold_lo)") == 2


# benches

def test_reg_known_answers(tmp_path):
    codes = regulation_codes(252)
    figures = reg.measure(loop_table(tmp_path, codes, sine(0.2015, 0.003)))
    assert figures["vre_error_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["vre_ripple_mv"] == pytest.approx(6.0, abs=0.02)
    assert figures["power_nw"] == pytest.approx(0.6 * 50 + 1.2 * 10, rel=1e-3)
    assert figures["duty"] == pytest.approx(sum(code == "down" for code in codes[50:250]) / 200)
    assert figures["up_codes"] == 0
    # a 50 uV sag for a quarter of the time sits 37.5 uV under the mean
    assert figures["we_sag_mv"] == pytest.approx(0.0375, abs=0.002)
    assert figures["stream_errors"] == 0


def pulse(columns, name, period, start, width, value):
    """Set name to value for width seconds from start seconds into period."""
    begin = FIRST_EDGE + (period - 1) * PERIOD + start
    columns[name] = np.where((columns["time"] >= begin) & (columns["time"] < begin + width), value, columns[name])


def test_reg_simulator_counts_a_period(tmp_path):
    figures = reg.measure(loop_table(tmp_path, regulation_codes(252), sine(0.2, 0.001)))
    simulated = (FIRST_EDGE + 253 * PERIOD) / PERIOD
    assert figures["rejected_per_period"] == pytest.approx(5100 / simulated, rel=1e-3)
    assert figures["iterations_per_period"] == pytest.approx(401874 / simulated, rel=1e-3)
    assert figures["rejected_pct"] == pytest.approx(100 * 5100 / 30102, rel=1e-3)


def test_reg_counts_short_pulses_of_either_level_on_both_streams(tmp_path):
    codes = regulation_codes(252)

    def edit(columns):
        pulse(columns, "v(dn_c)", 10, 2e-6, 0.105e-6, 1.2)
        pulse(columns, "v(dn_c)", 30, 4e-6, 0.9e-6, 0.0)
        pulse(columns, "v(up_c)", 200, 3e-6, 0.6e-6, 1.2)
        pulse(columns, "v(up_c)", 220, 3e-6, 1.1e-6, 1.2)
        pulse(columns, "v(dn_c)", 100, 6e-6, 2.0e-6, 1.2)
    figures = reg.measure(loop_table(tmp_path, codes, sine(0.2, 0.001), edit=edit))
    assert figures["code_glitches"] == 3
    assert reg.measure(loop_table(tmp_path, codes, sine(0.2, 0.001)))["code_glitches"] == 0


@pytest.mark.parametrize("high, low", [(1.5, -2.5), (2.5, -1.5)])
def test_reg_worst_window_slides_and_takes_either_sign(tmp_path, high, low):
    def vre(time):
        period = (time - FIRST_EDGE) / PERIOD
        return 0.2 + 1e-3 * np.where((period >= 132) & (period < 152), high,
                                      np.where((period >= 203) & (period < 223), low, 0.0))
    figures = reg.measure(loop_table(tmp_path, regulation_codes(252), vre))
    assert figures["worst_window_mv"] == pytest.approx(2.5, abs=0.01)


def test_reg_worst_window_ignores_settling(tmp_path):
    def vre(time):
        return np.where(time < FIRST_EDGE + 50 * PERIOD, 0.25, 0.2005)
    figures = reg.measure(loop_table(tmp_path, regulation_codes(252), vre))
    assert figures["worst_window_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("kicks, expected", [((800e-9, -300e-9, 500e-9), 800.0), ((300e-9, -800e-9, 500e-9), 800.0),
                                             ((300e-9, -200e-9, -600e-9), 600.0)])
def test_reg_reverse_current_by_code(tmp_path, kicks, expected):
    codes = ["down" if number % 3 == 0 else "up" if number % 3 == 1 else "none" for number in range(1, 253)]
    down, up, hold = kicks

    def edit(columns):
        pulse(columns, "i(vce)", 3, 0.1e-6, 0.25e-6, down)
        pulse(columns, "i(vce)", 4, 0.1e-6, 0.25e-6, up)
        pulse(columns, "i(vce)", 5, 0.1e-6, 0.25e-6, hold)
        # right-sign surges of any size are not counted
        pulse(columns, "i(vce)", 6, 16.5e-6, 0.25e-6, -900e-9)
        pulse(columns, "i(vce)", 7, 16.5e-6, 0.25e-6, 900e-9)
    figures = reg.measure(loop_table(tmp_path, codes, sine(0.2, 0.001), edit=edit))
    assert figures["ce_reverse_na"] == pytest.approx(expected, rel=1e-3)


def test_reg_fails_without_simulator_counts(tmp_path):
    folder = loop_table(tmp_path, regulation_codes(252), sine(0.2, 0.001))
    (folder / "run.log").write_text((CASES / "clean.log").read_text().split("Total iterations")[0])
    with pytest.raises(waves.MeasureError, match="rusage"):
        reg.measure(folder)


def test_garbled_simulator_count_fails():
    with pytest.raises(waves.MeasureError, match="unreadable"):
        waves.rusage("Rejected timepoints = many\nAccepted timepoints = 3\nTransient iterations = 9\n")


def test_stopped_transient_fails():
    with pytest.raises(waves.MeasureError, match="stopped"):
        waves.check_log(CASES / "timestep.log")


def test_reg_takes_away_only_sourced_charge(tmp_path):
    codes = ["up" if number % 4 == 0 else "none" for number in range(1, 253)]
    figures = reg.measure(loop_table(tmp_path, codes, sine(0.1985, 0.001)))
    assert figures["power_nw"] == pytest.approx(42.0, rel=1e-3)
    assert figures["vre_error_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["up_codes"] == 50
    assert figures["duty"] == pytest.approx(-0.25)


def test_reg_fails_on_a_short_run(tmp_path):
    with pytest.raises(waves.MeasureError):
        reg.measure(loop_table(tmp_path, regulation_codes(120), sine(0.2, 0.001)))


def test_reg_fails_on_transient_operating_point(tmp_path):
    with pytest.raises(waves.MeasureError):
        reg.measure(loop_table(tmp_path, regulation_codes(252), sine(0.2, 0.001), log="transient_op.log"))


def test_startup_known_answers(tmp_path):
    codes = ["none"] * 6 + ["down"] * 80 + regulation_codes(216)
    holds = ["lo", "lo", "hi", "lo", "hi", "hi"] + ["none"] * 296

    def vre(time):
        return np.where(time < FIRST_EDGE + 280 * PERIOD, 0.4, 0.2025)
    figures = startup.measure(loop_table(tmp_path, codes, vre, holds))
    assert figures["settle_error_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["vre_release_mv"] == pytest.approx(400.0, abs=0.01)
    assert figures["first_code_cycle"] == 7
    assert figures["down_packets_100"] == 80 + sum(code == "down" for code in regulation_codes(14))
    assert figures["cm_cycles"] == 2
    assert figures["stream_errors"] == 0
    assert figures["up_codes"] == 0


def test_startup_fails_without_a_code(tmp_path):
    with pytest.raises(waves.MeasureError, match="no useful code"):
        startup.measure(loop_table(tmp_path, ["none"] * 302, sine(0.4, 0.0)))


@pytest.mark.parametrize("high, low", [(0.203, 0.199), (0.2005, 0.1965)])
def test_stability_takes_the_worse_window_either_way(tmp_path, high, low):
    def vre(time):
        period = (time - FIRST_EDGE) / PERIOD
        return np.where((period >= 130) & (period < 150), high, np.where((period >= 230) & (period < 250), low, 0.2))
    figures = stability.measure(loop_table(tmp_path, regulation_codes(252), vre))
    expected = max(abs(high - 0.2), abs(low - 0.2)) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["settle_high_mv"] == pytest.approx(abs(high - 0.2) * 1e3, abs=0.01)


CENTRE, HALF, STEP_MV, STILL, SWEEP = 0.211, 8.0, 0.5, 3, 32


def offset_table(folder, offset_mv, drift_mv=0.0, lag_mv=0.0, binary=False, swap=False, chatter=False):
    """RE up and VREF down 0.5 mV a period after 3 still periods, then back, as the offset bench drives them.

    The RE-side trip sits offset_mv above the VREF-side one, both drift by drift_mv a period, and each output
    lags its input by lag_mv; outputs are linear within 0.5 mV of their trip, or binary."""
    count = STILL + 2 * SWEEP + 1
    time, clock = clock_grid(count)
    number = np.arange(1, count + 1)
    rise = np.clip(number - STILL, 0, SWEEP) - np.clip(number - STILL - SWEEP, 0, SWEEP)
    re = 1e-3 * (-HALF + STEP_MV * rise)
    vref = -re
    rising = np.concatenate(([True], np.diff(re) >= 0))
    lag = np.where(rising, lag_mv, -lag_mv) * 1e-3
    trip_re = 0.5e-3 * offset_mv + 1e-3 * drift_mv * number + lag
    trip_vref = -0.5e-3 * offset_mv + 1e-3 * drift_mv * number - lag

    def output(level, trip):
        if binary:
            return np.where(level > trip, 0.6, 0.0)
        return 0.3 + 0.3 * np.clip((level - trip) / 0.5e-3, -1, 1)

    xr, xv = output(re, trip_re), output(vref, trip_vref)
    if swap:
        xr, xv = xv, xr
    if chatter:
        xr[STILL + 2] = 0.6
    columns = {
        "time": time, "v(clk)": clock, "v(pd)": np.where(time < RELEASE, 0.6, 0.0),
        "v(re)": CENTRE + per_period(time, re, delay=0), "v(vref)": CENTRE + per_period(time, vref, delay=0),
        "v(xr)": per_period(time, xr, delay=0.1e-6), "v(xv)": per_period(time, xv, delay=0.1e-6),
    }
    return write_table(folder, columns)


@pytest.mark.parametrize("offset_mv, drift_mv", [(3.0, 0.1), (-2.0, 0.1), (0.4, -0.08)])
def test_offset_known_answer_and_sign(tmp_path, offset_mv, drift_mv):
    figures = offset.measure(offset_table(tmp_path, offset_mv, drift_mv=drift_mv, lag_mv=0.2))
    assert figures["trip_offset_mv"] == pytest.approx(offset_mv, abs=0.02)
    assert figures["trip_drift_mv"] == pytest.approx(drift_mv, abs=0.005)
    assert figures["trip_lag_mv"] == pytest.approx(0.2, abs=0.02)


def test_offset_removes_the_drift_that_the_sweeps_alone_keep(tmp_path):
    figures = offset.measure(offset_table(tmp_path, 1.0, drift_mv=0.1))
    assert figures["trip_offset_mv"] == pytest.approx(1.0, abs=0.02)
    assert abs(0.5 * (figures["offset_rising_mv"] + figures["offset_falling_mv"]) - 1.0) > 0.2


@pytest.mark.parametrize("lag_mv", [0.4, -0.4])
def test_offset_is_the_same_whichever_sweep_reads_higher(tmp_path, lag_mv):
    figures = offset.measure(offset_table(tmp_path, -1.5, lag_mv=lag_mv))
    assert figures["trip_offset_mv"] == pytest.approx(-1.5, abs=0.02)
    assert figures["offset_rising_mv"] - figures["offset_falling_mv"] == pytest.approx(4 * lag_mv, abs=0.05)


@pytest.mark.parametrize("offset_mv", [2.7, -1.3])
def test_offset_of_binary_outputs_within_a_step(tmp_path, offset_mv):
    figures = offset.measure(offset_table(tmp_path, offset_mv, drift_mv=0.08, lag_mv=0.1, binary=True))
    assert figures["trip_offset_mv"] == pytest.approx(offset_mv, abs=STEP_MV)


def test_offset_with_swapped_outputs_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="wrong way"):
        offset.measure(offset_table(tmp_path, 2.0, swap=True))


def test_offset_with_a_second_crossing_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="times, not once"):
        offset.measure(offset_table(tmp_path, 2.0, chatter=True))


def test_offset_out_of_the_ramp_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="never switches"):
        offset.measure(offset_table(tmp_path, 18.0))


def test_offset_without_its_inputs_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no log"):
        offset.measure(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(waves.MeasureError, match="no waveform table"):
        offset.measure(tmp_path)
    time, clock = clock_grid(4)
    write_table(tmp_path, {"time": time, "v(clk)": clock, "v(pd)": np.where(time < RELEASE, 0.6, 0.0)})
    with pytest.raises(waves.MeasureError, match="no vector"):
        offset.measure(tmp_path)
    (tmp_path / "wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    with pytest.raises(waves.MeasureError, match="garbled"):
        offset.measure(tmp_path)


def test_offset_after_a_transient_operating_point_fails(tmp_path):
    folder = offset_table(tmp_path, 2.0)
    (folder / "run.log").write_text((CASES / "transient_op.log").read_text())
    with pytest.raises(waves.MeasureError, match="transient"):
        offset.measure(folder)


def fullscale_table(folder, sinks, sources):
    """Sink packets of the given peaks (nA) for 20 periods at each CE potential, then source packets."""
    count = 121
    time, _ = clock_grid(count)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    start = np.where((time >= FIRST_EDGE) & (phase < 0.25e-6), 0.6, 0.0)
    pulse = ((time >= FIRST_EDGE) & (phase >= 1e-6) & (phase < 16e-6)).astype(float)
    peaks = [-peak for peak in sinks for _ in range(20)] + [peak for peak in sources for _ in range(20)]
    columns = {"time": time, "v(start)": start, "v(dn)": np.where((time < 5e-6) | (time > 1205e-6), 0.0, 0.6),
               "i(vammeter)": 1e-9 * pulse * per_period(time, peaks, delay=0)}
    return write_table(folder, columns)


@pytest.mark.parametrize("sinks, sources", [((320, 280, 300), (270, 330, 310)), ((300, 280, 320), (310, 330, 270))])
def test_fullscale_takes_the_least_either_order(tmp_path, sinks, sources):
    figures = fullscale.measure(fullscale_table(tmp_path, sinks, sources))
    assert figures["isink_na"] == pytest.approx(0.75 * 280, rel=2e-3)
    assert figures["isource_na"] == pytest.approx(0.75 * 270, rel=2e-3)


def test_fullscale_catches_a_swapped_ammeter(tmp_path):
    figures = fullscale.measure(fullscale_table(tmp_path, (-300, -300, -300), (300, 300, 300)))
    assert figures["isink_na"] < 0


def test_trip_low_known_answers(tmp_path):
    codes = ["none"] * 20 + regulation_codes(132)
    holds = ["hi"] * 20 + ["none"] * 132
    figures = trip_low.measure(loop_table(tmp_path, codes, sine(0.2325, 0.002), holds, vref=0.23))
    assert figures["settle_error_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["first_code_cycle"] == 23
    assert figures["raise_steps"] == 20
    assert figures["stream_errors"] == 0


def test_trip_low_needs_vref(tmp_path):
    with pytest.raises(waves.MeasureError, match="v\\(vref\\)"):
        trip_low.measure(loop_table(tmp_path, regulation_codes(152), sine(0.23, 0.001)))


def rails_table(folder, missed, drop=0.05, sag=None, supply=0.6, names=None):
    """Rails whose separation falls by drop from period 10 to 100 and, in each period n listed in sag, sags
    by sag[n] volts along the period and is refilled at its end."""
    count = 102
    time, clock = clock_grid(count)
    period = (time - FIRST_EDGE) / PERIOD
    top = supply - drop * np.clip(period - 9, 0, 100) / 91
    for number, depth in (sag or {}).items():
        inside = (period >= number - 1) & (period < number)
        top[inside] -= depth * (period[inside] - (number - 1))
    codes = [0 if number in missed else 1 for number in range(1, count + 1)]
    columns = {
        "time": time, "v(clk)": clock, "v(pd)": np.where(time < RELEASE, supply, 0.0),
        "v(rtop)": top, "v(rbot)": np.where(period > 100, 0.3, 0.0), "v(vdd)": np.full(time.shape, supply),
        "v(dn)": supply * per_period(time, codes), "v(up)": np.zeros(time.shape),
        "v(hold_hi)": supply * per_period(time, [1 - code for code in codes]), "v(hold_lo)": np.zeros(time.shape),
    }
    if names is not None:
        columns = {name: columns[name] for name in names}
    return write_table(folder, columns)


def test_rails_known_answers(tmp_path):
    figures = rails.measure(rails_table(tmp_path, missed={7, 60}))
    assert figures["separation_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["separation_droop_mv"] == pytest.approx(50.0, abs=0.1)
    figures = rails.measure(rails_table(tmp_path, missed={7, 60}, drop=0.02))
    assert figures["separation_droop_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["missed_codes"] == 2
    assert figures["hold_codes"] == 2


def test_rails_least_separation_against_the_supply(tmp_path):
    figures = rails.measure(rails_table(tmp_path, missed=set(), drop=0.06, supply=0.66))
    assert figures["separation_least_v"] == pytest.approx(0.60, abs=1e-3)
    assert figures["separation_least_pct"] == pytest.approx(100 * 0.60 / 0.66, abs=0.1)


def test_rails_least_separation_read_between_edges(tmp_path):
    # a sag inside period 40 that is refilled before the next edge is invisible at the edges
    figures = rails.measure(rails_table(tmp_path, missed=set(), drop=0.0, sag={40: 0.12}))
    assert figures["separation_least_v"] == pytest.approx(0.48, abs=2e-3)
    assert figures["separation_droop_mv"] == pytest.approx(120.0, abs=2.0)
    assert figures["separation_swing_mv"] == pytest.approx(120.0, abs=2.0)


def test_rails_swing_takes_the_worst_period_in_either_order(tmp_path):
    early = rails.measure(rails_table(tmp_path / "early", missed=set(), drop=0.0, sag={20: 0.08, 70: 0.03}))
    late = rails.measure(rails_table(tmp_path / "late", missed=set(), drop=0.0, sag={20: 0.03, 70: 0.08}))
    assert early["separation_swing_mv"] == pytest.approx(80.0, abs=1.5)
    assert late["separation_swing_mv"] == pytest.approx(80.0, abs=1.5)
    assert early["separation_least_v"] == pytest.approx(0.52, abs=2e-3)
    assert late["separation_least_v"] == pytest.approx(0.52, abs=2e-3)


def test_rails_swing_ignores_periods_before_the_tenth(tmp_path):
    figures = rails.measure(rails_table(tmp_path, missed=set(), drop=0.0, sag={5: 0.2, 50: 0.01}))
    assert figures["separation_swing_mv"] == pytest.approx(10.0, abs=0.5)


def test_rails_needs_the_supply(tmp_path):
    names = ["time", "v(clk)", "v(pd)", "v(rtop)", "v(rbot)", "v(dn)", "v(up)", "v(hold_hi)", "v(hold_lo)"]
    with pytest.raises(waves.MeasureError, match="v\\(vdd\\)"):
        rails.measure(rails_table(tmp_path, missed=set(), names=names))


def test_rails_fails_on_garbled_table(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(waves.MeasureError):
        rails.measure(tmp_path)
