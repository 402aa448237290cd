# ==============================================================================
# rawfile.py   ngspice binary raw files for test cases
# ==============================================================================

from pathlib import Path

import numpy as np


def write_raw(path, time, columns):
    """An ngspice binary raw file holding time and the given node voltages."""
    names = ["time"] + [f"v({node})" for node in columns]
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + [np.asarray(columns[node], dtype=float) for node in columns])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
