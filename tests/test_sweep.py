# ==============================================================================
# test_sweep.py   shaper sweep deck and its figures
# ==============================================================================

import pytest

from tams import sizes
from tams.size import sweep

FIGURES = "\n".join(f"figure {name} {index / 10:g}" for index, name in enumerate(sweep.FIGURES)) + "\n"


def test_committed_deck_matches_generator():
    assert sweep.main(["--check"]) == 0


def test_figures_are_read():
    found = sweep.read_figures_text(FIGURES)
    assert found == {name: index / 10 for index, name in enumerate(sweep.FIGURES)}


@pytest.mark.parametrize("text, shown", [
    (FIGURES.replace("figure dv 0.4\n", ""), "no dv"),
    (FIGURES + "figure dv 0.4\n", "garbled line 'figure dv 0.4'"),
    (FIGURES.replace("figure vl 0.3", "figure vl nan?"), "vl is not a number"),
    (FIGURES.replace("figure vl 0.3", "figure vl nan"), "vl is not a number"),
    (FIGURES.replace("figure vl 0.3", "vl = 0.3"), "garbled line 'vl = 0.3'"),
    (FIGURES.replace("figure vl 0.3", "figure vlow 0.3"), "garbled line"),
    ("", "no vh"),
])
def test_bad_figures_are_an_error(tmp_path, text, shown):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match=shown.replace("?", r"\?")):
        sweep.read_figures(path)


def test_missing_figures_are_an_error(tmp_path):
    with pytest.raises(sweep.SweepError, match="no figures; the sweep did not finish"):
        sweep.read_figures(tmp_path / "figures.txt")


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(sweep.SweepError, match="no shaper netlist; run make netlists"):
        sweep.run(tmp_path / "run", netlist=tmp_path / "none.spice")


def test_failed_run_is_an_error(tmp_path):
    netlist = tmp_path / "shaper.spice"
    netlist.write_text(".subckt askdemod_shaper env shaper vdd vss\n"
                       "XM3 shaper bias env env sg13_hv_pmos w=2u l=0.5u ng=1 m=1\nR1 env shaper\n.ends\n")
    with pytest.raises(sweep.SweepError, match="ngspice failed"):
        sweep.run(tmp_path / "run", netlist=netlist)


def test_netlist_without_m3_stops_before_ngspice(tmp_path):
    netlist = tmp_path / "shaper.spice"
    netlist.write_text(".subckt askdemod_shaper env shaper vdd vss\nR1 env shaper 1k\n.ends\n")
    with pytest.raises(sweep.SweepError, match="shaper.spice: no M3"):
        sweep.run(tmp_path / "run", netlist=netlist)
    assert not (tmp_path / "run" / "shaper_sweep.log").exists()


# ------------------------------------------------------------------------------
# Sizes into a netlist
# ------------------------------------------------------------------------------

NETLIST = """.subckt askdemod_shaper env shaper vdd vss
XM3 shaper bias env env sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM4 shaper bias vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1
.ends
"""


def test_sizes_go_into_the_named_instances():
    text = sizes.write_netlist(NETLIST, {"M4": {"w": 2.72, "l": 2.5, "ng": 2, "m": 1}})
    assert "XM4 shaper bias vss vss sg13_hv_nmos w=2.72u l=2.5u ng=2 m=1" in text
    assert "XM3 shaper bias env env sg13_hv_pmos w=2u l=0.5u ng=1 m=1" in text


def test_unknown_instance_is_an_error():
    with pytest.raises(sizes.SizeError, match="no instance XM7"):
        sizes.write_netlist(NETLIST, {"M7": {"w": 1, "l": 1, "ng": 1, "m": 1}})


def test_instance_without_a_size_is_an_error():
    with pytest.raises(sizes.SizeError, match="XM3 has no single ng= parameter"):
        sizes.write_netlist(NETLIST.replace(" ng=1 m=1\nXM4", " m=1\nXM4"), {"M3": {"w": 1, "l": 1, "ng": 1, "m": 1}})
