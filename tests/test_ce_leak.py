"""Known-answer tests of the CE leakage bench's measurement, on waveform tables in the form of ngspice's wrdata."""

from pathlib import Path

import numpy as np
import pytest

from measure import ce_leak, waves
from tables import write_table

CASES = Path(__file__).parent / "cases"
PERIOD, STEP, PEAK = 20e-6, 0.05e-6, 300e-9
CODES = ["none", "down", "down", "none", "up", "up", "none"]


def stage_table(folder, codes=CODES, after=None, hold=(-0.5e-9, -0.5e-9), spike=None, width=10e-6,
                log="clean.log", drop=None):
    """Start pulses every period from 20 us, each code held for its period, a packet of PEAK from 1 us to
    1 us + width, then after[code] per ammeter to the next edge, and hold currents at hold periods."""
    after = after or {"down": (-1e-9, -1e-9), "up": (2e-9, 2e-9)}
    time = np.arange(0, PERIOD * (len(codes) + 2) + STEP / 2, STEP)
    index = np.floor(time / PERIOD).astype(int) - 1
    phase = time - PERIOD * (index + 1)
    inside = (index >= 0) & (index < len(codes))
    code = np.array(["none"] * len(time), dtype=object)
    code[inside] = np.array(codes, dtype=object)[index[inside]]
    columns = {
        "time": time,
        "v(start)": np.where((phase < 0.05e-6) & (index >= 0), 0.6, 0.0),
        "v(dn)": np.where(code == "down", 0.6, 0.0),
        "v(up)": np.where(code == "up", 0.6, 0.0),
    }
    packet = (phase >= 1e-6) & (phase < 1e-6 + width)
    for column, name in enumerate(ce_leak.AMMETERS):
        current = np.where(code == "none", hold[column], 0.0)
        for kind, sign in (("down", -1), ("up", 1)):
            current = np.where((code == kind) & packet, sign * PEAK, current)
            current = np.where((code == kind) & ~packet & (phase >= 1e-6), after[kind][column], current)
        current[~inside] = 0.0
        columns[name] = current
    if spike:
        name, when, value = spike
        columns[name][np.argmin(np.abs(time - when))] = value
    if drop:
        columns.pop(drop)
    return write_table(folder, columns, log)


def test_known_answers(tmp_path):
    figures = ce_leak.measure(stage_table(tmp_path, spike=("i(vcelow)", 40e-6 + 0.5e-6, 80e-9)))
    # 1 nA for the 9 us after a down packet, 2 nA for 9 us after an up packet, 0.5 nA for a whole hold period
    assert figures["ce_after_dn_pc"] == pytest.approx(-0.009, rel=0.02)
    assert figures["ce_after_up_pc"] == pytest.approx(0.018, rel=0.02)
    assert figures["ce_leak_pc"] == pytest.approx(-0.010, rel=0.02)
    assert figures["ce_reverse_na"] == pytest.approx(80.0, rel=1e-3)
    assert figures["packets_cut"] == 0


def test_reverse_current_follows_the_code(tmp_path):
    # a positive current in a down period is reversed, the same current in an up period is not
    figures = ce_leak.measure(stage_table(tmp_path, spike=("i(vcehigh)", 100e-6 + 0.5e-6, 60e-9)))
    assert figures["ce_reverse_na"] == pytest.approx(0.5, rel=1e-3)
    figures = ce_leak.measure(stage_table(tmp_path, spike=("i(vcehigh)", 100e-6 + 0.5e-6, -60e-9)))
    assert figures["ce_reverse_na"] == pytest.approx(60.0, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_ammeter_in_either_order(tmp_path, order):
    down, up, hold = [(-1e-9, -3e-9), (2e-9, -4e-9), (-0.5e-9, 1.5e-9)]
    if order:
        down, up, hold = down[::-1], up[::-1], hold[::-1]
    figures = ce_leak.measure(stage_table(tmp_path, after={"down": down, "up": up}, hold=hold))
    assert figures["ce_after_dn_pc"] == pytest.approx(-0.027, rel=0.02)
    assert figures["ce_after_up_pc"] == pytest.approx(-0.036, rel=0.02)
    assert figures["ce_leak_pc"] == pytest.approx(0.030, rel=0.02)


@pytest.mark.parametrize("first, second", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_largest_reverse_in_either_order(tmp_path, first, second):
    folder = stage_table(tmp_path, spike=("i(vcelow)", 40e-6 + 0.5e-6, first))
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    header = (folder / "wave.txt").read_text().splitlines()[0]
    data[np.argmin(np.abs(data[:, 0] - 60.5e-6)), 4] = second
    np.savetxt(folder / "wave.txt", data, fmt="%.9e", header=header, comments="")
    assert ce_leak.measure(folder)["ce_reverse_na"] == pytest.approx(70.0, rel=1e-3)


def test_packet_at_the_next_edge_is_counted_not_measured(tmp_path):
    figures = ce_leak.measure(stage_table(tmp_path, width=20e-6))
    assert figures["packets_cut"] == 8
    assert "ce_after_dn_pc" not in figures and "ce_after_up_pc" not in figures


def test_missing_table_fails(tmp_path):
    folder = stage_table(tmp_path)
    (folder / "wave.txt").unlink()
    with pytest.raises(waves.MeasureError, match="no waveform table"):
        ce_leak.measure(folder)


def test_missing_ammeter_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no vector"):
        ce_leak.measure(stage_table(tmp_path, drop="i(vcehigh)"))


def test_garbled_table_fails(tmp_path):
    folder = stage_table(tmp_path)
    (folder / "wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    with pytest.raises(waves.MeasureError):
        ce_leak.measure(folder)


def test_transient_operating_point_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="transient"):
        ce_leak.measure(stage_table(tmp_path, log="transient_op.log"))


def test_code_period_without_a_packet_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no packet"):
        ce_leak.measure(stage_table(tmp_path, width=0.0))


def test_both_codes_at_once_fail(tmp_path):
    folder = stage_table(tmp_path)
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    header = (folder / "wave.txt").read_text().splitlines()[0]
    data[:, 3] = data[:, 2]
    np.savetxt(folder / "wave.txt", data, fmt="%.9e", header=header, comments="")
    with pytest.raises(waves.MeasureError, match="at once"):
        ce_leak.measure(folder)
