from pathlib import Path

import numpy as np
import pytest

from ldomeas import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "two_plots.raw.bin"
ASCII = CASES / "two_plots.raw.txt"


def low_pass(frequency):
    return 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)


# WELL-FORMED FILES

@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_two_plots_in_order(path):
    transient, ac = read_raw(path)
    assert transient.name == "Transient Analysis"
    assert not transient.complex
    assert transient.names == ["time", "v(in)", "v(out)", "i(vstep)"]
    assert len(transient.scale) == 38
    assert ac.name == "AC Analysis"
    assert ac.complex
    assert ac.names == ["frequency", "v(out)", "i(vstep)"]
    assert np.allclose(np.real(ac.scale), np.logspace(4, 7, 7), rtol=1e-12)


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_ac_vector_known_answer(path):
    ac = read_raw(path)[1]
    frequency = np.real(ac.scale)
    assert np.allclose(ac.vector("v(out)"), low_pass(frequency), rtol=1e-9, atol=0)
    assert np.allclose(ac.vector("i(vstep)"), -(1 - low_pass(frequency)) / 1e3, rtol=1e-9, atol=0)


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_transient_known_answer(path):
    transient = read_raw(path)[0]
    time = transient.scale
    assert np.all(transient.vector("v(in)")[time < 1e-6] == 0)
    assert transient.vector("v(in)")[-1] == pytest.approx(1.0)
    settled = np.interp(5e-6, time, transient.vector("v(out)"))
    assert settled == pytest.approx(1 - np.exp(-4), abs=0.01)
    assert transient.vector("i(vstep)")[-1] == pytest.approx(-(1 - settled) / 1e3, rel=0.01)


def test_binary_equals_ascii():
    for binary, ascii in zip(read_raw(BINARY), read_raw(ASCII)):
        for name in binary.names:
            assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-14, atol=1e-30)


def test_vector_names_with_and_without_wrapper():
    plot = read_raw(CASES / "tian_rc_loop.raw.txt")[0]
    assert plot.vector("tian_vx_v") is plot.vector("v(tian_vx_v)")
    assert plot.vector("TIAN_IP_I") is plot.vector("i(tian_ip_i)")


# BROKEN FILES

def test_missing_vector():
    with pytest.raises(RawFileError, match="no vector"):
        read_raw(ASCII)[0].vector("v(nowhere)")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="no plot"):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
@pytest.mark.parametrize("keep", [0.97, 0.75, 0.3, 0.05])
def test_truncated(tmp_path, source, keep):
    data = source.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII, CASES / "tian_rc_loop.raw.txt", CASES / "slew_step.raw.txt"])
@pytest.mark.parametrize("cut", range(1, 11))
def test_cut_inside_the_last_value(tmp_path, source, cut):
    # Cut by 3 bytes, an ascii file ends in 'e-0', which still reads as a number.
    path = tmp_path / "cut.raw"
    path.write_bytes(source.read_bytes()[:-cut])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
@pytest.mark.parametrize("old, new", [(b"No. Points: 38", b"No. Points: 39"), (b"No. Points: 38", b"No. Points: 37"),
                                      (b"No. Variables: 4", b"No. Variables: 5"), (b"No. Variables: 4", b"No. Variables: 3")])
def test_count_disagrees_with_header(tmp_path, source, old, new):
    data = source.read_bytes()
    assert old in data
    path = tmp_path / "count.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_trailing_garbage(tmp_path, source):
    path = tmp_path / "tail.raw"
    path.write_bytes(source.read_bytes() + b"\x13\x37garbage")
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("garbage", [
    bytes(range(256)) * 4,
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: two\nNo. Points: 1\nVariables:\n",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n",
    b"Title: x\nPlotname: y\nFlags: sideways\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\tone\n",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\tnan\n",
    b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nOther:\n",
    b"Title: x\nPlotname: y\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tf\tfrequency\nValues:\n 0\t1\n",
])
def test_garbage(tmp_path, garbage):
    path = tmp_path / "garbage.raw"
    path.write_bytes(garbage)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_one_flipped_value_is_read(tmp_path):
    # A well-formed edit must still be read, so the failures above come from the damage alone.
    data = ASCII.read_bytes()
    path = tmp_path / "edited.raw"
    path.write_bytes(data.replace(b" 0\t0.000000000000000e+00", b" 0\t-1.000000000000000e-12", 1))
    assert read_raw(path)[0].scale[0] == -1e-12
