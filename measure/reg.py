"""Regulation at 50 nA from a cell precharged near target: 50 periods of settling, 200 measured."""

from . import loop, loopbench, report, waves

SETTLING, MEASURED, WINDOW, LENGTH = 50, 200, 20, 250


def measure(folder):
    log = waves.check_log(folder / "run.log")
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
        "code_glitches": loop.glitches(periods, "v(dn_c)") + loop.glitches(periods, "v(up_c)"),
        "worst_window_mv": 1e3 * max(abs(periods.window_means("v(re)", first, last - WINDOW + 1, WINDOW) - loop.TARGET_V)),
        "ce_reverse_na": 1e9 * loop.reverse_current(periods, 1, LENGTH),
        **loopbench.simulator(log, periods),
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
