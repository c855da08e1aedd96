"""Per-period views of a closed-loop run: the clock periods after power-down release, the 1.2 V streams,
the counter-electrode packets and the hold codes."""

import numpy as np

from . import signals
from .waves import MeasureError

TARGET_V = 0.200
PACKET_C = 1e-12
DOWN, UP, NONE = "down", "up", "none"


class Periods:
    """Clock periods counted from a start: period 1 begins at the first rising edge of clk after it."""

    def __init__(self, waves, start, clock="v(clk)"):
        self.waves, self.release = waves, start
        time = waves["time"]
        edges = signals.crossings(time, waves[clock], signals.middle(waves[clock]), rising=True)
        self.edges = edges[edges > start]
        if len(self.edges) < 2:
            raise MeasureError("fewer than two clock edges after the start")
        self.period = float(np.median(np.diff(self.edges)))

    @classmethod
    def from_edge(cls, waves, name, rising, clock="v(clk)"):
        """Periods counted from the first edge of name: pd falling at release, a held code rising."""
        found = signals.crossings(waves["time"], waves[name], signals.middle(waves[name]), rising)
        if not len(found) or np.ptp(waves[name]) < 0.1:
            raise MeasureError(f"{name} never {'rises' if rising else 'falls'}")
        return cls(waves, found[0], clock)

    def __len__(self):
        """Complete periods in the run."""
        return len(self.edges) - 1

    def span(self, first, last):
        """Start and end times of periods first to last, both included."""
        if first < 1 or last > len(self) or first > last:
            raise MeasureError(f"periods {first} to {last} are not in the run, which has {len(self)}")
        return self.edges[first - 1], self.edges[last]

    def mean(self, name, first, last):
        return signals.mean(self.waves["time"], self.waves[name], *self.span(first, last))

    def extremes(self, name, first, last):
        return signals.extremes(self.waves["time"], self.waves[name], *self.span(first, last))

    def window_means(self, name, first, last, length):
        """The mean of name over every run of length consecutive periods that starts in first to last."""
        time, values = self.waves["time"], self.waves[name]
        integrals = np.array([signals.integral(time, values, *self.span(number, number))
                              for number in range(first, last + length)])
        widths = np.diff(self.edges[first - 1:last + length])
        return np.array([integrals[index:index + length].sum() / widths[index:index + length].sum()
                         for index in range(last - first + 1)])

    def charges(self, name, first, last):
        """The charge of the current name in each period first to last."""
        time, values = self.waves["time"], self.waves[name]
        return np.array([signals.integral(time, values, *self.span(number, number)) for number in range(first, last + 1)])

    def levels(self, name, first, last, phase=0.5):
        """Logic levels of name at a phase of each period, against the middle of its own swing."""
        if np.ptp(self.waves[name]) < 0.1:
            return np.zeros(last - first + 1, dtype=bool)
        when = self.edges[first - 1:last] + phase * self.period
        return signals.sample(self.waves["time"], self.waves[name], when) > signals.middle(self.waves[name])


def stream_codes(periods, first, last, down="v(dn_c)", up="v(up_c)"):
    """The code of each period as the decimator reads it, at the falling edge of the clock."""
    downs, ups = periods.levels(down, first, last), periods.levels(up, first, last)
    return [("both" if d and u else DOWN if d else UP if u else NONE) for d, u in zip(downs, ups)]


def packets(periods, first, last, current="i(vce)"):
    """The packet of each period from the counter-electrode charge: positive current is sourced into the cell."""
    charges = periods.charges(current, first, last)
    return [DOWN if charge < -PACKET_C else UP if charge > PACKET_C else NONE for charge in charges]


def glitches(periods, name, shortest=1e-6):
    """Pulses of name, high or low, shorter than shortest, anywhere after the start."""
    waves = periods.waves
    if np.ptp(waves[name]) < 0.1:
        return 0
    time, values = waves["time"], waves[name]
    level = signals.middle(values)
    found = np.sort(np.concatenate([signals.crossings(time, values, level, rising) for rising in (True, False)]))
    found = found[found > periods.release]
    return int(np.count_nonzero(np.diff(found) < shortest))


def reverse_current(periods, first, last, current="i(vce)"):
    """The largest CE current of the wrong sign for each period's code, in A: positive current in a down
    period, negative in an up period, either at hold."""
    time, values = periods.waves["time"], periods.waves[current]
    worst = 0.0
    for number, code in zip(range(first, last + 1), stream_codes(periods, first, last)):
        low, high = signals.extremes(time, values, *periods.span(number, number))
        wrong = high if code == DOWN else -low if code == UP else max(high, -low)
        worst = max(worst, wrong)
    return worst


def stream_errors(periods, first, last):
    return sum(code != packet for code, packet in zip(stream_codes(periods, first, last), packets(periods, first, last)))


def first_code(periods, last):
    for number, code in enumerate(stream_codes(periods, 1, last), start=1):
        if code in (DOWN, UP):
            return number
    raise MeasureError(f"no useful code in the first {last} periods")


def compensation_cycles(periods, first, last, raise_name="v(hold_hi)", lower_name="v(hold_lo)"):
    """Complete pull-up and pull-down cycles: pairs of runs of raising and lowering steps, other periods ignored."""
    raises, lowers = periods.levels(raise_name, first, last), periods.levels(lower_name, first, last)
    if np.any(raises & lowers):
        raise MeasureError("a period asks the compensation to raise and to lower at once")
    steps = ["r" if up else "l" for up, down in zip(raises, lowers) if up or down]
    runs = sum(1 for index, step in enumerate(steps) if index == 0 or step != steps[index - 1])
    return runs // 2


def error_mv(periods, first, last, name="v(re)"):
    return 1e3 * abs(periods.mean(name, first, last) - TARGET_V)
