"""Running ngspice on a generated deck, one thread, in a folder of its own."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="run", timeout=900):
    """Write the deck, run ngspice in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log


def read_columns(path, names):
    """Read a wrdata file (pairs of x, y columns) into a dict of arrays."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
