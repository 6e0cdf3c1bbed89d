import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from egad.spice.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.ngspice


def simulate(tmp_path, case, raw, batch=False):
    deck = tmp_path / case
    shutil.copy(CASES / case, deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    command = ["ngspice", "-b", deck.name]
    if batch:
        command[2:2] = ["-r", raw]
    run = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / raw


def assert_matches_spicelib(path):
    ours = read_raw(path)
    theirs = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    assert [plot.plotname for plot in ours] == theirs.get_plot_names()
    for plot, reference in zip(ours, theirs.plots):
        assert plot.names == reference.get_trace_names()
        for index, name in enumerate(plot.names):
            expected = reference.get_wave(index)
            assert plot[name].dtype == expected.dtype, name
            assert np.array_equal(plot[name], expected), name
    return ours


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("rc"), "rawfile_rc.sp", "rc.raw")


# AGREEMENT WITH SPICELIB

def test_transient_matches_spicelib(rc_raw):
    [plot] = assert_matches_spicelib(rc_raw)
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == ("real",)
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert plot.types == ["time", "voltage", "voltage", "current"]
    assert np.all(np.diff(plot["time"]) > 0)
    assert plot["time"][-1] == pytest.approx(6e-9)

    # rc of 1 ns and an input step centred at 1.1 ns, so 1.9 time constants by 3 ns
    at_fall = np.interp(3e-9, plot["time"], plot["v(out)"])
    assert at_fall == pytest.approx(1.8 * (1 - np.exp(-1.9)), rel=0.02)


def test_appended_plots_match_spicelib(tmp_path):
    path = simulate(tmp_path, "rawfile_plots.sp", "plots.raw")
    plots = assert_matches_spicelib(path)
    assert [plot.plotname for plot in plots] == [
        "Transient Analysis", "DC transfer characteristic", "Operating Point", "AC Analysis"]
    transient, sweep, op, ac = plots

    # ngspice names the dc sweep scale as a node voltage
    assert sweep.names == ["v(v-sweep)", "v(out)", "i(v1)"]
    assert np.allclose(sweep["v(out)"], sweep.scale)
    assert len(op) == 1

    assert ac.flags == ("complex",)
    assert ac.is_complex and ac["v(out)"].dtype == np.complex128
    # single pole at 1 / (2 pi rc) = 159 MHz, so at 1 MHz the gain is 1 / |1 + j 0.00628|
    gain = abs(ac["v(out)"][0])
    assert gain == pytest.approx(1 / abs(1 + 2j * np.pi * 1e6 * 1e-9), rel=1e-6)


def test_batch_rawfile_matches_spicelib(tmp_path):
    path = simulate(tmp_path, "rawfile_batch.sp", "batch.raw", batch=True)
    plots = assert_matches_spicelib(path)
    ac, transient = plots
    assert ac.plotname == "AC Analysis" and transient.plotname == "Transient Analysis"

    # the inverter output leaves the rail once the input passes the 0.9 V threshold
    assert transient["v(out)"][0] == pytest.approx(1.8, abs=1e-3)
    assert np.interp(1.5e-9, transient["time"], transient["v(out)"]) == pytest.approx(0, abs=0.01)


def test_names_ignore_case(rc_raw):
    [plot] = read_raw(rc_raw)
    assert plot["V(OUT)"] is plot["v(out)"]
    assert plot["Time"] is plot.scale
    assert "I(V1)" in plot
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]


# NGSPICE QUIRKS

def test_op_scale_written_twice(tmp_path):
    path = simulate(tmp_path, "rawfile_op_scale.sp", "op.raw")
    header = path.read_bytes().split(b"Binary:\n")[0]
    assert header.count(b"\tv(in)\t") == 2

    [plot] = read_raw(path)
    assert plot.names == ["v(in)", "v(out)"]
    assert plot["v(in)"][0] == pytest.approx(1.2)
    assert plot["v(out)"][0] == pytest.approx(0.8)

    # the two copies must agree
    blob = bytearray(path.read_bytes())
    start = len(header) + len(b"Binary:\n")
    blob[start + 8:start + 16] = np.float64(5.0).tobytes()
    broken = tmp_path / "op_broken.raw"
    broken.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match="listed twice"):
        read_raw(broken)


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="nowhere.raw: no such file"):
        read_raw(tmp_path / "nowhere.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated_binary(rc_raw, tmp_path, cut):
    path = tmp_path / "short.raw"
    path.write_bytes(rc_raw.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="short.raw: plot 1 .*truncated binary part"):
        read_raw(path)


def test_truncated_header(rc_raw, tmp_path):
    blob = rc_raw.read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(blob[:blob.index(b"Variables:")])
    with pytest.raises(RawFileError, match="without 'Binary:'"):
        read_raw(path)


def test_truncated_second_plot(tmp_path):
    path = simulate(tmp_path, "rawfile_plots.sp", "plots.raw")
    blob = path.read_bytes()
    second = blob.index(b"Title:", 1)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:second + 500])
    with pytest.raises(RawFileError, match="plot 2 .*truncated"):
        read_raw(cut)


