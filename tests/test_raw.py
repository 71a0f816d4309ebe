import shutil

import numpy as np
import pytest

from ixlib import raw, spice

TIME = np.array([0.0, 1e-12, 2e-12])
OUT = np.array([1.2, 0.6, 0.0])
SUPPLY = np.array([-1e-6, -2e-6, -3e-6])


def header(points=3, flags="real", count=3, variables=None, mode="Binary:"):
    variables = variables or ["\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "\t2\ti(vvdd)\tcurrent"]
    return "\n".join(["Title: * test deck", "Date: Sun Dec 20 00:47:58  2026", "Plotname: Transient Analysis",
                      f"Flags: {flags}", f"No. Variables: {count}", f"No. Points: {points}", "Variables:",
                      *variables, mode]) + "\n"


def binary(path, columns, **fields):
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(header(**fields).encode() + body)
    return path


def ascii_text(columns):
    rows = []
    for point, values in enumerate(zip(*columns)):
        rows.append(f" {point}\t{values[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in values[1:]))
    return "\n".join(rows)


def ascii_file(path, columns, **fields):
    path.write_text(header(mode="Values:", **fields) + ascii_text(columns))
    return path


# READING

@pytest.mark.parametrize("writer", [binary, ascii_file])
def test_vectors_by_name_in_both_forms(tmp_path, writer):
    plot = raw.read(writer(tmp_path / "out.raw", [TIME, OUT, SUPPLY]))
    assert plot.plotname == "Transient Analysis" and plot.flags == "real" and plot.points == 3
    assert np.array_equal(plot["time"], TIME) and np.array_equal(plot.scale, TIME)
    assert np.array_equal(plot["v(out)"], OUT)
    assert np.array_equal(plot["V(OUT)"], OUT) and np.array_equal(plot["out"], OUT)
    assert np.array_equal(plot["i(VVDD)"], SUPPLY) and np.array_equal(plot["vvdd#branch"], SUPPLY)
    assert "v(out)" in plot and "v(in)" not in plot


def test_complex_binary_and_ascii_agree(tmp_path):
    frequency = np.array([1e6, 1e7])
    gain = np.array([1 - 0.1j, 0.5 - 0.5j])
    variables = ["\t0\tfrequency\tfrequency grid=3", "\t1\tv(out)\tvoltage"]
    fields = dict(points=2, flags="complex", count=2, variables=variables)
    pairs = np.column_stack([frequency, np.zeros(2), gain.real, gain.imag]).astype("<f8")
    (tmp_path / "ac.raw").write_bytes(header(**fields).encode() + pairs.tobytes())
    words = "".join(f" {point}\t{f:.15e},0\n\t{g.real:.15e},{g.imag:.15e}\n\n"
                    for point, (f, g) in enumerate(zip(frequency, gain)))
    (tmp_path / "ac.txt").write_text(header(mode="Values:", **fields) + words)
    for name in ("ac.raw", "ac.txt"):
        plot = raw.read(tmp_path / name)
        assert np.allclose(plot["v(out)"], gain) and np.allclose(plot["frequency"].real, frequency)


def test_two_plots_are_told_apart_by_name(tmp_path):
    first = header().encode() + np.column_stack([TIME, OUT, SUPPLY]).astype("<f8").tobytes()
    second = header().replace("Transient Analysis", "Operating Point").encode()
    second += np.column_stack([TIME, OUT * 2, SUPPLY]).astype("<f8").tobytes()
    path = tmp_path / "two.raw"
    path.write_bytes(first + second)
    assert np.array_equal(raw.read(path, "operating point")["v(out)"], OUT * 2)
    with pytest.raises(raw.RawError, match="holds 2 plots"):
        raw.read(path)


def test_ngspice_binary_and_ascii_files(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "* raw reader check", ".temp 25", "vin in 0 pwl(0 0 10p 1.2)", "r1 in out 1k", "r2 out 0 3k", "c1 out 0 1f",
        ".control", "save v(out) i(vin)", "tran 1p 100p", "write bin.raw", "set filetype=ascii", "write text.raw",
        ".endc", ".end"])
    spice.run(deck, name="raw_check", folder=tmp_path / "run")
    binary_plot = raw.read(tmp_path / "run" / "bin.raw")
    text_plot = raw.read(tmp_path / "run" / "text.raw")
    assert sorted(binary_plot.names) == ["i(vin)", "time", "v(out)"]
    assert binary_plot.points == text_plot.points > 10
    for name in binary_plot.names:
        assert np.allclose(binary_plot[name], text_plot[name], rtol=1e-12, atol=1e-20)
    # 1.2 V over 1k and 3k, and 0.3 mA drawn from vin, once the 0.75 ps RC has passed
    assert binary_plot["v(out)"][-1] == pytest.approx(0.9, abs=1e-6)
    assert binary_plot["I(VIN)"][-1] == pytest.approx(-0.3e-3, rel=1e-6)


# FAILURES

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Flags: real", "Flags real"), "garbled header line"),
    (lambda text: text.replace("Flags: real", "Flags: double"), "neither real nor complex"),
    (lambda text: text.replace("No. Points: 3", "No. Points: three"), "not a count"),
    (lambda text: text.replace("Plotname: Transient Analysis\n", ""), "header has no plotname"),
    (lambda text: text.replace("\t1\tv(out)", "\t4\tv(out)"), "variable 1 is garbled"),
    (lambda text: text.replace("Binary:", "Data:"), "where Binary: or Values: belongs"),
    (lambda text: text.replace("Title:", "Tilte:"), "unknown header line"),
])
def test_garbled_header_fails(tmp_path, edit, message):
    path = binary(tmp_path / "bad.raw", [TIME, OUT, SUPPLY])
    data = path.read_bytes()
    cut = data.index(b"Binary:\n") + len(b"Binary:\n")
    path.write_bytes(edit(data[:cut].decode()).encode() + data[cut:])
    with pytest.raises(raw.RawError, match=f"bad.raw: .*{message}"):
        raw.read(path)


