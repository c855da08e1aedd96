"""Trip offset of the clocked input stage, from a slow ramp of V_RE up through VREF and back down.

The code is read from xr and xv just before each rising edge, as the flip-flops take it. The offset is
the mean of V_RE - VREF at the first down code of the rising ramp and at the first up code of the
falling ramp, so the trip point's own hunting step cancels.
"""

import numpy as np

from . import loop, report, signals, waves

NAMES = ["v(clk)", "v(pd)", "v(re)", "v(vref)", "v(xr)", "v(xv)"]
PHASE = 0.98


def thresholds(periods):
    time, data = periods.waves["time"], periods.waves
    last = len(periods)
    when = periods.edges[:last] + PHASE * periods.period
    difference = signals.sample(time, data["v(re)"] - data["v(vref)"], when)
    high_r, high_v = periods.levels("v(xr)", 1, last, PHASE), periods.levels("v(xv)", 1, last, PHASE)
    turn = int(np.argmax(difference))
    downs = np.nonzero(high_r & ~high_v)[0]
    ups = np.nonzero(~high_r & high_v)[0]
    rising, falling = downs[downs <= turn], ups[ups > turn]
    if not len(rising):
        raise waves.MeasureError("no down code on the rising ramp")
    if not len(falling):
        raise waves.MeasureError("no up code on the falling ramp")
    return 1e3 * difference[rising[0]], 1e3 * difference[falling[0]]


def measure(folder):
    waves.check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", NAMES), "v(pd)", rising=False)
    rise, fall = thresholds(periods)
    return {"trip_offset_mv": 0.5 * (rise + fall), "trip_rise_mv": rise, "trip_fall_mv": fall}


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
