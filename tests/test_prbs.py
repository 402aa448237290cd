# ==============================================================================
# test_prbs.py   PRBS generator and pattern file reader
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from tams.prbs import PatternError, prbs, read_pattern

FIXTURES = Path(__file__).parent / "fixtures"


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_prbs7_matches_fixture():
    assert prbs(7, 64) == read_pattern(FIXTURES / "prbs64.txt")


def test_command_prints_fixture(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tams.prbs", "64"],
                            capture_output=True, text=True, check=True)
    printed = tmp_path / "prbs64.txt"
    printed.write_text(result.stdout)

    assert read_pattern(printed) == read_pattern(FIXTURES / "prbs64.txt")


@pytest.mark.parametrize("bits", [7, 9, 15])
def test_maximal_length(bits):
    period = 2 ** bits - 1
    pattern = prbs(bits, 2 * period)

    assert pattern[:period] == pattern[period:]
    assert sum(pattern[:period]) == 2 ** (bits - 1)


def test_unknown_register_length():
    with pytest.raises(ValueError, match="8-bit"):
        prbs(8, 10)


# bits counted from 1, both ends included
@pytest.mark.parametrize("name, first", [("start_space.txt", 8), ("start_mark3.txt", 48)])
def test_start_patterns_are_prbs64_slices(name, first):
    full = read_pattern(FIXTURES / "prbs64.txt")
    pattern = read_pattern(FIXTURES / name)

    assert len(pattern) == 16
    assert pattern == [full[(first - 1 + offset) % len(full)] for offset in range(16)]


# ------------------------------------------------------------------------------
# Reader failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, line", [
    ("# header\n1\n0\n2\n", 4),
    ("1\n0 1\n", 2),
    ("1\n\n0\n", 2),
    ("1\n 0\n", 2),
    ("0\nmark\n", 2),
])
def test_garbled_line(tmp_path, text, line):
    path = tmp_path / "bad.txt"
    path.write_text(text)

    with pytest.raises(PatternError, match=f"bad.txt:{line}:"):
        read_pattern(path)


@pytest.mark.parametrize("text", ["", "# comment only\n"])
def test_empty_pattern(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)

    with pytest.raises(PatternError, match="empty.txt: pattern holds no bits"):
        read_pattern(path)


def test_missing_pattern(tmp_path):
    with pytest.raises(PatternError, match="no such pattern file"):
        read_pattern(tmp_path / "absent.txt")