def test_header_without_data_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(header().split("Variables:")[0])
    with pytest.raises(raw.RawError, match="cut.raw: header ends without"):
        raw.read(path)


def test_missing_vector_names_file_and_vector(tmp_path):
    plot = raw.read(binary(tmp_path / "out.raw", [TIME, OUT, SUPPLY]))
    with pytest.raises(raw.RawError, match=r"out.raw: no vector v\(in\) .*time, v\(out\), i\(vvdd\)"):
        plot["v(in)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="nowhere.raw: raw file not found"):
        raw.read(tmp_path / "nowhere.raw")


def test_truncated_binary_fails(tmp_path):
    path = binary(tmp_path / "cut.raw", [TIME, OUT, SUPPLY])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError, match="cut.raw: truncated data"):
        raw.read(path)


def test_truncated_ascii_fails(tmp_path):
    path = ascii_file(tmp_path / "cut.raw", [TIME, OUT, SUPPLY])
    path.write_text(path.read_text().rsplit("\t", 1)[0])
    with pytest.raises(raw.RawError, match="cut.raw: truncated data"):
        raw.read(path)


@pytest.mark.parametrize("writer", [binary, ascii_file])
def test_more_points_than_the_header_fails(tmp_path, writer):
    path = writer(tmp_path / "long.raw", [TIME, OUT, SUPPLY], points=2)
    with pytest.raises(raw.RawError, match="long.raw: .*(bytes follow the 2 points|more values than the 2 points)"):
        raw.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = ascii_file(tmp_path / "bad.raw", [TIME, OUT, SUPPLY])
    path.write_text(path.read_text().replace("6.000000000000000e-01", "6.0e-0x1"))
    with pytest.raises(raw.RawError, match="bad.raw: point 1 has the garbled value"):
        raw.read(path)


def test_misnumbered_ascii_point_fails(tmp_path):
    path = ascii_file(tmp_path / "bad.raw", [TIME, OUT, SUPPLY])
    path.write_text(path.read_text().replace(" 1\t", " 7\t"))
    with pytest.raises(raw.RawError, match="bad.raw: point 1 is numbered '7'"):
        raw.read(path)
