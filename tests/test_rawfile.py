import re

import numpy as np
import pytest

from nectune.rawfile import RawFileError, find_plot, read_raw

POLE_HZ = 1 / (2 * np.pi * 1e3 * 159.155e-12)


def cut(source, folder, keep):
    blob = source.read_bytes()
    target = folder / f"cut_{source.name}"
    target.write_bytes(blob[:keep(blob)])
    return target


def edit(source, folder, old, new):
    blob = source.read_bytes()
    assert old in blob
    target = folder / f"edited_{source.name}"
    target.write_bytes(blob.replace(old, new, 1))
    return target


# files ngspice wrote

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_both_plots(rc_lowpass, kind):
    ac, tran = read_raw(rc_lowpass[kind])

    assert ac.name == "AC Analysis" and ac.flags == "complex"
    assert ac.variables == ["frequency", "v(out)", "v(in)"]
    assert ac.points == 81 and ac["V(OUT)"].dtype == np.complex128
    freq = ac["frequency"].real
    assert freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(1e8)
    expected = 1 / (1 + 1j * freq / POLE_HZ)
    assert np.max(np.abs(ac["v(out)"] - expected)) < 1e-6

    assert tran.name == "Transient Analysis" and tran.flags == "real"
    assert tran.variables == ["time", "v(out)", "v(in)"]
    assert tran["time"].dtype == np.float64
    assert tran["time"][-1] == pytest.approx(2e-6)
    source = 0.1 * np.sin(2 * np.pi * 1e6 * tran["time"])
    assert np.max(np.abs(tran["v(in)"] - source)) < 1e-9


def test_binary_and_ascii_agree(rc_lowpass):
    binary_plots, ascii_plots = read_raw(rc_lowpass["binary"]), read_raw(rc_lowpass["ascii"])
    assert len(binary_plots) == len(ascii_plots) == 2
    for binary, ascii in zip(binary_plots, ascii_plots):
        assert binary.variables == ascii.variables
        for name in binary.variables:
            assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-20)


def test_find_plot(rc_lowpass):
    plots = read_raw(rc_lowpass["binary"])
    assert find_plot(plots, "ac").name == "AC Analysis"
    assert find_plot(plots, "Transient").name == "Transient Analysis"
    with pytest.raises(RawFileError, match="no plot"):
        find_plot(plots, "noise")
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot(plots + plots, "ac")


def test_unknown_vector(rc_lowpass):
    ac = read_raw(rc_lowpass["binary"])[0]
    assert "v(out)" in ac and "v(mid)" not in ac
    with pytest.raises(KeyError):
        ac["v(mid)"]


# truncated files

def middle_of_data(plot, marker):
    def position(blob):
        start = [match.start() for match in re.finditer(re.escape(marker), blob)][plot]
        end = blob.find(b"Title:", start)
        end = len(blob) if end < 0 else end
        return (start + len(marker) + end) // 2
    return position


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("plot", [0, 1])
def test_truncated_data_fails(rc_lowpass, tmp_path, kind, plot):
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"
    short = cut(rc_lowpass[kind], tmp_path, middle_of_data(plot, marker))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_last_bytes_missing_fails(rc_lowpass, tmp_path, kind):
    short = cut(rc_lowpass[kind], tmp_path, lambda blob: len(blob) - 3)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_cut_after_data_marker_fails(rc_lowpass, tmp_path, kind):
    marker = b"Binary:\n" if kind == "binary" else b"Values:\n"
    short = cut(rc_lowpass[kind], tmp_path, lambda blob: blob.index(marker) + len(marker))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_binary_cut_at_point_boundary_fails(rc_lowpass, tmp_path):
    # one whole transient point (3 doubles) missing at the end
    short = cut(rc_lowpass["binary"], tmp_path, lambda blob: len(blob) - 24)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_ascii_cut_inside_last_number_fails(rc_lowpass, tmp_path):
    # the cut leaves a valid but shorter number and the full count of entries
    short = cut(rc_lowpass["ascii"], tmp_path, lambda blob: len(blob.rstrip()) - 6)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(short)


