"""Separation of the floating rails over 100 periods of down codes, with no hold code to restore it."""

import numpy as np

from . import loop, report, signals, waves

NAMES = ["v(clk)", "v(pd)", "v(rtop)", "v(rbot)", "v(vdd)", "v(dn)", "v(up)", "v(hold_hi)", "v(hold_lo)"]
LENGTH, SETTLED = 100, 10


def swing(periods, name, first, last):
    """The largest max-minus-min of name within one period, over periods first to last."""
    return max(np.ptp(periods.extremes(name, number, number)) for number in range(first, last + 1))


def measure(folder):
    waves.check_log(folder / "run.log")
    data = waves.load(folder / "wave.txt", NAMES)
    periods = loop.Periods.from_edge(data, "v(pd)", rising=False)
    # the refresh pulls the separation from the supply to its own level within a few periods
    start, stop = periods.span(SETTLED, LENGTH)
    data["separation"] = data["v(rtop)"] - data["v(rbot)"]
    initial = signals.sample(data["time"], data["separation"], start)
    least, _ = signals.extremes(data["time"], data["separation"], start, stop)
    supply = periods.mean("v(vdd)", SETTLED, LENGTH)
    downs = periods.levels("v(dn)", 1, LENGTH)
    return {
        "separation_v": initial,
        "separation_droop_mv": 1e3 * (initial - least),
        "separation_least_v": least,
        "separation_least_pct": 100 * least / supply,
        "separation_swing_mv": 1e3 * swing(periods, "separation", SETTLED, LENGTH),
        "missed_codes": int(LENGTH - np.count_nonzero(downs)),
        "hold_codes": int(np.count_nonzero(periods.levels("v(hold_hi)", 1, LENGTH) | periods.levels("v(hold_lo)", 1, LENGTH))),
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
