#!/usr/bin/env python3
"""Run one plain deck at one corner outside signoff, while a block is being sized.

The deck has no models of its own; they are prepended here, with the corner's vdd, vcore and
temperature, as the sign-off does. Results land in the given folder.
"""

import argparse
import os
import subprocess
from pathlib import Path

from corners import CORNERS, spiceinit

CORE = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}


def header(corner, seed=None, vdd=None, vcore=None):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    settings, end = CORNERS[corner], "_mismatch" if seed else ""
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{settings['process']}{end}",
        f".lib {folder}/cornerRES.lib res_{settings['res']}{end}",
        f".lib {folder}/cornerCAP.lib cap_{settings['cap']}{end}",
        f".option seed={seed or 1}",
        f".temp {settings['temp']}",
        f".param vdd={vdd or settings['vdd']}",
        f".param vcore={vcore or CORE[corner]}",
    ]) + "\n"


def absolute(line, folder):
    """Point a relative .include at the deck's own folder, as the sign-off resolves it."""
    words = line.split()
    if len(words) == 2 and words[0].lower() in (".include", ".inc") and not words[1].startswith("/"):
        return f"{words[0]} {(folder / words[1].strip(chr(34))).resolve()}"
    return line


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--vdd", type=float, help="a crossing: the retention rail away from the corner's own")
    parser.add_argument("--vcore", type=float, help="a crossing: the core rail away from the corner's own")
    parser.add_argument("--folder", type=Path, default=Path("build/deck"))
    arguments = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = [absolute(line, arguments.deck.resolve().parent)
             for line in arguments.deck.read_text().replace("$ROOT", str(root)).split("\n")]
    body = "\n".join(lines[1:])
    (folder / "deck.sp").write_text(f"{lines[0]}\n{header(arguments.corner, arguments.seed, arguments.vdd, arguments.vcore)}{body}\n")
    (folder / ".spiceinit").write_text(spiceinit() + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    raise SystemExit(done.returncode)


if __name__ == "__main__":
    main()
