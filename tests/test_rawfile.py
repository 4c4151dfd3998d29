from pathlib import Path

import numpy as np
import pytest

from fromb import rawfile
from fromb.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "rc_binary.ngraw"
ASCII = CASES / "rc_ascii.ngraw"


def header(name, flags, names, points, title="* test"):
    lines = [f"Title: {title}", "Date: none", f"Plotname: {name}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{variable}\t{'time' if index == 0 else 'voltage'}" for index, variable in enumerate(names)]
    return ("\n".join(lines) + "\n").encode()


def binary_plot(name, table, names, points=None):
    table = np.asarray(table)
    flags = "complex" if np.iscomplexobj(table) else "real"
    if np.iscomplexobj(table):
        data = np.stack((table.real, table.imag), axis=-1).astype("<f8").tobytes()
    else:
        data = table.astype("<f8").tobytes()
    return header(name, flags, names, len(table) if points is None else points) + b"Binary:\n" + data


def ascii_plot(name, table, names, points=None):
    table = np.asarray(table)
    complex_data = np.iscomplexobj(table)
    text = header(name, "complex" if complex_data else "real", names, len(table) if points is None else points)
    text += b"Values:\n"
    for point, row in enumerate(table):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}" for value in row]
        text += f" {point}\t{cells[0]}\n".encode()
        text += "".join(f"\t{cell}\n" for cell in cells[1:]).encode() + b"\n"
    return text


@pytest.fixture
def tables():
    time = np.linspace(0, 1e-6, 7)
    real = np.column_stack((time, np.sin(time * 1e6), 2 * time))
    frequency = np.array([1e3, 1e4, 1e5])
    response = 1 / (1 + 1j * frequency / 3e4)
    cplx = np.column_stack((frequency + 0j, response, 1j * response))
    return real, cplx


# ngspice's own files

def test_ngspice_binary_and_ascii_agree():
    binary, text = rawfile.read(BINARY), rawfile.read(ASCII)
    assert [plot.name for plot in binary] == ["Transient Analysis", "AC Analysis"]
    assert [plot.complex for plot in binary] == [False, True]
    assert binary[0].points == 62 and binary[1].points == 5
    for left, right in zip(binary, text):
        assert list(left.variables) == list(right.variables)
        for name in left.variables:
            assert np.allclose(left[name], right[name], rtol=1e-12, atol=1e-18)


