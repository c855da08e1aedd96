"""Closed loop from a trip point well below VREF, cell precharged near its target: 150 periods."""

from . import loop, loopbench, report, waves

LENGTH, WINDOW = 150, 20
NAMES = loopbench.NAMES + ["v(vref)"]


def measure(folder):
    log = waves.check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", NAMES), "v(pd)", rising=False)
    first = LENGTH - WINDOW + 1
    target = periods.mean("v(vref)", first, LENGTH)
    return {
        "settle_error_mv": 1e3 * abs(periods.mean("v(re)", first, LENGTH) - target),
        "first_code_cycle": loop.first_code(periods, LENGTH),
        "raise_steps": int(sum(periods.levels("v(xdut.hold_hi)", 1, LENGTH))),
        "stream_errors": loop.stream_errors(periods, first, LENGTH),
        **loopbench.simulator(log, periods),
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
