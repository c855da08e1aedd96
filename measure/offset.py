"""Trip offset of the clocked input stage, from RE and VREF ramped in opposite directions through the trip and back.

With no hold code the floating rails drift, and both trips with them, by about 0.1 mV a period at typical, while
each output lags its input by a fraction of a step. The four crossings (RE side and VREF side, rising and falling
sweep) give the offset, that common drift and that lag, so the offset is the two sides' difference at one instant.
"""

import numpy as np

from . import loop, report, signals, waves

NAMES = ["v(clk)", "v(pd)", "v(re)", "v(vref)", "v(xr)", "v(xv)"]
CLOCK = "v(clk)"
PHASE = 0.98
STILL = 3


def samples(periods):
    """RE, VREF, xr and xv just before the end of every complete period after the still ones."""
    data = periods.waves
    if len(periods) < STILL + 4:
        raise waves.MeasureError(f"the run has {len(periods)} periods")
    when = periods.edges[STILL:len(periods)] + PHASE * periods.period
    return {name: signals.sample(data["time"], data[name], when) for name in NAMES[2:]}


def crossing(inputs, outputs, middle, rising, what):
    """The sample index (fractional) and the input where the output crosses middle, once and in the given direction."""
    above = outputs > middle
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise waves.MeasureError(f"{what} crosses its threshold {len(changes)} times, not once")
    index = changes[0]
    if above[index + 1] != rising:
        raise waves.MeasureError(f"{what} crosses its threshold the wrong way")
    fraction = (middle - outputs[index]) / (outputs[index + 1] - outputs[index])
    return index + fraction, inputs[index] + fraction * (inputs[index + 1] - inputs[index])


def crossings(values):
    """(period, trip) of xr and of xv in the rising and in the falling sweep of RE - VREF."""
    difference = values["v(re)"] - values["v(vref)"]
    turn = int(np.argmax(difference))
    if turn == 0 or turn == len(difference) - 1:
        raise waves.MeasureError("RE - VREF does not rise and then fall")
    middle_r, middle_v = signals.middle(values["v(xr)"]), signals.middle(values["v(xv)"])
    found = {}
    for sweep, start, rising in (("rising", 0, True), ("falling", turn, False)):
        part = slice(start, turn + 1) if rising else slice(turn, None)
        for side, output, middle, direction in (("re", "v(xr)", middle_r, rising), ("vref", "v(xv)", middle_v, not rising)):
            at, level = crossing(values[f"v({side})"][part], values[output][part], middle, direction,
                                 f"{output[2:-1]} in the {sweep} sweep")
            found[sweep, side] = (start + at, level)
    return found


def solve(found):
    """Offset, drift a period and lag of the trips (V) from the four crossings.

    Each trip is its own level plus the common drift times the period, plus the lag in the direction of its
    input's motion (RE rises in the rising sweep, VREF falls)."""
    (t1, r1), (t2, v1) = found["rising", "re"], found["rising", "vref"]
    (t3, r2), (t4, v2) = found["falling", "re"], found["falling", "vref"]
    drift = ((r1 - r2) + (v1 - v2)) / ((t1 - t3) + (t2 - t4))
    lag = ((r1 - r2) - drift * (t1 - t3)) / 2
    offset = ((r1 + r2) - (v1 + v2) - drift * ((t1 + t3) - (t2 + t4))) / 2
    return offset, drift, lag


def measure(folder):
    waves.check_log(folder / "run.log")
    data = waves.load(folder / "wave.txt", NAMES)
    for name in ("v(xr)", "v(xv)"):
        if np.ptp(data[name]) < 0.1:
            raise waves.MeasureError(f"{name} never switches")
    periods = loop.Periods.from_edge(data, "v(pd)", rising=False, clock=CLOCK)
    found = crossings(samples(periods))
    offset, drift, lag = solve(found)
    return {
        "trip_offset_mv": 1e3 * offset,
        "offset_rising_mv": 1e3 * (found["rising", "re"][1] - found["rising", "vref"][1]),
        "offset_falling_mv": 1e3 * (found["falling", "re"][1] - found["falling", "vref"][1]),
        "trip_drift_mv": 1e3 * drift,
        "trip_lag_mv": 1e3 * lag,
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
