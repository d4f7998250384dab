"""Raw-file reader: files of known content, damaged files, and real
ngspice output."""

import shutil
import subprocess

import numpy as np
import pytest

from arbtx915.rawfile import RawFileError, read_raw, read_vectors
from rawwriter import raw_bytes, write_raw

T = np.linspace(0, 1e-6, 11)
V = 0.6 + 0.1 * np.sin(2e7 * T)
I = -1e-3 * T / 1e-6
F = np.array([1e6, 1e7, 1e8])
H = 1 / (1 + 1j * F / 1e7)
TRAN = ("Transient Analysis", [("time", "time", T), ("v(out)", "voltage", V),
                               ("i(vdd)", "current", I)])
AC = ("AC Analysis", [("frequency", "frequency", F.astype(complex)),
                      ("v(out)", "voltage", H)])


@pytest.mark.parametrize("binary", [True, False])
def test_real_and_complex_plots_read_back(tmp_path, binary):
    path = write_raw(tmp_path / "x.raw", [TRAN, AC], binary)
    plots = read_raw(path)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert not plots[0].is_complex and plots[1].is_complex
    tran = read_vectors(path, ["TIME", "V(Out)", "i(VDD)"], plot=0)
    assert np.array_equal(tran["TIME"], T)
    assert np.array_equal(tran["V(Out)"], V)
    assert np.array_equal(tran["i(VDD)"], I)
    ac = read_vectors(path, ["frequency", "v(out)"])       # last plot
    assert ac["frequency"].dtype == float
    assert np.array_equal(ac["frequency"], F)
    assert np.array_equal(ac["v(out)"], H)


def test_ngspice_names_are_found_by_node_and_branch(tmp_path):
    path = write_raw(tmp_path / "x.raw", [TRAN])
    got = read_vectors(path, ["out", "vdd#branch"])
    assert np.array_equal(got["out"], V) and np.array_equal(
        got["vdd#branch"], I)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_missing_vector_fails(tmp_path):
    path = write_raw(tmp_path / "x.raw", [TRAN])
    with pytest.raises(RawFileError, match="v\\(in\\)"):
        read_vectors(path, ["time", "v(in)"])


def test_missing_plot_fails(tmp_path):
    path = write_raw(tmp_path / "x.raw", [TRAN])
    with pytest.raises(RawFileError, match="no plot 1"):
        read_vectors(path, ["time"], plot=1)


@pytest.mark.parametrize("cut", [1, 5, 8, 24, 8 * 3 * 11])
def test_truncated_binary_fails(tmp_path, cut):
    data = raw_bytes([TRAN])
    path = tmp_path / "x.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_truncated_complex_binary_fails(tmp_path):
    data = raw_bytes([AC])
    path = tmp_path / "x.raw"
    path.write_bytes(data[:-8])            # half of the last complex value
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_second_plot_fails(tmp_path):
    data = raw_bytes([TRAN, AC])
    path = tmp_path / "x.raw"
    path.write_bytes(data[:-16])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 3])
