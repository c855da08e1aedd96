"""Convergence of a bench: its deck run at the benches' option set and at a tight reference must agree.

The open-loop full-scale bench must give the same code in every period and each packet within 0.5 %. A closed
loop cannot agree code by code, since a decision that lands within the runs' drift of the trip can go either
way, so the whole reg bench is judged by the loop's own figures over its measured window and by the codes of
its first periods.
"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import loop, loopbench, reg, waves
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/hydep.toml")
BUILD = ROOT / "build" / "convergence"
REFERENCE_OPTIONS = ".option reltol=1e-4 chgtol=1e-17 trtol=1"
TOLERANCE_PCT = 0.5
PERIOD, FIRST_EDGE = 20e-6, 20e-6
POLL_S = 0.5

FULLSCALE = {"start": "v(dn)", "rising": True, "clock": "v(start)", "down": "v(dn)", "up": "v(up)",
             "current": "i(vammeter)"}

# figure, largest difference, and whether the difference is taken in percent of the reference
LOOP_LIMITS = {"vre_error_mv": (0.2, False), "vre_ripple_mv": (0.5, False), "duty": (0.01, False),
               "down_packet_pc": (0.5, True)}
FIRST_CODES = 10
LOOP_NAMES = ["v(clk)", "v(pd)", "v(re)", "v(dn_c)", "v(up_c)", "i(vce)"]

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
TRAN = re.compile(r"^(\s*\.?tran\s+\S+\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
OPTION = re.compile(r"^\.options?\b.*(?:\n\+.*)*", re.IGNORECASE | re.MULTILINE)
RUSAGE = re.compile(r"^\s*rusage\b", re.IGNORECASE | re.MULTILINE)


# deck edits

def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"{text} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def cut(deck, periods):
    """Stop the transient one period after period N ends, never later than the deck's own stop."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} tran lines, not one")
    stop = min(spice_number(found[0][1]), FIRST_EDGE + (periods + 1) * PERIOD)
    return TRAN.sub(lambda match: f"{match[1]}{stop:.6g}", deck)


def tighten(deck):
    """Put the reference options after the last .option line, so that they override it."""
    options = list(OPTION.finditer(deck))
    if not options:
        raise MeasureError("the deck has no .option line")
    end = options[-1].end()
    return f"{deck[:end]}\n{REFERENCE_OPTIONS}{deck[end:]}"


def count_steps(deck):
    """Print ngspice's counts of time points and iterations after the transient, once."""
    if RUSAGE.search(deck):
        return deck
    found = list(TRAN.finditer(deck))
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} tran lines, not one")
    end = deck.find("\n", found[0].end())
    if end < 0:
        return f"{deck}\nrusage all"
    return f"{deck[:end]}\nrusage all{deck[end:]}"


# runs

