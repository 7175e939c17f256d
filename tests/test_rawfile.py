import numpy as np
import pytest

from helpers import raw_bytes, write_raw
from metia.rawfile import RawFileError, read_raw


# NGSPICE FILES

def test_binary_complex(cases):
    frequency, vectors = read_raw(cases / "rc_sens.raw")
    assert frequency.dtype == float
    assert frequency.size == 301
    assert frequency[0] == pytest.approx(1e4)
    assert frequency[-1] == pytest.approx(1e10)
    assert set(vectors) == {"frequency", "v(outp)", "v(outn)"}
    impedance = vectors["v(outp)"] - vectors["v(outn)"]
    assert np.iscomplexobj(impedance)
    assert abs(impedance[0]) == pytest.approx(20e3, rel=1e-6)
    assert np.angle(impedance[0]) < 0


def test_ascii_matches_binary(cases):
    frequency, binary = read_raw(cases / "rc_sens.raw")
    ascii_frequency, ascii = read_raw(cases / "rc_sens_ascii.raw")
    np.testing.assert_allclose(ascii_frequency, frequency, rtol=1e-14)
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-13)


def test_binary_real(cases):
    time, vectors = read_raw(cases / "pulse_a.raw")
    assert set(vectors) == {"time", "v(outp)", "v(outn)", "i(vpd)"}
    assert time[0] == 0
    assert time[-1] == pytest.approx(20e-6)
    assert not np.iscomplexobj(vectors["i(vpd)"])
    assert vectors["i(vpd)"][0] == pytest.approx(-0.1e-6)


# WRITER ROUND TRIP

@pytest.mark.parametrize("ascii", [False, True])
def test_round_trip_real(tmp_path, ascii):
    time = np.array([0.0, 1e-9, 3e-9, 7e-9])
    path = write_raw(tmp_path / "a.raw", {"time": time, "V(OUTP)": [1.0, -2.0, 3.5, 0.25],
                                          "vpd#branch": [1e-6, 2e-6, 3e-6, 4e-6]}, ascii=ascii)
    scale, vectors = read_raw(path)
    np.testing.assert_array_equal(scale, time)
    np.testing.assert_array_equal(vectors["v(outp)"], [1.0, -2.0, 3.5, 0.25])
    np.testing.assert_array_equal(vectors["i(vpd)"], vectors["vpd#branch"])


@pytest.mark.parametrize("ascii", [False, True])
def test_round_trip_complex(tmp_path, ascii):
    frequency = np.array([1e3, 1e4, 1e5], dtype=complex)
    tv = np.array([1 + 2j, -3 - 4j, 5e-7 + 1j])
    path = write_raw(tmp_path / "a.raw", {"frequency": frequency, "tv": tv, "ti": 2 * tv},
                     ascii=ascii)
    scale, vectors = read_raw(path)
    assert scale.dtype == float
    np.testing.assert_array_equal(scale, frequency.real)
    np.testing.assert_array_equal(vectors["tv"], tv)


def test_writer_header_matches_ngspice(cases):
    ngspice = (cases / "rc_sens.raw").read_bytes()
    frequency, vectors = read_raw(cases / "rc_sens.raw")
    ours = raw_bytes({"frequency": frequency.astype(complex), "v(outp)": vectors["v(outp)"],
                      "v(outn)": vectors["v(outn)"]})
    split = ngspice.index(b"Plotname:")
    assert ours[ours.index(b"Plotname:"):] == ngspice[split:]


# BROKEN FILES

def test_missing(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("content", [b"", b"not a raw file\n", b"Title: x\nDate: y\n"])
def test_empty_or_garbage(tmp_path, content):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("case", ["rc_sens.raw", "pulse_a.raw", "rc_sens_ascii.raw"])
@pytest.mark.parametrize("keep", [0.5, 0.999])
def test_truncated(tmp_path, case, keep, cases):
    content = (cases / case).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[: int(len(content) * keep)])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_two_plots(tmp_path, cases):
    path = tmp_path / "two.raw"
    path.write_bytes((cases / "rc_sens.raw").read_bytes() + (cases / "rc_over.raw").read_bytes())
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)


def test_no_points(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": np.array([]), "v(outp)": np.array([])})
    with pytest.raises(RawFileError):
        read_raw(path)


def test_not_finite(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 1.0, 2.0], "v(outp)": [0.0, np.nan, 1.0]})
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(path)


def test_scale_backwards(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 2.0, 1.0], "v(outp)": [0.0, 1.0, 2.0]})
    with pytest.raises(RawFileError, match="not increasing"):
        read_raw(path)


def test_repeated_time_point(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0.0, 1.0, 1.0, 2.0], "v(outp)": [0.0, 1.0, 1.0, 2.0]})
    time, _ = read_raw(path)
    assert time.size == 4


def test_duplicate_names(tmp_path):
    content = raw_bytes({"time": [0.0, 1.0], "v(outp)": [0.0, 1.0], "v(outn)": [0.0, 2.0]})
    path = tmp_path / "a.raw"
    path.write_bytes(content.replace(b"\tv(outn)\t", b"\tV(OUTP)\t"))
    with pytest.raises(RawFileError):
        read_raw(path)
