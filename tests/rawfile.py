# ------------------------------------------------------------------------------
# rawfile.py    ngspice binary raw files for the tests
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def write_raw(path, vectors, points=None, flags="real"):
    """An ngspice binary raw file holding the given vectors, time first."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
