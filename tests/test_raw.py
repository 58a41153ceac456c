"""ridgeband.raw: ngspice raw files, binary and ASCII, real and complex, one or several plots."""

import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest
from conftest import CASES

from ridgeband.raw import RawError, read_raw

TAU = 1e-9  # R1 C1 of tests/cases/rc_raw.cir


def _make_raws():
    """Run tests/cases/rc_raw.cir once in a scratch folder: the raw files are made here, never committed."""
    folder = Path(tempfile.mkdtemp(prefix="rc_raw_"))
    shutil.copy(CASES / "rc_raw.cir", folder)
    done = subprocess.run(["ngspice", "-b", "rc_raw.cir"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "rc_ac_tran_ascii.raw").exists():
        raise RuntimeError(f"ngspice did not write the raw files of rc_raw.cir: {done.stdout[-500:]}{done.stderr[-500:]}")
    return folder


RAWS = _make_raws()


def _rc_ac(f):
    return 1.0 / (1.0 + 2j * np.pi * f * TAU)


@pytest.mark.parametrize("kind", ["bin", "ascii"])
def test_single_plot(kind):
    plots = read_raw(RAWS / f"rc_tran_{kind}.raw")
    assert len(plots) == 1
    p = plots[0]
    assert p.plotname == "Transient Analysis" and p.flags == ("real",)
    assert p.names == ["time", "v(in)", "v(out)"]
    t, vout = p["time"], p["v(out)"]
    assert len(t) == 70 and np.all(np.diff(t) > 0) and t[-1] == pytest.approx(6e-9)
    # RC charging after the 1 ns edge (10 ps rise): v = 1 - exp(-(t - t_edge)/tau)
    i = np.searchsorted(t, 4e-9)
    assert vout[i] == pytest.approx(1 - np.exp(-(t[i] - 1.005e-9) / TAU), abs=0.01)
    assert p["V(OUT)"] is vout  # case-insensitive look-up


@pytest.mark.parametrize("kind", ["bin", "ascii"])
def test_two_plots_complex_and_real(kind):
    ac, tran = read_raw(RAWS / f"rc_ac_tran_{kind}.raw")
    assert ac.plotname == "AC Analysis" and ac.is_complex
    assert tran.plotname == "Transient Analysis" and not tran.is_complex
    f = ac["frequency"].real
    assert len(f) == 9 and f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(1e10)
    np.testing.assert_allclose(ac["v(out)"], _rc_ac(f), rtol=1e-9)
    assert len(tran["time"]) == 70


def test_binary_equals_ascii():
    for b, a in zip(read_raw(RAWS / "rc_ac_tran_bin.raw"), read_raw(RAWS / "rc_ac_tran_ascii.raw")):
        assert b.names == a.names
        for name in b.names:
            np.testing.assert_allclose(b[name], a[name], rtol=1e-14)


def _copy(tmp_path, name):
    dst = tmp_path / name
    shutil.copy(RAWS / name, dst)
    return dst


def _cut(path, nbytes):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - nbytes])


@pytest.mark.parametrize("cut,what", [(24, "one whole record"), (5, "a partial record")])
def test_truncated_binary(tmp_path, cut, what):
    # rc_tran_bin.raw: 3 real variables a record = 24 bytes
    path = _copy(tmp_path, "rc_tran_bin.raw")
    _cut(path, cut)
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_binary_second_plot(tmp_path):
    path = _copy(tmp_path, "rc_ac_tran_bin.raw")
    _cut(path, 100)
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_ac_tran_ascii.raw"])
@pytest.mark.parametrize("lines", [2, 5])  # part of the last record; the whole last record
def test_truncated_ascii(tmp_path, name, lines):
    path = _copy(tmp_path, name)
    text = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join(text[:-lines]) + "\n")
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_mid_number(tmp_path):
    path = _copy(tmp_path, "rc_tran_ascii.raw")
    data = path.read_bytes().rstrip(b"\n")
    path.write_bytes(data[:-7])
    with pytest.raises(RawError):
        read_raw(path)


GARBLES = [
    ("No. Points: 70", "No. Pointz: 70"),         # unknown header key
    ("No. Points: 70", "No. Points: 7O"),         # count not a number
    ("No. Variables: 3", "No. Variables: 4"),     # variable list shorter than the count
    ("\tvoltage", "\tvoltish"),                   # unknown variable type
    ("Flags: real", "Flags: rael"),               # neither real nor complex
    ("Plotname: Transient Analysis", "Plotname Transient Analysis"),  # no colon
]


@pytest.mark.parametrize("kind", ["bin", "ascii"])
@pytest.mark.parametrize("old,new", GARBLES)
def test_garbled_header(tmp_path, kind, old, new):
    path = _copy(tmp_path, f"rc_tran_{kind}.raw")
    data = path.read_bytes()
    assert old.encode() in data
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_binary_marker_and_ascii_value(tmp_path):
    path = _copy(tmp_path, "rc_tran_bin.raw")
    path.write_bytes(path.read_bytes().replace(b"Binary:", b"Binery:"))
    with pytest.raises(RawError):
        read_raw(path)
    path = _copy(tmp_path, "rc_tran_ascii.raw")
    path.write_bytes(path.read_bytes().replace(b"e-01", b"x-01", 1))
    with pytest.raises(RawError, match="bad value"):
        read_raw(path)


def test_trailing_garbage_after_binary(tmp_path):
    path = _copy(tmp_path, "rc_tran_bin.raw")
    path.write_bytes(path.read_bytes() + b"\x00\x01\x02")
    with pytest.raises(RawError):
        read_raw(path)


def test_empty_and_missing(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(empty)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
    assert issubclass(RawError, ValueError)
