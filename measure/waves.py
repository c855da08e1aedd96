"""Reading a run folder: the waveform table that a deck wrote, and its log."""

import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The run can't be measured: a missing file, vector or period, a garbled line, or a bad operating point."""


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(name)


def check_log(path):
    """A run whose operating point fell back to a transient leaves latches and floating rails undefined."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    text = path.read_text(errors="replace")
    if "Transient op started" in text:
        raise MeasureError(f"{path}: the operating point fell back to a transient")
    for line in text.splitlines():
        if "Timestep too small" in line:
            raise MeasureError(f"{path}: the transient stopped: {line.strip()}")
    return text


RUSAGE = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def rusage(text):
    """Accepted and rejected time points and transient iterations, as ngspice's 'rusage all' prints them."""
    counts = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        for key, label in RUSAGE.items():
            if name.strip() == label:
                try:
                    counts[key] = int(value.strip())
                except ValueError:
                    raise MeasureError(f"unreadable count in '{line.strip()}'") from None
    missing = [label for key, label in RUSAGE.items() if key not in counts]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)} (rusage all after tran)")
    return counts


def load(path, names):
    """The columns of a wrdata table (wr_vecnames and wr_singlescale set) as {name: array}, with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform table {path}")
    with open(path) as table:
        header = table.readline().split()
        try:
            data = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line: {error}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line names no vectors (set wr_vecnames and wr_singlescale)")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns of data under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    columns["time"] = columns.pop(header[0].lower())
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return columns
