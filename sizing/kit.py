"""Small ngspice runs on the kit's models for the sizing scripts."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run(body, vectors, corner="tt", temp=27):
    """Run a deck body at a corner and return the wrdata columns of vectors (one sweep)."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"kit library {LIBRARY} is missing")
    with tempfile.TemporaryDirectory() as folder:
        data = Path(folder) / "out.dat"
        deck = Path(folder) / "run.sp"
        deck.write_text(
            f"sizing run\n.lib {LIBRARY} {corner}\n.temp {temp}\n{body}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nrun\n"
            f"wrdata {data} {' '.join(vectors)}\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or not data.is_file():
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        table = np.atleast_2d(np.loadtxt(data))
    return table[:, 0], [table[:, index + 1] for index in range(len(vectors))]
