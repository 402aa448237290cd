# ==============================================================================
# ngspice.py   batch ngspice runs and binary raw files
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tams import kit

# A table process must stay below 4 GB; a larger one is stopped by the kernel.
MEMORY_LIMIT_KB = 4 * 1024**2

FAILURE = re.compile(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small"
                     r"|singular matrix|no such vector|could not find|cannot open")


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Usage:
    cpu_s:     float
    memory_kb: int


def run_deck(folder, name, text, error=NgspiceError):
    """Write a deck into its own run folder, clear the folder's raw files and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / name).write_text(text)
    return run(folder, name, error)


def run(folder, deck, error=NgspiceError):
    """Run deck (a file name in folder) in batch mode beside the kit's .spiceinit."""
    folder = Path(folder)
    try:
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    except OSError as reason:
        raise error(f"no ngspice set-up of the kit at {kit.spiceinit()} ({reason.strerror})") from None
    if shutil.which("ngspice") is None:
        raise error("ngspice is not installed")

    environment = os.environ | {"PDK": kit.NAME, "PDK_ROOT": str(kit.root().parent), "OMP_NUM_THREADS": "1"}
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        # The limit is set by the shell, because a preexec_fn is unsafe where
        # several threads start processes.
        command = ["sh", "-c", f'ulimit -v {MEMORY_LIMIT_KB} && exec ngspice -b "$0"', deck]
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if code or found:
        if found:
            begin = text.rfind("\n", 0, found.start()) + 1
            end = text.find("\n", found.end())
            reason = text[begin:end if end >= 0 else None].strip()[:160]
        else:
            reason = f"exit code {code}"
        raise error(f"ngspice failed on {folder / deck}: {reason}; see {log}")
    return Usage(usage.ru_utime + usage.ru_stime, usage.ru_maxrss)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path, error=NgspiceError, sweep="time"):
    """{vector name: values} of an ngspice binary raw file with one real plot.

    The first vector must be named sweep; a time axis must also increase.
    Device outputs keep their own names (@n.x1.nm1[gm]), without the i( ) or
    v( ) that ngspice puts round them by unit.
    """
    try:
        blob = Path(path).read_bytes()
    except FileNotFoundError:
        raise error(f"{path}: no such raw file") from None
    except OSError as reason:
        raise error(f"{path}: raw file cannot be read ({reason})") from None

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise error(f"{path}: no 'Binary:' line; the deck must write with filetype=binary")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    def field(label):
        found = [line.split(":", 1)[1].strip() for line in header if line.startswith(label + ":")]
        if len(found) != 1:
            raise error(f"{path}: header has {len(found)} '{label}:' lines")
        return found[0]

    if field("Flags") != "real":
        raise error(f"{path}: flags {field('Flags')!r}, expected real")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise error(f"{path}: variable or point count is not a number") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise error(f"{path}: fewer than {count} variable lines")
    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {line.strip()!r}")
        name = words[1].lower()
        names.append(name[2:-1] if name[:3] in ("i(@", "v(@") and name.endswith(")") else name)
    if names[0] != sweep:
        raise error(f"{path}: first variable is {names[0]}, not {sweep}")

    data = blob[marker + len("Binary:\n"):]
    if len(data) != 8 * count * points:
        raise error(f"{path}: {len(data)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.isfinite(table).all():
        raise error(f"{path}: data holds a value that is not finite")
    if sweep == "time" and np.any(np.diff(table[:, 0]) <= 0):
        raise error(f"{path}: time does not increase")
    return dict(zip(names, table.T))
