# ==============================================================================
# prbs.py   PRBS data patterns and pattern files
# ==============================================================================

import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

# second feedback tap of x^n + x^m + 1, by register length n
TAPS = {
    7:  6,
    9:  5,
    15: 14,
}


class PatternError(ValueError):
    pass


def prbs(bits, count):
    if bits not in TAPS:
        raise ValueError(f"no PRBS polynomial for a {bits}-bit register")
    if count < 0:
        raise ValueError(f"bit count {count} is negative")

    tap = TAPS[bits]
    stages = [1] * bits
    pattern = []
    for _ in range(count):
        pattern.append(stages[-1])
        feedback = stages[bits - 1] ^ stages[tap - 1]
        stages = [feedback] + stages[:-1]
    return pattern


# ------------------------------------------------------------------------------
# Pattern files
# ------------------------------------------------------------------------------

def read_pattern(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PatternError(f"{path}: no such pattern file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PatternError(f"{path}: cannot be read ({error})") from None

    pattern = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            continue
        if line not in ("0", "1"):
            raise PatternError(f"{path}:{number}: expected 0 or 1, found {line!r}")
        pattern.append(int(line))

    if not pattern:
        raise PatternError(f"{path}: pattern holds no bits")
    return pattern


def format_pattern(pattern, bits=7):
    header = (f"# PRBS-{bits}, x^{bits} + x^{TAPS[bits]} + 1, Fibonacci register seeded "
              f"with all ones, output from stage {bits} before each shift\n")
    return header + "".join(f"{bit}\n" for bit in pattern)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0].isdigit():
        print("usage: python3 -m tams.prbs COUNT", file=sys.stderr)
        return 2

    sys.stdout.write(format_pattern(prbs(7, int(argv[0]))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
