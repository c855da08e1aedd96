"""Known-answer tests of the convergence comparison, on pairs of waveform tables written here as wrdata would."""

from pathlib import Path

import numpy as np
import pytest

from measure import convergence
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD, FIRST_EDGE, STEP = 20e-6, 20e-6, 0.1e-6
PEAK = 250e-9
CODES = ["down", "none", "up", "down", "down", "none", "up", "none", "down", "up", "none", "down"]
HELD = ["down"] * 6 + ["up"] * 6


def write_run(folder, columns, log="clean.log"):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "wave.txt", "w") as table:
        table.write(" ".join(columns) + "\n")
        np.savetxt(table, np.column_stack(list(columns.values())), fmt="%.9e")
    (folder / "run.log").write_text((CASES / log).read_text())
    return folder


def bench_run(folder, bench, codes, scales=None, log="clean.log"):
    """A run of the loop benches or of full scale: one code a period, each packet 3.75 pC times its scale."""
    count = len(codes)
    time = np.arange(0, FIRST_EDGE + (count + 1) * PERIOD + STEP / 2, STEP)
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
                   "v(pd)": 0.6 * (time < 15e-6), "v(dn_c)": 1.2 * downs, "v(up_c)": 1.2 * ups, "i(vce)": current}
    return write_run(folder, columns, log)


def compare_runs(tmp_path, bench, ci_codes, reference_codes, ci_scales=None, reference_scales=None):
    ci = convergence.measure(bench_run(tmp_path / "ci", bench, ci_codes, ci_scales), bench)
    reference = convergence.measure(bench_run(tmp_path / "reference", bench, reference_codes, reference_scales), bench)
    return convergence.compare(ci, reference)


# agreement

@pytest.mark.parametrize("bench, codes", [("reg", CODES), ("fullscale", HELD)])
def test_identical_runs_pass(tmp_path, bench, codes):
    figures, passed = compare_runs(tmp_path, bench, codes, codes)
    assert passed
    assert figures["periods"] == 12
    assert figures["code_differences"] == 0
    assert figures["packets"] == sum(code != "none" for code in codes)
    assert figures["worst_packet_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_different_code_fails_and_names_its_period(tmp_path):
    changed = CODES[:6] + ["down"] + CODES[7:]
    figures, passed = compare_runs(tmp_path, "stability", CODES, changed)
    assert not passed
    assert figures["code_differences"] == 1
    assert figures["first_code_difference"] == 7


@pytest.mark.parametrize("bench, codes", [("reg", CODES), ("fullscale", HELD)])
@pytest.mark.parametrize("scale, agrees", [(1.01, False), (0.99, False), (1.003, True), (0.997, True)])
@pytest.mark.parametrize("ci_is_off", [True, False])
def test_packet_tolerance_either_way(tmp_path, bench, codes, scale, agrees, ci_is_off):
    scales = np.ones(len(codes))
    scales[8] = scale
    if ci_is_off:
        figures, passed = compare_runs(tmp_path, bench, codes, codes, ci_scales=scales)
    else:
        figures, passed = compare_runs(tmp_path, bench, codes, codes, reference_scales=scales)
    assert passed == agrees
    assert figures["worst_packet_pct"] == pytest.approx(100 * abs(scale - 1), rel=0.02)
    assert figures["worst_packet_period"] == 9


def test_different_period_counts_fail(tmp_path):
    with pytest.raises(MeasureError, match="periods"):
        compare_runs(tmp_path, "reg", CODES, CODES[:-1])


# unusable runs

def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(MeasureError, match="no waveform table"):
        convergence.measure(tmp_path, "reg")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    (tmp_path / "run.log").write_text((CASES / "clean.log").read_text())
    with pytest.raises(MeasureError, match="garbled"):
        convergence.measure(tmp_path, "reg")


@pytest.mark.parametrize("log, reason", [("timestep.log", "Timestep too small"), ("transient_op.log", "transient")])
def test_a_bad_log_fails(tmp_path, log, reason):
    with pytest.raises(MeasureError, match=reason):
        convergence.measure(bench_run(tmp_path, "fullscale", HELD, log=log), "fullscale")


# deck edits

def test_reference_options_come_last_and_the_run_is_cut():
    deck = "\n".join(["title", ".option seed=1", "r1 a 0 1k", ".option method=gear reltol=1e-3", "+ chgtol=1e-16",
                      ".control", "tran 20n 2.43m 0 1u", ".endc", ".end"])
    lines = convergence.tighten(convergence.cut(deck, 10)).splitlines()
    assert lines[5] == convergence.REFERENCE_OPTIONS
    assert lines[4] == "+ chgtol=1e-16"
    assert lines[7] == "tran 20n 0.00024 0 1u"
    assert convergence.cut(deck, 1000) == deck.replace("2.43m", "0.00243")
