"""Regulation at 50 nA from a cell precharged near target: 50 periods of settling, 200 measured."""

from . import loop, loopbench, report, waves

SETTLING, MEASURED = 50, 200


def measure(folder):
    waves.check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", loopbench.NAMES), "v(pd)", rising=False)
    first, last = SETTLING + 1, SETTLING + MEASURED
    low, high = periods.extremes("v(re)", first, last)
    we_low, _ = periods.extremes("v(we)", first, last)
    return {
        "vre_error_mv": loop.error_mv(periods, first, last),
        "vre_ripple_mv": 1e3 * (high - low),
        "power_nw": loopbench.power_nw(periods, first, last),
        "duty": loopbench.duty(periods, first, last),
        "up_codes": loopbench.up_codes(periods, first, last),
        "we_sag_mv": 1e3 * (periods.mean("v(we)", first, last) - we_low),
        "stream_errors": loop.stream_errors(periods, first, last),
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
