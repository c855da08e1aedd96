"""Corner settings shared by the sizing sweeps, and a plain ngspice runner."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "vdd": 0.60, "temp": 27, "res": "typ", "cap": "typ"},
    "slow_cold": {"process": "ss", "vdd": 0.57, "temp": 0, "res": "wcs", "cap": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 0.66, "temp": 70, "res": "bcs", "cap": "bcs"},
}


def models(corner):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {folder}/cornerRES.lib res_{settings['res']}",
        f".lib {folder}/cornerCAP.lib cap_{settings['cap']}",
        f".temp {settings['temp']}",
    ])


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]) + "\n"


def run(deck, outputs):
    """Run a deck in a scratch folder; return {name: array} for each wrdata file named in outputs."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder, "PDK": "ihp-sg13g2"})
        if done.returncode != 0 or "Error" in done.stdout or "error" in done.stderr.lower():
            raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        result = {}
        for name in outputs:
            path = Path(folder, name)
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}:\n{done.stdout[-2000:]}")
            result[name] = np.loadtxt(path, ndmin=2)
        return result