@pytest.mark.parametrize("old, new, message", [
    (b"Title:", b"Tilte:", "expected 'Title:'"),
    (b"No. Points: ", b"No. Points: many ", "bad no. points"),
    (b"No. Variables: 4", b"No. Variables: 5", "bad variable line"),
    (b"\t1\tv(in)", b"\t7\tv(in)", "expected variable 1"),
    (b"Flags: real", b"Flags: quaternion", "unknown flags"),
    (b"Flags: real", b"Flags: padded", "one of real or complex"),
    (b"Plotname: Transient Analysis\n", b"", "lacks 'plotname'"),
    (b"Variables:\n\t0", b"Vars\n\t0", "garbled header line"),
    (b"Binary:\n", b"Values:\n", "ASCII raw data"),
])
def test_garbled_header(rc_raw, tmp_path, old, new, message):
    blob = rc_raw.read_bytes()
    assert old in blob
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_garbage_after_last_plot(rc_raw, tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes(rc_raw.read_bytes() + b"Tile: junk\n")
    with pytest.raises(RawFileError, match="plot 2: expected 'Title:'"):
        read_raw(path)


# CORRUPT PAYLOAD OF THE RIGHT LENGTH

def offset(blob, point, column):
    """Byte of one entry of the RC raw file's four vectors."""
    return blob.index(b"Binary:\n") + len(b"Binary:\n") + (point * 4 + column) * 8


def patched(rc_raw, tmp_path, name, point, column, value):
    """A copy of the RC raw file with one entry replaced."""
    blob = bytearray(rc_raw.read_bytes())
    start = offset(blob, point, column)
    blob[start:start + 8] = value if isinstance(value, bytes) else np.array([value]).tobytes()
    path = tmp_path / name
    path.write_bytes(bytes(blob))
    return path


def entry(rc_raw, point, column):
    blob = rc_raw.read_bytes()
    start = offset(blob, point, column)
    return blob[start:start + 8]


def test_time_not_finite(rc_raw, tmp_path):
    path = patched(rc_raw, tmp_path, "nan.raw", 0, 0, np.nan)
    with pytest.raises(RawFileError, match="nan.raw: plot 1: time is not finite at point 0"):
        read_raw(path)


def test_time_not_increasing(rc_raw, tmp_path):
    # point 3 takes the time of point 1
    path = patched(rc_raw, tmp_path, "back.raw", 3, 0, entry(rc_raw, 1, 0))
    with pytest.raises(RawFileError, match="time does not increase strictly at point 3"):
        read_raw(path)


def test_vector_not_finite_when_read(rc_raw, tmp_path):
    # v(out) of point 5 becomes minus infinity
    path = patched(rc_raw, tmp_path, "inf.raw", 5, 2, -np.inf)
    [plot] = read_raw(path)
    assert len(plot["v(in)"]) == len(plot["time"])
    with pytest.raises(RawFileError, match=r"inf.raw: plot 'Transient Analysis': vector v\(out\) "
                                           "is not finite at point 5"):
        plot["v(out)"]


def test_errors_cross_process_boundaries():
    import pickle

    from egad.kit.netlist import NetlistError

    error = pickle.loads(pickle.dumps(RawFileError("a.raw", "empty file")))
    assert str(error) == "a.raw: empty file" and error.path == "a.raw"
    error = pickle.loads(pickle.dumps(NetlistError("a.sp", 3, "bad")))
    assert str(error) == "a.sp:3: bad" and error.line == 3
