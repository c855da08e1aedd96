"""Start-up from power-down release with the cell at rest, 300 periods."""

from . import loop, loopbench, report, signals, waves

LENGTH, WINDOW, FUNCTION_FROM, EARLY = 300, 20, 201, 100


def measure(folder):
    log = waves.check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", loopbench.NAMES), "v(pd)", rising=False)
    return {
        "settle_error_mv": loop.error_mv(periods, LENGTH - WINDOW + 1, LENGTH),
        "cm_cycles": loopbench.cm_cycles(periods, 1, LENGTH),
        "stream_errors": loop.stream_errors(periods, FUNCTION_FROM, LENGTH),
        "first_code_cycle": loop.first_code(periods, LENGTH),
        "vre_release_mv": 1e3 * signals.sample(periods.waves["time"], periods.waves["v(re)"], periods.release),
        "down_packets_100": loop.packets(periods, 1, EARLY).count(loop.DOWN),
        "up_codes": loopbench.up_codes(periods, FUNCTION_FROM, LENGTH),
        **loopbench.simulator(log, periods),
    }


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
