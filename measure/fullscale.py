"""Full scale of the output stage: the down code held for 60 periods, then the up code for 60, with CE held at
0.12, 0.20 and 0.40 V for 20 periods each. A period begins at the rising edge of the start pulse.

The ammeter's current is positive when sourced into CE. The figures are the least mean current over the three
potentials, sink and source, each counted positive.
"""

from . import loop, report, waves

POTENTIALS = ("012", "020", "040")
PERIODS = 20
FIRST = {"sink": 1, "source": 61}


def measure(folder):
    waves.check_log(folder / "run.log")
    data = waves.load(folder / "wave.txt", ["v(start)", "v(dn)", "i(vammeter)"])
    periods = loop.Periods.from_edge(data, "v(dn)", rising=True, clock="v(start)")
    figures = {}
    for side, sign in (("sink", -1), ("source", 1)):
        for index, level in enumerate(POTENTIALS):
            first = FIRST[side] + index * PERIODS
            figures[f"i{side}_{level}_na"] = 1e9 * sign * periods.mean("i(vammeter)", first, first + PERIODS - 1)
        figures[f"i{side}_na"] = min(figures[f"i{side}_{level}_na"] for level in POTENTIALS)
    return figures


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
