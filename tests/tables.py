"""Waveform tables in the form of ngspice's wrdata, with a log beside them, for the measurement tests."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"


def write_table(folder, columns, log="clean.log"):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    with open(folder / "wave.txt", "w") as table:
        table.write(" ".join(names) + "\n")
        np.savetxt(table, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    (folder / "run.log").write_text((CASES / log).read_text())
    return folder
