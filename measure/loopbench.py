"""Figures shared by the closed-loop benches (reg, startup and stability)."""

from . import loop, signals, waves

NAMES = ["v(clk)", "v(pd)", "v(re)", "v(we)", "v(dn_c)", "v(up_c)", "i(vce)", "v(vdd)", "v(vcore)",
         "i(vsupply)", "i(vcoresupply)", "v(xdut.hold_hi)", "v(xdut.hold_lo)"]


def power_nw(periods, first, last):
    """Power from both rails over the window, less what was sourced from vdd into the cell."""
    waves = periods.waves
    time, start, stop = waves["time"], *periods.span(first, last)
    drawn = -(waves["v(vdd)"] * waves["i(vsupply)"] + waves["v(vcore)"] * waves["i(vcoresupply)"])
    sourced = waves["v(vdd)"] * waves["i(vce)"].clip(min=0)
    return 1e9 * (signals.integral(time, drawn, start, stop) - signals.integral(time, sourced, start, stop)) / (stop - start)


def up_codes(periods, first, last):
    return sum(code == loop.UP for code in loop.stream_codes(periods, first, last))


def duty(periods, first, last):
    codes = loop.stream_codes(periods, first, last)
    return (codes.count(loop.DOWN) - codes.count(loop.UP)) / len(codes)


def cm_cycles(periods, first, last):
    return loop.compensation_cycles(periods, first, last, "v(xdut.hold_hi)", "v(xdut.hold_lo)")


def simulator(text, periods):
    """ngspice's own counts a clock period, over the whole run from time zero."""
    counts = waves.rusage(text)
    simulated = periods.waves["time"][-1] / periods.period
    return {
        "rejected_per_period": counts["rejected"] / simulated,
        "rejected_pct": 100 * counts["rejected"] / (counts["accepted"] + counts["rejected"]),
        "iterations_per_period": counts["iterations"] / simulated,
    }
