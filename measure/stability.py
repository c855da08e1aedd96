"""Faradaic steps from 0 to 100 nA at period 50 and back at period 150, 250 periods."""

from . import loop, loopbench, report, waves

WINDOWS = {"settle_high_mv": (131, 150), "settle_low_mv": (231, 250)}
UP_WINDOW = (51, 250)


def measure(folder):
    log = waves.check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", loopbench.NAMES), "v(pd)", rising=False)
    figures = {name: loop.error_mv(periods, *window) for name, window in WINDOWS.items()}
    figures["settle_error_mv"] = max(figures.values())
    figures["up_codes"] = loopbench.up_codes(periods, *UP_WINDOW)
    figures.update(loopbench.simulator(log, periods))
    return figures


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
