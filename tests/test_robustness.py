"""Known-answer tests of the robustness sweep's log reading and deck edits."""

from pathlib import Path

import numpy as np
import pytest

from measure import robustness
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
STOP = 2.04e-3


def run_folder(folder, log, table=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text((CASES / log).read_text() if (CASES / log).is_file() else log)
    if table:
        (folder / "wave.txt").write_text("time v(clk)\n0 0\n1e-6 0\n")
    return folder


# log

def test_counts_of_a_run_that_ran_through():
    found = robustness.counts((CASES / "rusage.log").read_text(), STOP)
    assert found == {"stopped": False, "time": STOP, "iterations": 150940, "accepted": 39120, "rejected": 9093}


def test_counts_of_a_run_that_stopped():
    found = robustness.counts((CASES / "rusage_stop.log").read_text(), STOP)
    assert found["stopped"]
    assert found["time"] == pytest.approx(1.35e-3)
    assert (found["iterations"], found["rejected"]) == (45000, 2400)


def test_a_stopped_run_without_counts_is_still_a_result():
    text = "\n".join(line for line in (CASES / "rusage_stop.log").read_text().splitlines() if "=" not in line
                     or "Timestep" in line)
    found = robustness.counts(text, STOP)
    assert found["stopped"] and np.isnan(found["rejected"])


@pytest.mark.parametrize("change, reason", [
    (("Rejected timepoints = 9093", "Rejected timepoints = 90#3"), "reads"),
    (("Transient iterations = 150940\n", ""), "0 lines"),
    (("Accepted timepoints = 39120\n", "Accepted timepoints = 39120\nAccepted timepoints = 1\n"), "2 lines")])
def test_a_garbled_log_fails(change, reason):
    with pytest.raises(MeasureError, match=reason):
        robustness.counts((CASES / "rusage.log").read_text().replace(*change), STOP)


def test_a_log_without_counts_fails():
    with pytest.raises(MeasureError, match="0 lines"):
        robustness.counts((CASES / "clean.log").read_text().split("Total iterations")[0], STOP)


def test_a_stop_after_the_end_fails():
    with pytest.raises(MeasureError, match="outside"):
        robustness.counts((CASES / "rusage_stop.log").read_text(), 1e-3)


# figures a period

def test_figures_a_period_of_a_run_that_ran_through(tmp_path):
    result = robustness.measure(run_folder(tmp_path, "rusage.log"), 0, 204.0, STOP)
    assert not result["stopped"]
    assert result["periods"] == pytest.approx(102)
    assert result["rejected"] == pytest.approx(9093 / 102)
    assert result["iterations"] == pytest.approx(150940 / 102)
    assert result["cpu"] == pytest.approx(2.0)


def test_figures_a_period_of_a_run_that_stopped(tmp_path):
    result = robustness.measure(run_folder(tmp_path, "rusage_stop.log"), 1, 135.0, STOP)
    assert result["stopped"]
    assert result["reasons"] == ["Timestep too small", "exit code 1"]
    assert result["periods"] == pytest.approx(67.5)
    assert result["rejected"] == pytest.approx(2400 / 67.5)
    assert result["cpu"] == pytest.approx(2.0)


@pytest.mark.parametrize("code, table, reason", [(1, True, "exit code 1"), (0, False, "no waveform table")])
def test_an_exit_code_or_a_missing_table_is_a_stop(tmp_path, code, table, reason):
    result = robustness.measure(run_folder(tmp_path, "rusage.log", table), code, 100.0, STOP)
    assert result["stopped"] and result["reasons"] == [reason]


def test_a_run_without_a_log_is_not_measured(tmp_path):
    with pytest.raises(MeasureError, match="no log"):
        robustness.measure(tmp_path, 0, 1.0, STOP)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_mean_and_the_largest_either_order(order):
    results = [{"stopped": False, "rejected": 80.0, "iterations": 1400.0, "cpu": 3.0},
               {"stopped": True, "rejected": 120.0, "iterations": 1600.0, "cpu": 4.0},
               {"stopped": True, "rejected": np.nan, "iterations": np.nan, "cpu": 5.0}][::order]
    found = robustness.summary(results)
    assert (found["runs"], found["stopped"]) == (3, 2)
    assert found["rejected"] == pytest.approx((100.0, 120.0))
    assert found["iterations"] == pytest.approx((1500.0, 1600.0))
    assert found["cpu"] == pytest.approx((4.0, 5.0))


# deck edits

DECK = "\n".join([
    "title",
    ".subckt randles we re ce ifar1=0 ton1=0",
    ".ends randles",
    "vclk1 clk_drive clk_step1 pulse(0 {0.5*vdd} 20000.0n 10n 10n 9990n 20000n)",
    "vclk2 clk_step1 0 pulse(0 {0.5*vdd} 20010.0n 10n 10n 9990n 20000n)",
    "vvref vref_drive 0 {vref_target}",
    ".param vref_target=0.2",
    "xcell we re cell_ce randles ifar1=50n ton1=15u",
    ".end"])


def test_perturbation_known_answer():
    lines = robustness.perturb(DECK, 3, -0.2, 2).splitlines()
    assert lines[6] == ".param vref_target=0.200003"
    assert lines[7] == "xcell we re cell_ce randles ifar1=4.98e-08 ton1=15u"
    assert lines[3] == "vclk1 clk_drive clk_step1 pulse(0 {0.5*vdd} 2.0002e-05 10n 10n 9990n 20000n)"
    assert lines[4] == "vclk2 clk_step1 0 pulse(0 {0.5*vdd} 2.0012e-05 10n 10n 9990n 20000n)"
    assert lines[1] == ".subckt randles we re ce ifar1=0 ton1=0"


def test_a_negative_clock_shift_moves_every_step_earlier():
    lines = robustness.perturb(DECK, 0, 0, -3).splitlines()
    assert lines[3].startswith("vclk1 clk_drive clk_step1 pulse(0 {0.5*vdd} 1.9997e-05 ")
    assert lines[4].startswith("vclk2 clk_step1 0 pulse(0 {0.5*vdd} 2.0007e-05 ")


@pytest.mark.parametrize("missing", [".param vref_target=0.2", "xcell we re cell_ce randles ifar1=50n ton1=15u",
                                     "vclk"])
def test_a_deck_without_a_perturbed_line_fails(missing):
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith(missing))
    with pytest.raises(MeasureError, match="not one"):
        robustness.perturb(deck, 3, 0.2, 2)


def test_every_case_is_fixed_and_small():
    cases = np.array(robustness.CASES)
    assert len(cases) >= 8 and len(set(map(tuple, cases))) == len(cases)
    assert np.all(np.abs(cases[:, 0]) <= 10) and np.all(np.abs(cases[:, 1]) <= 1) and np.all(np.abs(cases[:, 2]) <= 5)


def test_a_run_that_ended_in_an_error_without_counts_is_a_stop(tmp_path):
    result = robustness.measure(run_folder(tmp_path, "clean.log", table=False), 139, 10.0, STOP)
    assert result["stopped"] and result["reasons"] == ["exit code 139", "no waveform table"]
    assert np.isnan(result["time"]) and np.isnan(result["cpu"])
