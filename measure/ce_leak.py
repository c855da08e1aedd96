"""CE charge outside the packets, from the output stage alone with each code held for a few periods and CE held at
both ends of its range. A period begins at the rising edge of the start pulse, and its code is read at its middle.

The ammeters' current is positive when sourced into CE. A packet ends where its current last falls through a tenth of
its peak, and the charge after it runs to the next rising edge. A packet still flowing at the next edge has no charge
after it; such packets are counted, and a code whose every packet runs on gets no after-packet figure. A hold period
counts whole."""

import sys

import numpy as np

from . import loop, report, signals, waves

AMMETERS = ("i(vcelow)", "i(vcehigh)")
NAMES = ["v(start)", "v(dn)", "v(up)", *AMMETERS]
END_FRACTION = 0.1
LEAST_PEAK = 50e-9
SIGNS = {loop.DOWN: -1, loop.UP: 1}


def codes(periods):
    downs = periods.levels("v(dn)", 1, len(periods))
    ups = periods.levels("v(up)", 1, len(periods))
    if np.any(downs & ups):
        raise waves.MeasureError("a period holds the down and the up code at once")
    return [loop.DOWN if down else loop.UP if up else loop.NONE for down, up in zip(downs, ups)]


def packet_end(time, current, start, stop, code, number):
    """When the packet of a down or up period last falls through a tenth of its peak, or None if it runs on."""
    inside = (time >= start) & (time <= stop)
    drive = SIGNS[code] * current[inside]
    peak = np.max(drive)
    if peak < LEAST_PEAK:
        raise waves.MeasureError(f"no packet in {code} period {number}")
    if signals.sample(time, SIGNS[code] * current, stop) > END_FRACTION * peak:
        return None
    return signals.crossings(time[inside], drive, END_FRACTION * peak, rising=False)[-1]


def reverse(current, code):
    """The largest current of the wrong sign for the code, counted positive."""
    if code == loop.NONE:
        return np.max(np.abs(current))
    return max(0.0, np.max(-SIGNS[code] * current))


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def measure(folder):
    waves.check_log(folder / "run.log")
    data = waves.load(folder / "wave.txt", NAMES)
    periods = loop.Periods(data, 0.0, clock="v(start)")
    time = data["time"]
    after = {loop.DOWN: [], loop.UP: []}
    held, reversed_currents, cut = [], [], 0
    period_codes = codes(periods)
    if loop.NONE not in period_codes:
        raise waves.MeasureError("the run has no hold period")
    for number, code in enumerate(period_codes, start=1):
        start, stop = periods.span(number, number)
        inside = (time >= start) & (time <= stop)
        for name in AMMETERS:
            current = data[name]
            reversed_currents.append(reverse(current[inside], code))
            if code == loop.NONE:
                held.append(signals.integral(time, current, start, stop))
                continue
            end = packet_end(time, current, start, stop, code, number)
            if end is None:
                cut += 1
            else:
                after[code].append(signals.integral(time, current, end, stop))
    figures = {}
    for code, name in ((loop.DOWN, "ce_after_dn_pc"), (loop.UP, "ce_after_up_pc")):
        if code not in period_codes:
            raise waves.MeasureError(f"the run has no {code} period")
        if after[code]:
            figures[name] = 1e12 * worst(after[code])
        else:
            print(f"no {code} packet ends inside its period, so {name} is not measured", file=sys.stderr)
    figures["ce_leak_pc"] = 1e12 * worst(held)
    figures["ce_reverse_na"] = 1e9 * max(reversed_currents)
    figures["packets_cut"] = cut
    return figures


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
