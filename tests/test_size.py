# ==============================================================================
# test_size.py   the tams size command
# ==============================================================================

import re

import pytest

from tams import cli, sizes
from tams.size import askdemod


def test_table_at_every_locked_corner(capsys):
    assert cli.main(["size", "askdemod", "--target", "0.1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[2:]] == [corner.name for corner in askdemod.locked_corners()]
    assert all(len(line.split()) == 9 for line in lines[2:])


@pytest.mark.parametrize("argv, shown", [
    (["size"], "design none is not one of askdemod"),
    (["size", "nokit"], "design 'nokit' is not one of askdemod"),
    (["size", "askdemod", "--target", "0"], "--target must be a positive hysteresis"),
    (["size", "askdemod", "--sizes", "none.toml"], "none.toml: no such file"),
    (["size", "askdemod", "--limits", "none.toml"], "none.toml: no such limits file"),
    (["size", "askdemod", "--mark", "3.5"], "is outside the grid"),
])
def test_bad_input_is_one_error(capsys, argv, shown):
    assert cli.main(argv) == 1
    error = capsys.readouterr().err
    assert shown in error and len(error.strip().splitlines()) == 1


def test_multiplier_keeps_the_finger_width(tmp_path):
    text, count = re.subn(r"(\[askdemod_shaper\.M3\][^\[]*?\nm\s*=\s*)\d+", r"\g<1>3", askdemod.SIZES.read_text())
    assert count == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    size = sizes.read(askdemod.SIZES)["askdemod_shaper"]["M3"]
    tripled = askdemod.shaper_devices(path)["M3"]
    assert (tripled.w, tripled.ng) == (pytest.approx(3 * size["w"]), 3 * size["ng"])