def test_ngspice_ac_values_match_the_rc_network():
    plot = rawfile.read_plot(BINARY, "ac")
    frequency = plot["frequency"].real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(plot["V(OUT)"], expected, rtol=1e-9)
    assert np.allclose(plot["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)


def test_ngspice_transient_time_axis():
    plot = rawfile.read_plot(ASCII, "transient")
    time = plot["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(4e-6)
    assert np.all(np.diff(time) > 0)
    assert plot["v(in)"][-1] == pytest.approx(1.0)


# round trip of written bytes

@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_round_trip_real_and_complex(tmp_path, tables, writer):
    real, cplx = tables
    names_real = ["time", "v(a)", "v(b)"]
    names_cplx = ["frequency", "v(a)", "v(b)"]
    path = tmp_path / "two.raw"
    path.write_bytes(writer("Transient Analysis", real, names_real) + writer("AC Analysis", cplx, names_cplx))
    first, second = rawfile.read(path)
    assert np.allclose(first["v(a)"], real[:, 1], rtol=1e-14)
    assert np.allclose(second["v(b)"], cplx[:, 2], rtol=1e-14)
    assert second.complex and not first.complex
    assert rawfile.read_plot(path, "transient")["v(b)"][3] == pytest.approx(real[3, 2], rel=1e-14)


def test_read_plot_needs_a_name_when_several(tmp_path, tables):
    real, cplx = tables
    path = tmp_path / "two.raw"
    path.write_bytes(binary_plot("Transient Analysis", real, ["time", "v(a)", "v(b)"])
                     + binary_plot("AC Analysis", cplx, ["frequency", "v(a)", "v(b)"]))
    with pytest.raises(RawFileError, match="2 plots"):
        rawfile.read_plot(path)
    with pytest.raises(RawFileError, match="no plot named"):
        rawfile.read_plot(path, "noise")


# truncation

def test_truncated_binary_fails_at_every_cut(tmp_path):
    data = BINARY.read_bytes()
    boundary = data.index(b"Title:", 10)
    for cut in list(range(1, len(data), 7)) + [len(data) - 1, len(data) - 8]:
        path = tmp_path / "cut.raw"
        path.write_bytes(data[:cut])
        if cut == boundary:
            continue
        with pytest.raises(RawFileError):
            rawfile.read(path)


def test_cut_at_a_plot_boundary_loses_the_plot(tmp_path):
    data = BINARY.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:data.index(b"Title:", 10)])
    assert len(rawfile.read(path)) == 1
    with pytest.raises(RawFileError, match="no plot named"):
        rawfile.read_plot(path, "ac")


def test_truncated_ascii_fails(tmp_path):
    data = ASCII.read_bytes()
    for cut in (len(data) - 3, len(data) // 2, 200, 30):
        path = tmp_path / "cut.raw"
        path.write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            rawfile.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


# point counts

@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_point_count_too_high_fails(tmp_path, tables, writer):
    real, _ = tables
    path = tmp_path / "count.raw"
    path.write_bytes(writer("Transient Analysis", real, ["time", "v(a)", "v(b)"], points=len(real) + 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_point_count_too_low_fails(tmp_path, tables, writer):
    real, _ = tables
    path = tmp_path / "count.raw"
    path.write_bytes(writer("Transient Analysis", real, ["time", "v(a)", "v(b)"], points=len(real) - 1))
    with pytest.raises(RawFileError, match="more points" if writer is ascii_plot else "do not start a new plot"):
        rawfile.read(path)


# garbled headers

@pytest.mark.parametrize("old, new", [
    (b"No. Points: 62", b"No. Points: sixty"),
    (b"Flags: real", b"Flags: banana"),
    (b"Flags: real", b"Flags: real unpadded"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"No. Variables: 3", b"No. Variables: 2"),
    (b"Plotname: Transient Analysis\n", b""),
    (b"\t1\tv(in)\tvoltage", b"\t5\tv(in)\tvoltage"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(in)\tvoltage"),
    (b"Binary:", b"Bin4ry:"),
    (b"Variables:", b"Varia bles"),
])
def test_garbled_header_fails(tmp_path, old, new):
    data = BINARY.read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    data = ASCII.read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"e-01", b"x-01", 1))
    with pytest.raises(RawFileError, match="no number"):
        rawfile.read(path)


def test_real_value_in_complex_plot_fails(tmp_path):
    data = ASCII.read_bytes()
    start = data.index(b"AC Analysis")
    comma = data.index(b",", data.index(b"Values:", start))
    path = tmp_path / "garbled.raw"
    path.write_bytes(data[:comma] + data[data.index(b"\n", comma):])
    with pytest.raises(RawFileError, match="not complex"):
        rawfile.read(path)


# variables

def test_missing_variable_fails():
    plot = rawfile.read_plot(BINARY, "transient")
    with pytest.raises(RawFileError, match="no variable 'v\\(nowhere\\)'"):
        plot["v(nowhere)"]
    with pytest.raises(RawFileError):
        plot.get("v(in)", "v(nowhere)")
    assert set(plot.get("V(IN)", "time")) == {"v(in)", "time"}


def test_duplicate_variable_fails(tmp_path, tables):
    real, _ = tables
    path = tmp_path / "dup.raw"
    path.write_bytes(binary_plot("Transient Analysis", real, ["time", "v(a)", "V(A)"]))
    with pytest.raises(RawFileError, match="twice"):
        rawfile.read(path)