def test_ascii_cut_inside_the_last_number_fails(tmp_path, cut):
    path = tmp_path / "x.raw"
    path.write_bytes(raw_bytes([TRAN], binary=False).rstrip()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    text = raw_bytes([TRAN], binary=False).decode()
    path = tmp_path / "x.raw"
    path.write_text(text[:text.rstrip().rfind("\n") + 1])  # last value gone
    with pytest.raises(RawFileError, match="truncated: 43 values"):
        read_raw(path)


def test_trailing_garbage_fails(tmp_path):
    path = tmp_path / "x.raw"
    path.write_bytes(raw_bytes([TRAN]) + b"\x00\x01garbage")
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


@pytest.mark.parametrize("old,new,msg", [
    ("No. Points: 11", "No. Pts: 11", "garbled header"),
    ("No. Points: 11", "No. Points: eleven", "garbled"),
    ("Flags: real", "Flags: real forward", "unknown flags"),
    ("Flags: real", "Flags: ", "unknown flags"),
    ("\t1\tv(out)\tvoltage", "\t1 v(out)", "garbled variable"),
    ("Plotname: Transient Analysis\n", "", "plotname"),
    ("No. Variables: 3", "No. Variables: 4", "garbled variable"),
])
def test_garbled_header_fails(tmp_path, old, new, msg):
    for binary in (True, False):
        text = raw_bytes([TRAN], binary)
        assert old.encode() in text
        path = tmp_path / "x.raw"
        path.write_bytes(text.replace(old.encode(), new.encode(), 1))
        with pytest.raises(RawFileError, match=msg):
            read_raw(path)


def test_header_without_data_fails(tmp_path):
    text = raw_bytes([TRAN])
    path = tmp_path / "x.raw"
    path.write_bytes(text[:text.find(b"Variables:")])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_value_fails(tmp_path):
    text = raw_bytes([TRAN], binary=False).decode()
    path = tmp_path / "x.raw"
    first = "%.17e" % V[3]
    assert first in text
    path.write_text(text.replace(first, "0.6x", 1))
    with pytest.raises(RawFileError, match="unparsed"):
        read_raw(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
@pytest.mark.parametrize("binary", [True, False])
def test_non_finite_value_fails(tmp_path, bad, binary):
    v = V.copy()
    v[4] = bad
    plot = ("Transient Analysis", [("time", "time", T),
                                   ("v(out)", "voltage", v)])
    path = write_raw(tmp_path / "x.raw", [plot], binary)
    with pytest.raises(RawFileError, match="non-finite"):
        read_vectors(path, ["time"])


@pytest.mark.parametrize("binary", [True, False])
def test_time_not_increasing_fails(tmp_path, binary):
    t = T.copy()
    t[5], t[6] = t[6], t[5]
    plot = ("Transient Analysis", [("time", "time", t),
                                   ("v(out)", "voltage", V)])
    path = write_raw(tmp_path / "x.raw", [plot], binary)
    with pytest.raises(RawFileError, match="not increasing"):
        read_raw(path)


RC_DECK = """* RC low-pass, R = 1 kohm, C = 1 nF, tau = 1 us
V1 in 0 DC 0 AC 1 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.control
tran 2n 5u 0 2n
set filetype=binary
write rc_bin.raw v(out) v1#branch
set filetype=ascii
write rc_asc.raw v(out) v1#branch
ac dec 4 1k 10meg
set appendwrite
set filetype=binary
write rc_bin.raw v(out)
set filetype=ascii
write rc_asc.raw v(out)
.endc
.end
"""


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_reads_ngspice_output(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    proc = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    plots = read_raw(tmp_path / name)
    assert [p.plotname for p in plots] == ["Transient Analysis",
                                           "AC Analysis"]
    tran = read_vectors(tmp_path / name, ["time", "v(out)", "i(v1)"], plot=0)
    t, v, i = tran["time"], tran["v(out)"], tran["i(v1)"]
    assert t[-1] == pytest.approx(5e-6, rel=1e-9)
    # step response 1 - exp(-t/tau) at t = tau and at the end
    assert np.interp(1e-6, t, v) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert v[-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
    # the source delivers (1 - v)/R; ngspice counts it into the + node
    assert i[-1] == pytest.approx(-(1 - v[-1]) / 1e3, rel=1e-6)
    ac = read_vectors(tmp_path / name, ["frequency", "v(out)"])
    f, h = ac["frequency"], ac["v(out)"]
    assert len(f) == 17 and f[0] == pytest.approx(1e3)
    want = 1 / (1 + 2j * np.pi * f * 1e-6)
    assert np.max(np.abs(h - want)) < 1e-9
    # the same file cut short by a few bytes no longer reads
    data = (tmp_path / name).read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-7])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "cut.raw")
