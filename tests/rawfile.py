# ==============================================================================
# rawfile.py   ngspice binary raw files for test cases
# ==============================================================================

from pathlib import Path

import numpy as np


def write_raw(path, time, columns):
    """An ngspice binary raw file holding time and the given node voltages."""
    vectors = {"time": time} | {f"v({node})": columns[node] for node in columns}
    write_vectors(path, vectors)


def write_vectors(path, vectors, plot="Transient Analysis"):
    """An ngspice binary raw file of one real plot; the first vector is the sweep."""
    names = list(vectors)
    lines = ["Title: test case", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name, index)}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def kind(name, index):
    if index == 0 and name == "time":
        return "time"
    return {"i": "current", "v": "voltage"}.get(name[0], "admittance")