def test_cut_inside_header_fails(rc_lowpass, tmp_path):
    short = cut(rc_lowpass["binary"], tmp_path, lambda blob: blob.index(b"Variables:"))
    with pytest.raises(RawFileError, match="header"):
        read_raw(short)


# garbled files

@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 3", b"No. Varaibles: 3", "unknown header"),
    (b"Flags: complex", b"Flags: compound", "flags"),
    (b"No. Points: 81\n", b"", "lacks no. points"),
    (b"Plotname: AC Analysis\n", b"", "lacks plotname"),
    (b"No. Variables: 3", b"No. Variables: 4", "says 4 but 3"),
    (b"No. Variables: 3", b"No. Variables: 2", "says 2 but 3"),
    (b"No. Points: 81", b"No. Points: twenty", "not a count"),
    (b"No. Points: 81", b"No. Points: 0", "zero"),
    (b"\t1\tv(out)", b"\t2\tv(out)", "bad variable line"),
    (b"\t2\tv(in)\tvoltage\n", b"\t2\tv(out)\tvoltage\n", "twice"),
    (b"Title:", b"Tilte:", "unknown header"),
])
def test_garbled_header_fails(rc_lowpass, tmp_path, kind, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(edit(rc_lowpass[kind], tmp_path, old, new))


def test_points_above_data_fail(rc_lowpass, tmp_path):
    # claims one point more than was written in the first plot
    with pytest.raises(RawFileError):
        read_raw(edit(rc_lowpass["binary"], tmp_path, b"No. Points: 81", b"No. Points: 82"))
    with pytest.raises(RawFileError):
        read_raw(edit(rc_lowpass["ascii"], tmp_path, b"No. Points: 81", b"No. Points: 82"))


def test_points_below_data_fail(rc_lowpass, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(edit(rc_lowpass["binary"], tmp_path, b"No. Points: 49", b"No. Points: 48"))
    with pytest.raises(RawFileError):
        read_raw(edit(rc_lowpass["ascii"], tmp_path, b"No. Points: 49", b"No. Points: 48"))


@pytest.mark.parametrize("new, message", [
    (b"nan", "non-finite"),
    (b"-inf", "non-finite"),
    (b"1.0x5", "garbled"),
    (b"1.5e+0,", "garbled"),
])
def test_garbled_ascii_value_fails(rc_lowpass, tmp_path, new, message):
    blob = rc_lowpass["ascii"].read_bytes()
    start = blob.index(b"\n 3\t") + 4
    end = blob.index(b",", start)
    target = tmp_path / "garbled.raw"
    target.write_bytes(blob[:start] + new + blob[end:])
    with pytest.raises(RawFileError, match=message):
        read_raw(target)


def test_wrong_point_number_fails(rc_lowpass, tmp_path):
    with pytest.raises(RawFileError, match="numbered"):
        read_raw(edit(rc_lowpass["ascii"], tmp_path, b"\n 3\t", b"\n 4\t"))


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_binary_value_fails(rc_lowpass, tmp_path, value):
    blob = bytearray(rc_lowpass["binary"].read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 16:start + 24] = np.float64(value).tobytes()
    target = tmp_path / "nan.raw"
    target.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(target)


def test_trailing_garbage_fails(rc_lowpass, tmp_path):
    target = tmp_path / "tail.raw"
    target.write_bytes(rc_lowpass["binary"].read_bytes() + b"garbage\n")
    with pytest.raises(RawFileError, match="unknown header"):
        read_raw(target)


# missing and empty files

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_folder_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path)


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_file_fails(tmp_path, content):
    target = tmp_path / "empty.raw"
    target.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read_raw(target)


def test_text_that_is_no_raw_file_fails(tmp_path):
    target = tmp_path / "log.raw"
    target.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(RawFileError, match="unknown header"):
        read_raw(target)
