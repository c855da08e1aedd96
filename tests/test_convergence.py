"""Known-answer tests of the convergence comparison, on pairs of waveform tables written here as wrdata would."""

from pathlib import Path

import numpy as np
import pytest

from measure import convergence
from measure.waves import MeasureError
from tables import write_table

CASES = Path(__file__).parent / "cases"
PERIOD, FIRST_EDGE = 20e-6, 20e-6
PEAK = 250e-9
CODES = ["down", "none", "up", "down", "down", "none", "up", "none", "down", "up", "none", "down"]
HELD = ["down"] * 6 + ["up"] * 6


def bench_run(folder, bench, codes, scales=None, log="clean.log", vre=None, step=0.1e-6):
    """A run of the reg bench or of full scale: one code a period, each packet 3.75 pC times its scale."""
    count = len(codes)
    time = np.arange(0, FIRST_EDGE + (count + 1) * PERIOD + step / 2, step)
    number = np.floor((time - FIRST_EDGE) / PERIOD).astype(int)
    phase = time - FIRST_EDGE - number * PERIOD
    inside = (number >= 0) & (number < count)

    def expand(values):
        return np.where(inside, np.asarray(values, dtype=float)[np.clip(number, 0, count - 1)], 0.0)

    downs, ups = expand([code == "down" for code in codes]), expand([code == "up" for code in codes])
    signs = [-1 if code == "down" else 1 if code == "up" else 0 for code in codes]
    charges = np.multiply(signs, np.ones(count) if scales is None else scales)
    current = PEAK * expand(charges) * ((phase >= 1e-6) & (phase < 16e-6))
    if bench == "fullscale":
        before = (time >= 5e-6) & (time < FIRST_EDGE)
        columns = {"time": time, "v(start)": 0.6 * ((time >= FIRST_EDGE) & (phase < 0.25e-6)),
                   "v(dn)": 0.6 * np.maximum(downs, before), "v(up)": 0.6 * ups, "i(vammeter)": current}
    else:
        columns = {"time": time, "v(clk)": 0.6 * ((time >= FIRST_EDGE) & (phase < PERIOD / 2)),
                   "v(pd)": 0.6 * (time < 15e-6), "v(re)": np.full(time.shape, 0.2) if vre is None else vre(time),
                   "v(dn_c)": 1.2 * downs, "v(up_c)": 1.2 * ups, "i(vce)": current}
    return write_table(folder, columns, log)


# full scale, code by code

def compare_runs(tmp_path, ci_codes, reference_codes, ci_scales=None, reference_scales=None):
    ci = convergence.measure(bench_run(tmp_path / "ci", "fullscale", ci_codes, ci_scales))
    reference = convergence.measure(bench_run(tmp_path / "reference", "fullscale", reference_codes, reference_scales))
    return convergence.compare(ci, reference)


