# ==============================================================================
# test_rawread.py   spicelib and the project's own raw reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import rawfile
from tams import ngspice, stress

ROOT    = Path(__file__).resolve().parents[1]
LISTING = ROOT / "tests" / "cases" / "stress" / "devices.txt"
READERS = {"own": ngspice.read_raw, "spicelib": ngspice.read_raw_spicelib}

TIME  = np.array([0.0, 1e-9, 2.5e-9, 4e-9])
NODES = {"a": [0.0, 1.2, 3.3, -0.3], "b": [3.3, 3.3, 0.0, 1e-15]}

# Raw files written by ngspice, one plot each
DECK = """* raw files of four analyses
V1 in 0 dc 1 pulse(0 3.3 1n 1n 1n 5n 12n)
R1 in out 1k
C1 out 0 1p
M1 drain out 0 0 nch w=1u l=1u
R2 in drain 10k
.model nch nmos level=1 vto=0.6 kp=100u
.control
save all @m1[gm] @m1[id]
set filetype = binary
tran 0.1n 30n
write tran.raw
dc v1 0 3.3 0.1
write dc.raw v(in) v(out) v(drain) @m1[gm] @m1[id]
op
write op.raw
ac dec 5 1k 1g
write ac.raw
set filetype = ascii
setplot tran1
write ascii.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def stress_file(path):
    rawfile.write_raw(path, TIME, NODES)
    return path


def assert_same(path, sweep="time"):
    """Both readers give the same names and the same values, bit for bit."""
    own = ngspice.read_raw(path, sweep=sweep)
    spice = ngspice.read_raw_spicelib(path, sweep=sweep)
    assert list(own) == list(spice)
    for key in own:
        assert own[key].dtype == spice[key].dtype == np.float64
        assert own[key].tobytes() == spice[key].tobytes(), key
    return own


def damaged(tmp_path, edit):
    path = stress_file(tmp_path / "stress.raw")
    path.write_bytes(edit(path.read_bytes()))
    return path


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("formats")
    (folder / "formats.sp").write_text(DECK)
    ngspice.run(folder, "formats.sp")
    return folder


# ------------------------------------------------------------------------------
# Same values
# ------------------------------------------------------------------------------

def test_stress_waveforms_read_the_same(tmp_path):
    vectors = assert_same(stress_file(tmp_path / "stress.raw"))
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(b)"].tolist() == NODES["b"]


def test_device_outputs_of_a_table_read_the_same(tmp_path):
    sweep = np.linspace(0.0, 3.3, 12)
    rawfile.write_vectors(tmp_path / "t0_b0_s0.raw", {
        "v(v-sweep)":                       sweep,
        "v(gn)":                            sweep,
        "@n.xn_0_0.nsg13_hv_nmos[gm]":      sweep * 1e-4,
        "i(@n.xn_0_0.nsg13_hv_nmos[ids])":  sweep ** 2 * 1e-5,
        "v(@n.xn_0_0.nsg13_hv_nmos[vth])":  np.full(12, 0.71),
    }, plot="DC transfer characteristic")
    vectors = assert_same(tmp_path / "t0_b0_s0.raw", sweep="v(v-sweep)")
    assert list(vectors) == ["v(v-sweep)", "v(gn)", "@n.xn_0_0.nsg13_hv_nmos[gm]",
                             "@n.xn_0_0.nsg13_hv_nmos[ids]", "@n.xn_0_0.nsg13_hv_nmos[vth]"]


def test_awkward_doubles_read_the_same(tmp_path):
    awkward = [-0.0, 5e-324, -2.2250738585072014e-308, 1.7976931348623157e308, -1.7976931348623157e308,
               1 / 3, np.nextafter(1.0, 2.0), -1e-300]
    time = np.arange(len(awkward)) * 1e-9
    rawfile.write_vectors(tmp_path / "stress.raw", {"time": time, "v(x)": awkward})
    vectors = assert_same(tmp_path / "stress.raw")
    assert vectors["v(x)"].tobytes() == np.array(awkward).tobytes()


def test_time_before_zero_reads_the_same(tmp_path):
    rawfile.write_raw(tmp_path / "stress.raw", TIME - 2e-9, NODES)
    assert assert_same(tmp_path / "stress.raw")["time"][0] == -2e-9


def test_operating_point_reads_the_same(tmp_path):
    rawfile.write_vectors(tmp_path / "op.raw", {"v(vdd)": [3.3], "v(out)": [1.65], "i(v1)": [-2e-6]},
                          plot="Operating Point")
    assert assert_same(tmp_path / "op.raw", sweep="v(vdd)")["i(v1)"].tolist() == [-2e-6]


@pytest.mark.parametrize("name, sweep", [("tran.raw", "time"), ("dc.raw", "v(v-sweep)"), ("op.raw", "v(in)")])
def test_files_written_by_ngspice_read_the_same(simulated, name, sweep):
    vectors = assert_same(simulated / name, sweep)
    assert {"v(out)", "@m1[gm]", "@m1[id]"} <= set(vectors)


# ------------------------------------------------------------------------------
# Formats refused by both
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("name, sweep, message", [
    ("ac.raw", "frequency", "flags 'complex', expected real"),
    ("ascii.raw", "time", "no 'Binary:' line"),
])
def test_other_formats_of_ngspice_fail(simulated, reader, name, sweep, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        READERS[reader](simulated / name, sweep=sweep)


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("edit, message", [
    (lambda blob: blob.replace(b"Flags: real", b"Flags: real unpadded"), "flags 'real unpadded'"),
    (lambda blob: blob.replace(b"No. Points: 4", b"No. Points: 0       "), "3 variables and 0 points"),
    (lambda blob: blob.replace(b"No. Variables: 3", b"No. Variables: 0"), "0 variables and 4 points"),
    (lambda blob: blob + blob, "bytes of data"),
    (lambda blob: blob.replace(b"\tv(b)\t", b"\tv(a)\t"), r"vector v\(a\) is listed twice"),
    (lambda blob: blob.replace(b"\tv(b)\t", b"\tV(A)\t"), r"vector v\(a\) is listed twice"),
])
def test_unusual_headers_fail(tmp_path, reader, edit, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        READERS[reader](damaged(tmp_path, edit))


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    for reader in READERS.values():
        with pytest.raises(ngspice.NgspiceError, match="none.raw: no such raw file"):
            reader(tmp_path / "none.raw")


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("edit, message", [
    (lambda blob: blob[:-1], "95 bytes of data, 96 expected"),
    (lambda blob: blob[:-24], "72 bytes of data, 96 expected"),
    (lambda blob: blob + b"\0", "97 bytes of data, 96 expected"),
    (lambda blob: blob + bytes(16), "112 bytes of data, 96 expected"),
    (lambda blob: blob + bytes(8 * 3), "120 bytes of data, 96 expected"),
    (lambda blob: blob[:40], "no 'Binary:' line"),
    (lambda blob: b"", "no 'Binary:' line"),
])
def test_truncated_or_padded_file_fails(tmp_path, reader, edit, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        READERS[reader](damaged(tmp_path, edit))


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("edit, message", [
    (lambda blob: blob.replace(b"No. Points: 4", b"No. Points: four"), "point count is not a number"),
    (lambda blob: blob.replace(b"No. Variables: 3", b"No. Variables: 3\nNo. Variables: 3"),
     "header has 2 'No. Variables:' lines"),
    (lambda blob: blob.replace(b"Flags: real\n", b""), "header has 0 'Flags:' lines"),
    (lambda blob: blob.replace(b"\t2\tv(b)", b"\t3\tv(b)"), r"garbled variable line '3\\tv\(b\)\\tvoltage'"),
    (lambda blob: blob.replace(b"Variables:\n", b"Vectors:\n"), "fewer than 3 variable lines"),
    (lambda blob: blob.replace(b"Binary:\n", b"Values:\n"), "no 'Binary:' line"),
    (lambda blob: blob.replace(b"\t0\ttime", b"\t0\tv(t)"), r"first variable is v\(t\), not time"),
])
def test_garbled_header_fails(tmp_path, reader, edit, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        READERS[reader](damaged(tmp_path, edit))


# The project's own reader splits a variable line at any white space and needs
# no title or plot name; spicelib needs tabs, a title and a plot name.
@pytest.mark.parametrize("edit, message", [
    (lambda blob: blob.replace(b"\t1\tv(a)\tvoltage", b"\t1 v(a) voltage"),
     r"cannot read the raw file \(SpiceReadException: Invalid RAW file. .*Invalid line in the Variables section"),
    (lambda blob: blob.replace(b"Plotname: Transient Analysis\n", b""),
     r"cannot read the raw file \(KeyError: 'Plotname'\)"),
    (lambda blob: blob.replace(b"Title: test case\n", b""),
     r"cannot read the raw file \(SpiceReadException: .*Unrecognized encoding"),
    (lambda blob: blob.replace(b"\t1\tv(a)\t", b"\t1\tv(a) \t"), r"reads vector 'v\(a\) ' where the header lists 'v\(a\)'"),
])
def test_header_that_only_spicelib_refuses_fails_with_its_reason(tmp_path, edit, message):
    path = damaged(tmp_path, edit)
    assert list(ngspice.read_raw(path)) == ["time", "v(a)", "v(b)"]
    with pytest.raises(ngspice.NgspiceError, match=r"stress.raw: spicelib " + message):
        ngspice.read_raw_spicelib(path)


@pytest.mark.parametrize("reader", READERS)
def test_value_that_is_not_finite_fails(tmp_path, reader):
    for value in (float("nan"), float("inf"), -float("inf")):
        rawfile.write_raw(tmp_path / "stress.raw", TIME, {"a": NODES["a"], "b": [0.0, 0.0, value, 0.0]})
        with pytest.raises(ngspice.NgspiceError, match=r"v\(b\) holds a value that is not finite"):
            READERS[reader](tmp_path / "stress.raw")


@pytest.mark.parametrize("reader", READERS)
def test_time_that_stalls_fails(tmp_path, reader):
    time = TIME.copy()
    time[2] = time[1]
    rawfile.write_raw(tmp_path / "stress.raw", time, NODES)
    with pytest.raises(ngspice.NgspiceError, match="time does not increase"):
        READERS[reader](tmp_path / "stress.raw")
    time[2] = np.nextafter(time[1], 1.0)
    rawfile.write_raw(tmp_path / "stress.raw", time, NODES)
    assert READERS[reader](tmp_path / "stress.raw")["time"][2] > time[1]


# ------------------------------------------------------------------------------
# Callers
# ------------------------------------------------------------------------------

class CallerError(Exception):
    pass


def test_failure_keeps_the_callers_error_class(tmp_path):
    path = damaged(tmp_path, lambda blob: blob.replace(b"Plotname: Transient Analysis\n", b""))
    with pytest.raises(CallerError, match="spicelib cannot read"):
        ngspice.read_raw_spicelib(path, CallerError)
    with pytest.raises(stress.StressError, match="spicelib cannot read"):
        stress.read_raw(path)


def test_stress_command_fails_with_one_message(tmp_path, capsys):
    path = damaged(tmp_path, lambda blob: blob.replace(b"\t1\tv(a)\tvoltage", b"\t1 v(a) voltage"))
    assert stress.main(["--listing", str(LISTING), "--data", str(path), "--after", "0"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"tams.stress: {path}: spicelib cannot read the raw file")
