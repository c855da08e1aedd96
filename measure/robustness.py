"""Fragility of the closed loop: copies of the reg bench at every corner, each with its own small perturbation,
counted for simulator stops, rejected time points, transient iterations and CPU a period."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import convergence
from .waves import MeasureError

BUILD = convergence.BUILD.parent / "robustness"
CORNERS = ["tt", "slow_cold", "fast_hot"]
PERIOD = convergence.PERIOD

# VREF moved (uV), faradaic current moved (nA), clock shifted (ns); fixed, so that every sweep runs the same cases
CASES = [(3, 0, 0), (-3, 0, 0), (0, 0.2, 0), (0, -0.2, 0), (0, 0, 2), (0, 0, -3), (5, 0.3, 4), (-4, -0.4, -1)]

VREF = re.compile(r"^(\.param\s+vref_target\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
FARADAIC = re.compile(r"^(xcell\b.*\bifar1\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
CLOCK = re.compile(r"^(vclk\w*\s+\S+\s+\S+\s+pulse\s*\(\s*\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
COUNTS = {"iterations": "Transient iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}
STOP = re.compile(r"Timestep too small; time = (\S+?),")


# deck edits

def replace_one(pattern, deck, change, what):
    found = pattern.findall(deck)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} {what}, not one")
    return pattern.sub(change, deck)


def perturb(deck, vref_uv, faradaic_na, shift_ns):
    deck = replace_one(VREF, deck, lambda match: f"{match[1]}{convergence.spice_number(match[2]) + vref_uv * 1e-6:.12g}",
                       "vref_target parameters")
    deck = replace_one(FARADAIC, deck,
                       lambda match: f"{match[1]}{convergence.spice_number(match[2]) + faradaic_na * 1e-9:.12g}",
                       "faradaic currents of the cell")
    steps = CLOCK.findall(deck)
    if not steps:
        raise MeasureError("the deck has no clock pulse source, not one or more")
    return CLOCK.sub(lambda match: f"{match[1]}{convergence.spice_number(match[2]) + shift_ns * 1e-9:.12g}{match[3]}",
                     deck)


# log

def counts(text, stop, ended=False):
    """Transient iterations, accepted and rejected time points from `rusage all`, and where the run ended.

    stop is the transient's stop time, which a run that ran through reached. A run that stopped, or that ended
    with an error (ended), may print no counts and no time, and then they are unknown."""
    stops = STOP.findall(text)
    stopped = bool(stops) or ended
    try:
        found = {"stopped": bool(stops), "time": float(stops[0]) if stops else np.nan if ended else stop}
    except ValueError:
        raise MeasureError(f"the stop time reads {stops[0]}") from None
    if not 0 < found["time"] <= stop and not np.isnan(found["time"]):
        raise MeasureError(f"the run ends at {found['time']:.4g} s, outside 0 to {stop:.4g} s")
    for key, label in COUNTS.items():
        values = re.findall(rf"^\s*{label}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if not values and stopped:
            found[key] = np.nan
            continue
        if len(values) != 1:
            raise MeasureError(f"the log has {len(values)} lines of {label.lower()}, not one")
        try:
            found[key] = int(values[0])
        except ValueError:
            raise MeasureError(f"{label.lower()} reads {values[0]}") from None
    return found


def measure(folder, code, seconds, stop):
    """The figures of one run; a stop, a non-zero exit or a missing table is a result, not a failure."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no log in {folder}")
    table = (folder / "wave.txt").is_file()
    found = counts(log.read_text(errors="replace"), stop, ended=code != 0 or not table)
    periods = found["time"] / PERIOD
    reasons = [reason for reason, hit in (("Timestep too small", found["stopped"]), (f"exit code {code}", code != 0),
                                          ("no waveform table", not table)) if hit]
    return {"stopped": bool(reasons), "reasons": reasons, "time": found["time"], "periods": periods,
            "rejected": found["rejected"] / periods, "iterations": found["iterations"] / periods,
            "cpu": seconds / periods}