def test_identical_runs_pass(tmp_path):
    figures, passed = compare_runs(tmp_path, HELD, HELD)
    assert passed
    assert figures["periods"] == 12
    assert figures["code_differences"] == 0
    assert figures["packets"] == 12
    assert figures["worst_packet_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_different_code_fails_and_names_its_period(tmp_path):
    changed = HELD[:6] + ["none"] + HELD[7:]
    figures, passed = compare_runs(tmp_path, HELD, changed)
    assert not passed
    assert figures["code_differences"] == 1
    assert figures["first_code_difference"] == 7


@pytest.mark.parametrize("scale, agrees", [(1.01, False), (0.99, False), (1.003, True), (0.997, True)])
@pytest.mark.parametrize("ci_is_off", [True, False])
def test_packet_tolerance_either_way(tmp_path, scale, agrees, ci_is_off):
    scales = np.ones(len(HELD))
    scales[8] = scale
    if ci_is_off:
        figures, passed = compare_runs(tmp_path, HELD, HELD, ci_scales=scales)
    else:
        figures, passed = compare_runs(tmp_path, HELD, HELD, reference_scales=scales)
    assert passed == agrees
    assert figures["worst_packet_pct"] == pytest.approx(100 * abs(scale - 1), rel=0.02)
    assert figures["worst_packet_period"] == 9


def test_different_period_counts_fail(tmp_path):
    with pytest.raises(MeasureError, match="periods"):
        compare_runs(tmp_path, HELD, HELD[:-1])


# the loop, by its figures

LOOP_PERIODS = 252


def loop_codes(downs_every=3):
    return ["down" if number % downs_every == 0 else "none" for number in range(1, LOOP_PERIODS + 1)]


def triangle(mean, ripple):
    """V_RE of the given mean and peak-to-peak ripple, one triangle a period."""
    return lambda time: mean + ripple * (np.abs(2 * np.mod(time - FIRST_EDGE, PERIOD) / PERIOD - 1) - 0.5)


def window_duty(codes):
    return codes[50:250].count("down") / 200


def loop_run(folder, codes=None, mean=0.2003, ripple=0.008, scale=1.0, log="clean.log"):
    codes = codes or loop_codes()
    return bench_run(folder, "reg", codes, np.full(len(codes), scale), log=log, vre=triangle(mean, ripple), step=0.5e-6)


def test_loop_figures_known_answer(tmp_path):
    figures = convergence.loop_figures(loop_run(tmp_path, mean=0.2013, ripple=0.009))
    assert figures["vre_error_mv"] == pytest.approx(1.3, abs=0.01)
    assert figures["vre_ripple_mv"] == pytest.approx(9.0, abs=0.05)
    assert figures["duty"] == pytest.approx(window_duty(loop_codes()))
    assert figures["down_packet_pc"] == pytest.approx(3.75, rel=0.01)
    assert figures["first_codes"] == loop_codes()[:10]


def test_the_error_keeps_its_sign(tmp_path):
    above = convergence.loop_figures(loop_run(tmp_path / "above", mean=0.20015))
    below = convergence.loop_figures(loop_run(tmp_path / "below", mean=0.19985))
    rows, passed = convergence.compare_loop(above, below)
    assert not passed
    assert rows[0][3] == pytest.approx(0.3, abs=0.01)


def compare_loops(tmp_path, ci, reference):
    return convergence.compare_loop(convergence.loop_figures(loop_run(tmp_path / "ci", **ci)),
                                    convergence.loop_figures(loop_run(tmp_path / "reference", **reference)))


@pytest.mark.parametrize("name, change, agrees", [
    ("vre_error_mv", {"mean": 0.20045}, True), ("vre_error_mv", {"mean": 0.20055}, False),
    ("vre_ripple_mv", {"ripple": 0.0084}, True), ("vre_ripple_mv", {"ripple": 0.0086}, False),
    ("down_packet_pc", {"scale": 1.004}, True), ("down_packet_pc", {"scale": 1.006}, False),
    ("duty", {"codes": loop_codes()[:50] + loop_codes(4)[50:]}, False)])
@pytest.mark.parametrize("ci_is_off", [True, False])
def test_loop_tolerance_either_way(tmp_path, name, change, agrees, ci_is_off):
    rows, passed = compare_loops(tmp_path, change, {}) if ci_is_off else compare_loops(tmp_path, {}, change)
    row = next(row for row in rows if row[0] == name)
    assert row[-1] == agrees
    assert passed == agrees
    if name == "duty":
        assert abs(row[3]) == pytest.approx(window_duty(loop_codes()) - window_duty(loop_codes(4)))


def test_first_codes_must_agree_but_later_ones_may_not(tmp_path):
    late = loop_codes()
    late[20], late[21] = late[21], late[20]
    rows, passed = compare_loops(tmp_path, {"codes": late}, {})
    assert passed
    early = loop_codes()
    early[2], early[3] = early[3], early[2]
    rows, passed = compare_loops(tmp_path, {"codes": early}, {})
    assert not passed
    assert rows[-1][3] == "2 differ"


# unusable runs

def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(MeasureError, match="no waveform table"):
        convergence.loop_figures(tmp_path)
    with pytest.raises(MeasureError, match="no waveform table"):
        convergence.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(MeasureError, match="garbled"):
        convergence.loop_figures(tmp_path)


def test_a_short_loop_run_fails(tmp_path):
    folder = bench_run(tmp_path, "reg", loop_codes()[:120])
    with pytest.raises(MeasureError, match="not in the run"):
        convergence.loop_figures(folder)


@pytest.mark.parametrize("log, reason", [("timestep.log", "Timestep too small"), ("transient_op.log", "transient")])
def test_a_bad_log_fails(tmp_path, log, reason):
    with pytest.raises(MeasureError, match=reason):
        convergence.measure(bench_run(tmp_path / "fullscale", "fullscale", HELD, log=log))
    with pytest.raises(MeasureError, match=reason):
        convergence.loop_figures(loop_run(tmp_path / "reg", log=log))


# deck edits

DECK = "\n".join(["title", ".option seed=1", "r1 a 0 1k", ".option method=gear reltol=1e-3", "+ chgtol=1e-16",
                  ".control", "tran 20n 2.43m 0 1u", "wrdata wave.txt v(a)", ".endc", ".end"])


def test_reference_options_come_last_and_the_run_is_cut():
    lines = convergence.tighten(convergence.cut(DECK, 10)).splitlines()
    assert lines[5] == convergence.REFERENCE_OPTIONS
    assert lines[4] == "+ chgtol=1e-16"
    assert lines[7] == "tran 20n 0.00024 0 1u"
    assert convergence.cut(DECK, 1000) == DECK.replace("2.43m", "0.00243")


def test_time_points_are_counted_once_after_the_transient():
    lines = convergence.count_steps(DECK).splitlines()
    assert lines[lines.index("tran 20n 2.43m 0 1u") + 1] == "rusage all"
    assert convergence.count_steps("\n".join(lines)).count("rusage") == 1


def test_a_deck_without_one_transient_fails():
    with pytest.raises(MeasureError, match="tran lines"):
        convergence.count_steps(DECK.replace("tran 20n 2.43m 0 1u\n", ""))
    with pytest.raises(MeasureError, match="tran lines"):
        convergence.cut(DECK + "\ntran 1n 1u", 5)
