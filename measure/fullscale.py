"""Full scale of the output stage: the code held for 20 periods with CE held at 0.12, 0.20 and 0.40 V.

Each CE potential has its own sink and source copy of the stage and its own ammeter, whose current is
positive when sourced into CE. The figure is the least mean current over the three potentials.
"""

from . import loop, report, waves

POTENTIALS = ("012", "020", "040")
PERIODS = 20


def measure(folder):
    waves.check_log(folder / "run.log")
    names = ["v(clk)", "v(dn)"] + [f"i(v{side}{level})" for side in ("sink", "source") for level in POTENTIALS]
    data = waves.load(folder / "wave.txt", names)
    periods = loop.Periods.from_edge(data, "v(dn)", rising=True)
    figures = {}
    for side, sign in (("sink", -1), ("source", 1)):
        for level in POTENTIALS:
            figures[f"i{side}_{level}_na"] = 1e9 * sign * periods.mean(f"i(v{side}{level})", 1, PERIODS)
        figures[f"i{side}_na"] = min(figures[f"i{side}_{level}_na"] for level in POTENTIALS)
    return figures


if __name__ == "__main__":
    report.main(lambda: [report.emit(name, value) for name, value in measure(waves.folder()).items()])