def summary(results):
    """Runs, stops, and the mean and the largest of each figure a period over the runs that counted it."""
    found = {"runs": len(results), "stopped": sum(result["stopped"] for result in results)}
    for key in ("rejected", "iterations", "cpu"):
        values = np.array([result[key] for result in results], dtype=float)
        values = values[np.isfinite(values)]
        found[key] = (float(np.mean(values)), float(np.max(values))) if len(values) else (np.nan, np.nan)
    return found


# runs

def run_all(folders, jobs):
    """Run the decks, at most jobs at once; the exit code and CPU seconds of each."""
    results, running, waiting = {}, {}, list(folders)
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            running[convergence.start(folder).pid] = folder
        pid, status, usage = os.wait4(-1, 0)
        if pid in running:
            results[running.pop(pid)] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
    return [results[folder] for folder in folders]


def describe(case):
    vref_uv, faradaic_na, shift_ns = case
    return f"vref {vref_uv:+g} uV, faradaic {faradaic_na:+g} nA, clock {shift_ns:+g} ns"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=len(CASES), help="runs a corner, the first cases of the table")
    parser.add_argument("--periods", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    if not 1 <= arguments.runs <= len(CASES) or arguments.periods < 1 or arguments.jobs < 1:
        parser.error(f"--runs takes 1 to {len(CASES)}, --periods and --jobs 1 or more")
    if set(corners) - set(CORNERS):
        parser.error(f"--corners takes {', '.join(CORNERS)}")

    folders, cases = [], []
    try:
        for corner in corners:
            source, spiceinit = convergence.deck("reg", corner, BUILD.relative_to(convergence.ROOT) / f"deck_{corner}")
            for number, case in enumerate(CASES[:arguments.runs], start=1):
                folder = BUILD / corner / f"case_{number}"
                convergence.prepare(source, spiceinit, folder, arguments.periods,
                                    edit=lambda deck, case=case: perturb(deck, *case))
                folders.append(folder)
                cases.append((corner, number, case))
    except MeasureError as error:
        print(f"robustness failed: {error}", file=sys.stderr)
        raise SystemExit(1) from None

    stop = convergence.spice_number(convergence.TRAN.findall((folders[0] / "run.sp").read_text())[0][1])
    unmeasured, figures = 0, {corner: [] for corner in corners}
    for (corner, number, case), folder, (code, seconds) in zip(cases, folders, run_all(folders, arguments.jobs)):
        try:
            result = measure(folder, code, seconds, stop)
        except MeasureError as error:
            print(f"{corner} case {number} ({describe(case)}): not measured: {error}")
            unmeasured += 1
            continue
        figures[corner].append(result)
        where = "at an unknown time" if np.isnan(result["time"]) else f"at {1e3 * result['time']:.4g} ms"
        outcome = (f"stopped {where} ({', '.join(result['reasons'])})" if result["stopped"]
                   else f"ran through {1e3 * result['time']:.4g} ms")
        print(f"{corner} case {number} ({describe(case)}): {outcome}, {result['rejected']:.1f} rejected time points, "
              f"{result['iterations']:.0f} iterations and {result['cpu']:.2f} s of CPU a period")

    print()
    for corner in corners:
        if not figures[corner]:
            print(f"{corner}: no run measured")
            continue
        found = summary(figures[corner])
        print(f"{corner}: {found['stopped']} of {found['runs']} stopped; a period {found['rejected'][0]:.1f} rejected "
              f"time points (at most {found['rejected'][1]:.1f}), {found['iterations'][0]:.0f} iterations (at most "
              f"{found['iterations'][1]:.0f}), {found['cpu'][0]:.2f} s of CPU (at most {found['cpu'][1]:.2f})")
    raise SystemExit(1 if unmeasured else 0)


if __name__ == "__main__":
    main()
