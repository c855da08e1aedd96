"""Convergence of a bench: its deck run at the option set of the benches and at a tight reference must give the
same code in every period and each packet's charge within 0.5 %."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, report, waves
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/hydep.toml")
BUILD = ROOT / "build" / "convergence"
REFERENCE_OPTIONS = ".option reltol=1e-4 chgtol=1e-17 trtol=1"
TOLERANCE_PCT = 0.5
PERIOD, FIRST_EDGE = 20e-6, 20e-6

LOOP = {"start": "v(pd)", "rising": False, "clock": "v(clk)", "down": "v(dn_c)", "up": "v(up_c)", "current": "i(vce)"}
BENCHES = {
    "fullscale": {"start": "v(dn)", "rising": True, "clock": "v(start)", "down": "v(dn)", "up": "v(up)",
                  "current": "i(vammeter)"},
    "reg": LOOP,
    "startup": LOOP,
    "stability": LOOP,
}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
TRAN = re.compile(r"^(\s*\.?tran\s+\S+\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
OPTION = re.compile(r"^\.options?\b.*(?:\n\+.*)*", re.IGNORECASE | re.MULTILINE)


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


# runs

def simulate(bench, corner):
    """The folder of the deck that signoff writes for the bench, and its ngspice start file.

    A row that signoff finds unmet does not stop the comparison, since both decks are run again here and a
    run that fails is caught there."""
    done = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    base = ROOT / "build" / "signoff" / f"{CONFIG.stem}.sim.{bench}"
    deck, spiceinit = base / "spec" / bench / corner, base / "spice" / ".spiceinit"
    if not (deck / "run.sp").is_file() or not spiceinit.is_file():
        lines = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        raise SystemExit(f"signoff sim {bench} --corner {corner} failed: {lines[0]}")
    return deck, spiceinit


def prepare(deck, spiceinit, folder, periods, reference):
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(deck, folder, ignore=shutil.ignore_patterns("wave.txt", "run.log*"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    text = (folder / "run.sp").read_text()
    if periods:
        text = cut(text, periods)
    if reference:
        text = tighten(text)
    (folder / "run.sp").write_text(text)


def run(folders):
    """Run every deck at once; the exit code and CPU seconds (user and system) of each."""
    processes = []
    for folder in folders:
        with open(folder / "run.log", "w") as log:
            processes.append(subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT))
    results = []
    for process in processes:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        results.append((process.returncode, usage.ru_utime + usage.ru_stime))
    return results


# measurement

def check_log(path):
    text = waves.check_log(path)
    for line in text.splitlines():
        if "Timestep too small" in line:
            raise MeasureError(f"{path}: {line.strip()}")


def measure(folder, bench):
    """The code and the charge of every complete period of a run."""
    check_log(folder / "run.log")
    setup = BENCHES[bench]
    names = [setup[key] for key in ("start", "clock", "down", "up", "current")]
    periods = loop.Periods.from_edge(waves.load(folder / "wave.txt", names), setup["start"], setup["rising"],
                                     setup["clock"])
    count = len(periods)
    codes = loop.stream_codes(periods, 1, count, setup["down"], setup["up"])
    return codes, periods.charges(setup["current"], 1, count)


def compare(ci, reference):
    """Figures of two measured runs and whether they agree: the same codes, and every packet within tolerance."""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--periods", type=int, help="cut the run to this many periods")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if arguments.periods is not None and arguments.periods < 1:
        parser.error("--periods must be at least 1")

    deck, spiceinit = simulate(arguments.bench, arguments.corner)
    folders = [BUILD / arguments.bench / "ci", BUILD / arguments.bench / "reference"]
    for folder in folders:
        prepare(deck, spiceinit, folder, arguments.periods, reference=folder.name == "reference")
    (ci_code, ci_seconds), (reference_code, reference_seconds) = run(folders)

    try:
        results = [measure(folder, arguments.bench) for folder in folders]
        for folder, code in zip(folders, (ci_code, reference_code)):
            if code:
                raise MeasureError(f"ngspice exited with {code} in {folder}")
        figures, passed = compare(*results)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        figures, passed = {}, False

    for name, value in figures.items():
        report.emit(name, value)
    report.emit("cpu_ci_s", ci_seconds)
    report.emit("cpu_reference_s", reference_seconds)
    print(f"convergence {'PASS' if passed else 'FAIL'}")
    raise SystemExit(0 if passed else 1)


if __name__ == "__main__":
    main()