def deck(bench, corner, out):
    """The folder of the deck that signoff sim writes for a bench at a corner, and its ngspice start file.

    signoff is stopped as soon as its own run of the deck has started, since both decks are run again here."""
    base = ROOT / out
    folder, spiceinit = base / "spec" / bench / corner, base / "spice" / ".spiceinit"
    process = subprocess.Popen(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(out)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    while process.poll() is None and not ((folder / "run.log").is_file() and spiceinit.is_file()):
        time.sleep(POLL_S)
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
    output = process.communicate()[0]
    if not (folder / "run.sp").is_file() or not spiceinit.is_file():
        lines = output.strip().splitlines() or ["no output"]
        raise MeasureError(f"signoff sim {bench} --corner {corner} wrote no deck: {lines[-1]}")
    return folder, spiceinit


def prepare(source, spiceinit, folder, periods=None, reference=False, edit=None):
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("wave.txt", "run.log*", "post.log*"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    text = count_steps((folder / "run.sp").read_text())
    if periods:
        text = cut(text, periods)
    if reference:
        text = tighten(text)
    if edit:
        text = edit(text)
    (folder / "run.sp").write_text(text)


def start(folder):
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process):
    """The exit code and CPU seconds (user and system) of a run."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(folders):
    """Run every deck at once."""
    processes = [start(folder) for folder in folders]
    return [finish(process) for process in processes]


# measurement

def check_log(path):
    text = waves.check_log(path)
    for line in text.splitlines():
        if "Timestep too small" in line:
            raise MeasureError(f"{path}: {line.strip()}")
    return text


def measure(folder):
    """The code and the charge of every complete period of a full-scale run."""
    check_log(folder / "run.log")
    names = [FULLSCALE[key] for key in ("start", "clock", "down", "up", "current")]
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", names), FULLSCALE["start"],
                                     FULLSCALE["rising"], FULLSCALE["clock"])
    count = len(periods)
    codes = loop.stream_codes(periods, 1, count, FULLSCALE["down"], FULLSCALE["up"])
    return codes, periods.charges(FULLSCALE["current"], 1, count)


def compare(ci, reference):
    """Figures of two full-scale runs and whether they agree: the same codes, and every packet within tolerance."""
    (ci_codes, ci_charges), (reference_codes, reference_charges) = ci, reference
    if len(ci_codes) != len(reference_codes):
        raise MeasureError(f"the runs have {len(ci_codes)} and {len(reference_codes)} periods")
    differing = [number for number, (first, second) in enumerate(zip(ci_codes, reference_codes), start=1)
                 if first != second]
    packets = np.nonzero(np.abs(reference_charges) > loop.PACKET_C)[0]
    if not len(packets):
        raise MeasureError("the reference run has no packet")
    errors = 100 * np.abs(ci_charges[packets] - reference_charges[packets]) / np.abs(reference_charges[packets])
    worst = int(np.argmax(errors))

    figures = {"periods": len(ci_codes), "code_differences": len(differing)}
    if differing:
        figures["first_code_difference"] = differing[0]
    figures.update(packets=len(packets), worst_packet_pct=errors[worst], worst_packet_period=packets[worst] + 1)
    return figures, bool(not differing and errors[worst] <= TOLERANCE_PCT)


def loop_figures(folder):
    """The reg bench's figures over its measured window, the mean down packet, and the codes of the first periods.

    The error is signed here, so that two runs on either side of VREF cannot agree by their magnitudes."""
    check_log(folder / "run.log")
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", LOOP_NAMES), "v(pd)", rising=False)
    first, last = reg.SETTLING + 1, reg.SETTLING + reg.MEASURED
    low, high = periods.extremes("v(re)", first, last)
    charges = periods.charges("i(vce)", first, last)
    downs = charges[np.array(loop.packets(periods, first, last)) == loop.DOWN]
    if not len(downs):
        raise MeasureError(f"{folder}: no down packet in periods {first} to {last}")
    return {
        "vre_error_mv": 1e3 * (periods.mean("v(re)", first, last) - loop.TARGET_V),
        "vre_ripple_mv": 1e3 * (high - low),
        "duty": loopbench.duty(periods, first, last),
        "down_packet_pc": -1e12 * float(np.mean(downs)),
        "first_codes": loop.stream_codes(periods, 1, FIRST_CODES),
    }


def compare_loop(ci, reference):
    """One row a figure (name, benches, reference, difference, limit, agrees), and whether all agree."""
    rows = []
    for name, (limit, relative) in LOOP_LIMITS.items():
        difference = ci[name] - reference[name]
        if relative:
            if reference[name] == 0:
                raise MeasureError(f"the reference's {name} is zero")
            difference *= 100 / reference[name]
        rows.append((name, ci[name], reference[name], difference, limit, abs(difference) <= limit))
    differing = [number for number, (first, second) in enumerate(zip(ci["first_codes"], reference["first_codes"]),
                                                                  start=1) if first != second]
    rows.append((f"codes_1_to_{FIRST_CODES}", "", "", f"{len(differing)} differ", "0", not differing))
    return rows, all(row[-1] for row in rows)


def print_rows(rows):
    print(f"{'figure':<18}{'benches':>12}{'reference':>12}{'difference':>12}{'limit':>8}")
    for name, ci, reference, difference, limit, agrees in rows:
        values = [f"{value:.4g}" if isinstance(value, float) else str(value) for value in (ci, reference, difference, limit)]
        print(f"{name:<18}{values[0]:>12}{values[1]:>12}{values[2]:>12}{values[3]:>8}  {'ok' if agrees else 'DIFFERS'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["fullscale", "reg"])
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    folders = [BUILD / arguments.bench / "ci", BUILD / arguments.bench / "reference"]
    results, passed = [(None, 0.0)] * 2, False
    try:
        source, spiceinit = deck(arguments.bench, arguments.corner, BUILD.relative_to(ROOT) / arguments.bench / "deck")
        for folder in folders:
            prepare(source, spiceinit, folder, reference=folder.name == "reference")
        results = run(folders)
        for folder, (code, _) in zip(folders, results):
            if code:
                raise MeasureError(f"ngspice exited with {code} in {folder}")
        if arguments.bench == "fullscale":
            figures, passed = compare(*(measure(folder) for folder in folders))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        else:
            rows, passed = compare_loop(*(loop_figures(folder) for folder in folders))
            print_rows(rows)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        passed = False

    print(f"cpu_ci_s = {results[0][1]:.6g}")
    print(f"cpu_reference_s = {results[1][1]:.6g}")
    print(f"convergence {arguments.bench} {'PASS' if passed else 'FAIL'}")
    raise SystemExit(0 if passed else 1)


if __name__ == "__main__":
    main()
