# ==============================================================================
# ngspice.py   batch ngspice runs and binary raw files
# ==============================================================================

import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from itertools import zip_longest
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

@dataclass(frozen=True)
class RawHeader:
    names:  tuple    # as written in the file, i(@n.x1.nm1[ids])
    keys:   tuple    # as the callers use them, @n.x1.nm1[ids]
    points: int
    start:  int      # byte offset of the first value


def read_raw(path, error=NgspiceError, sweep="time"):
    """{vector name: values} of an ngspice binary raw file with one real plot.

    The first vector must be named sweep; a time axis must also increase.
    Device outputs keep their own names (@n.x1.nm1[gm]), without the i( ) or
    v( ) that ngspice puts round them by unit.
    """
    header = read_header(path, error, sweep)
    try:
        with open(path, "rb") as file:
            file.seek(header.start)
            data = file.read()
    except OSError as reason:
        raise error(f"{path}: raw file cannot be read ({reason})") from None
    if len(data) != 8 * len(header.names) * header.points:
        raise error(f"{path}: the raw file changed while it was read")
    table = np.frombuffer(data, dtype="<f8").reshape(header.points, len(header.names))
    return checked(path, error, sweep, header, list(table.T))


# The table builds keep read_raw, because spicelib reads a header character by
# character and takes about 35 ms for a file of 1100 vectors against 4 ms.
def read_raw_spicelib(path, error=NgspiceError, sweep="time"):
    """The same as read_raw, read by spicelib and checked against the header."""
    header = read_header(path, error, sweep)

    # spicelib is imported here, because its editors and simulators add about
    # 0.1 s to every tams command that reads no raw file (tams.stress --saves).
    from spicelib.raw.raw_classes import SpiceReadException
    from spicelib.raw.raw_read import RawRead

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = tuple(raw.get_trace_names())
        # Values are taken from .data, because get_wave() returns abs(time), a
        # workaround for LTspice that would hide a negative time.
        columns = [raw.get_trace(name).data for name in names]
    except (SpiceReadException, OSError, ValueError, KeyError, IndexError) as reason:
        raise error(f"{path}: spicelib cannot read the raw file ({type(reason).__name__}: {reason})") from None
    for found, listed in zip_longest(names, header.names):
        if found != listed:
            raise error(f"{path}: spicelib reads vector {found!r} where the header lists {listed!r}")
    return checked(path, error, sweep, header, columns)


def read_header(path, error, sweep):
    """The header of an ngspice binary raw file, checked against the size of the file."""
    # Lines up to the values
    lines = []
    try:
        with open(path, "rb") as file:
            while (line := file.readline()) and line.rstrip(b"\r\n").lower() not in (b"binary:", b"values:"):
                lines.append(line)
            start, size = file.tell(), os.fstat(file.fileno()).st_size
    except FileNotFoundError:
        raise error(f"{path}: no such raw file") from None
    except OSError as reason:
        raise error(f"{path}: raw file cannot be read ({reason})") from None

    if line != b"Binary:\n":
        raise error(f"{path}: no 'Binary:' line; the deck must write with filetype=binary")
    header = b"".join(lines).decode("ascii", errors="replace").splitlines()

    def field(label):
        found = [line.split(":", 1)[1].strip() for line in header if line.startswith(label + ":")]
        if len(found) != 1:
            raise error(f"{path}: header has {len(found)} '{label}:' lines")
        return found[0]

    # Plot shape
    if field("Flags") != "real":
        raise error(f"{path}: flags {field('Flags')!r}, expected real")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise error(f"{path}: variable or point count is not a number") from None
    if count < 1 or points < 1:
        raise error(f"{path}: header gives {count} variables and {points} points")
    first = header.index("Variables:") + 1 if "Variables:" in header else None
    if first is None or len(header) < first + count:
        raise error(f"{path}: fewer than {count} variable lines")

    # Vector names
    names = []
    for line in header[first:first + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {line.strip()!r}")
        names.append(words[1])
    keys = [name.lower() for name in names]
    keys = [key[2:-1] if key[:3] in ("i(@", "v(@") and key.endswith(")") else key for key in keys]
    twice = [key for key, number in Counter(keys).items() if number > 1]
    if twice:
        raise error(f"{path}: vector {twice[0]} is listed twice")
    if keys[0] != sweep:
        raise error(f"{path}: first variable is {keys[0]}, not {sweep}")

    # Size of the values
    if size - start != 8 * count * points:
        raise error(f"{path}: {size - start} bytes of data, {8 * count * points} expected")
    return RawHeader(tuple(names), tuple(keys), points, start)


def checked(path, error, sweep, header, columns):
    """{key: column} once every column holds finite doubles and a time axis rises."""
    for key, column in zip(header.keys, columns):
        if column.dtype != np.float64 or column.shape != (header.points,):
            raise error(f"{path}: {key} is read as {column.dtype} of shape {column.shape}")
    if not all_finite(columns):
        key = next(key for key, column in zip(header.keys, columns) if not np.isfinite(column).all())
        raise error(f"{path}: {key} holds a value that is not finite")
    if sweep == "time" and np.any(np.diff(columns[0]) <= 0):
        raise error(f"{path}: time does not increase")
    return dict(zip(header.keys, columns))


def all_finite(columns):
    # Columns that fill one table are checked in one pass over it, because
    # checking strided columns one by one takes ten times as long.
    table = columns[0].base
    if (isinstance(table, np.ndarray) and table.flags.c_contiguous
            and table.nbytes == sum(column.nbytes for column in columns)
            and all(column.base is table for column in columns)):
        return bool(np.isfinite(table.view(np.float64)).all())
    return all(np.isfinite(column).all() for column in columns)
