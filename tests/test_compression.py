import math

import numpy as np
import pytest

from helpers import run_main, write_raw
from metia.records import __main__ as target
from metia.records import compression, sim


def corrupt(path):
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])


# SYNTHETIC PULSE TRAIN

def pulse_train(path, reference_ohm, swept_ohm, peak=200e-6, reference=10e-6, drop=None):
    """The deck's two pulses into an ideal transimpedance that changes between them."""
    time = np.linspace(0, 11e-6, 22001)
    corners = [0, 4e-6, 4.01e-6, 6e-6, 6.01e-6, 8e-6, 8.01e-6, 10e-6, 10.01e-6, 11e-6]
    levels = [0, 0, reference, reference, 0, 0, peak, peak, 0, 0]
    current = np.interp(time, corners, levels)
    gain = np.where(time < 7e-6, reference_ohm, swept_ohm)
    difference = gain * current
    columns = {"time": time, "v(outp)": 0.6 + difference / 2, "v(outn)": 0.6 - difference / 2,
               "i(vpd)": current}
    columns.pop(drop, None)
    write_raw(path / compression.RAW, columns)
    return path


@pytest.mark.parametrize("loss_db, sign", [(1.0, 1), (1.0, -1), (-0.5, 1), (3.0, -1)])
def test_known_compression(tmp_path, capsys, loss_db, sign):
    swept_ohm = 2000 * 10 ** (-loss_db / 20)
    pulse_train(tmp_path, sign * 2000, sign * swept_ohm)
    code, figures, error = run_main(compression, [tmp_path, "--peak", 200e-6, "--reference", 10e-6], capsys)
    assert code == 0, error
    assert figures["compression_db"] == pytest.approx(loss_db, abs=1e-3)
    assert figures["zt_ref_dbohm"] == pytest.approx(20 * math.log10(2000), abs=1e-3)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(swept_ohm), abs=1e-3)
    assert figures["peak_ua"] == pytest.approx(200, rel=compression.CURRENT_TOLERANCE)


def test_compression_sign_and_factor_of_two():
    assert compression.compression_db(2000, 1000) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert compression.compression_db(1000, 2000) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert compression.compression_db(-2000, -1000) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_reversed_output_fails(tmp_path, capsys):
    pulse_train(tmp_path, 2000, -1800)
    code, figures, error = run_main(compression, [tmp_path], capsys)
    assert code != 0 and figures == {} and "opposite sign" in error


def test_wrong_peak_fails(tmp_path, capsys):
    pulse_train(tmp_path, 2000, 1900, peak=150e-6)
    code, figures, error = run_main(compression, [tmp_path, "--peak", 200e-6], capsys)
    assert code != 0 and figures == {} and "200 uA was asked for" in error
    code, figures, error = run_main(compression, [tmp_path, "--reference", 20e-6], capsys)
    assert code != 0 and figures == {} and "reference" in error


def test_split_outside_record_fails(tmp_path, capsys):
    pulse_train(tmp_path, 2000, 1900)
    code, figures, error = run_main(compression, [tmp_path, "--split", 3e-6], capsys)
    assert code != 0 and figures == {} and "split" in error


@pytest.mark.parametrize("drop", ["i(vpd)", "v(outn)"])
def test_missing_vector_fails(tmp_path, capsys, drop):
    pulse_train(tmp_path, 2000, 1900, drop=drop)
    code, figures, error = run_main(compression, [tmp_path], capsys)
    assert code != 0 and figures == {} and drop in error


def test_missing_or_corrupt_raw_fails(tmp_path, capsys):
    code, figures, error = run_main(compression, [tmp_path], capsys)
    assert code != 0 and figures == {} and compression.RAW in error
    corrupt(pulse_train(tmp_path, 2000, 1900) / compression.RAW)
    code, figures, error = run_main(compression, [tmp_path], capsys)
    assert code != 0 and figures == {} and compression.RAW in error


# FULL SCALE

def test_full_scale_interpolates_in_either_order():
    points = [(50, 0.2), (100, 0.8), (200, 1.6), (300, 2.9)]
    assert compression.full_scale(points) == (pytest.approx(125), "125.0")
    assert compression.full_scale(points[::-1]) == (pytest.approx(125), "125.0")
    assert compression.full_scale([(150, 1.0), (100, 0.5)])[0] == pytest.approx(150)


def test_full_scale_takes_the_first_crossing():
    points = [(100, 0.4), (200, 1.2), (300, 0.9), (400, 2.0)]
    assert compression.full_scale(points)[0] == pytest.approx(175)


def test_full_scale_outside_the_sweep():
    assert compression.full_scale([(20, 0.01), (500, 0.9)]) == (None, "above 500")
    assert compression.full_scale([(500, 0.9), (20, 0.01)]) == (None, "above 500")
    assert compression.full_scale([(20, 1.5), (50, 3.0)]) == (None, "below 20")


def test_full_scale_with_a_failed_run():
    points = [(100, 0.5), (150, None), (200, 1.5)]
    assert compression.full_scale(points) == (None, "unknown, the run at 150 uA failed")
    assert compression.full_scale([(100, 0.5), (200, 1.5), (250, None)])[0] == pytest.approx(150)
    with pytest.raises(ValueError):
        compression.full_scale([])
    with pytest.raises(ValueError):
        compression.full_scale([(100, 0.5), (100, 0.6)])


# RECORD

LOSS_PER_UA = {"tt": 1 / 250, "slow": 1 / 4000, "fast": 1 / 400}


def fake_simulate(errors=(), missing=(), seen=None, scale=1):
    """Compression linear in the peak, at a rate that differs by corner; scale divides the peaks."""
    def simulate(config_text, benches, corners, work, schematic=True):
        if seen is not None:
            seen.update(config=config_text, schematic=schematic, corners=corners)
        outcomes = {}
        for corner in corners:
            base, peak = corner.rsplit("_", 1)
            peak_ua = float(peak.rstrip("u"))
            loss = LOSS_PER_UA[base] * peak_ua * scale
            figures = {"peak_ua": (peak_ua, peak_ua), "zt_ref_dbohm": (66.0, 66.0),
                       "zt_dbohm": (66.0 - loss, 66.0 - loss), "compression_db": (loss, loss)}
            for name in missing:
                if name == corner:
                    del figures["zt_dbohm"]
            outcomes[(benches[0], corner)] = (sim.Outcome(error="ngspice stopped") if corner in errors
                                              else sim.Outcome(figures=figures))
        return outcomes
    return simulate


def test_record_runs_the_extracted_core(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(sim, "simulate", fake_simulate(seen=seen))
    text, complete = compression.record(tmp_path)
    assert complete, text
    assert seen["schematic"] is False
    assert 'layout = "build/layout/metia_tia_core.gds"' in seen["config"]
    assert "ipeak = 0.0005" in seen["config"] and "iref = 1e-05" in seen["config"]
    assert "overload = 1" in seen["config"] and "overload = 0" not in seen["config"]
    assert len(seen["corners"]) == len(compression.CORNERS) * len(compression.PEAKS_UA)
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make compression`") and "metia_tia_core extracted from" in first

    path = tmp_path / "compression.txt"
    path.write_text(text)
    result = compression.read_record(path)
    assert set(result) == {"tt", "slow", "fast"}
    assert result["tt"]["full_scale_ua"] == pytest.approx(250)
    assert result["fast"]["full_scale_ua"] == pytest.approx(400)
    assert result["slow"]["full_scale_ua"] is None
    assert "above 2000" in text and "overload range" in text
    assert result["tt"]["points"][0] == pytest.approx((20, 65.92, 0.08))
    assert len(result["slow"]["points"]) == len(compression.PEAKS_UA)


def test_sensitive_record(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(sim, "simulate", fake_simulate(seen=seen, scale=10))
    text, complete = compression.record(tmp_path, "compression_sens")
    assert complete, text
    sweep = compression.SWEEPS["compression_sens"]
    assert "overload = 0" in seen["config"] and "overload = 1" not in seen["config"]
    assert "iref = 1e-06" in seen["config"] and "ipeak = 2e-05" in seen["config"]
    assert len(seen["corners"]) == len(compression.CORNERS) * len(sweep["peaks_ua"])
    assert text.startswith("Generated by `make compression-sens`") and "sensitive range" in text
    assert "1 uA reference pulse" in text

    path = tmp_path / "compression_sens.txt"
    path.write_text(text)
    result = compression.read_record(path)
    assert result["tt"]["full_scale_ua"] == pytest.approx(25)
    assert result["fast"]["full_scale_ua"] == pytest.approx(40)
    assert result["slow"]["full_scale_ua"] == pytest.approx(400)
    assert [point[0] for point in result["tt"]["points"]] == sweep["peaks_ua"]


def test_record_with_failed_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "simulate", fake_simulate(errors={"tt_150u", "fast_2000u"}, missing={"slow_20u"}))
    output = tmp_path / "compression.txt"
    assert target.main(["compression", "--work", str(tmp_path / "work"), "--output", str(output)]) == 1
    assert "a run failed" in capsys.readouterr().err
    text = output.read_text()
    assert "FAILED at tt_150u: ngspice stopped" in text
    assert "FAILED at slow_20u: no zt_dbohm" in text
    assert "unknown, the run at 150 uA failed" in text

    result = compression.read_record(output)
    assert result["tt"]["full_scale_ua"] is None
    assert 150 not in [point[0] for point in result["tt"]["points"]]
    assert 20 not in [point[0] for point in result["slow"]["points"]]
    assert result["fast"]["full_scale_ua"] == pytest.approx(400)


@pytest.fixture
def record_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "simulate", fake_simulate())
    text, _ = compression.record(tmp_path)
    path = tmp_path / "compression.txt"
    path.write_text(text)
    return path


def test_read_record_missing(tmp_path):
    with pytest.raises(compression.RecordError, match="absent.txt"):
        compression.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new", [
    ("Generated by `make compression`", "Generated by `make stages`"),
    ("\n500        64.00", "\n500        6x.00"),
    ("\n500        64.00        2.000", "\n500        64.00"),
    ("\n150        65.62", "\n150        FAILED"),
    ("1 dB full scale", "full scale"),
    ("\ntt      250.0", "\ntt      about 250"),
    ("\nslow    above 2000", "\nslow    beyond 2000"),
    ("peak (uA)  Z_T (dBOhm)", "peak (mA)  Z_T (dBOhm)"),
])
def test_read_record_garbled(record_file, old, new):
    text = record_file.read_text()
    assert old in text
    record_file.write_text(text.replace(old, new, 1))
    with pytest.raises(compression.RecordError):
        compression.read_record(record_file)


def test_read_record_truncated(record_file):
    corrupt(record_file)
    with pytest.raises(compression.RecordError):
        compression.read_record(record_file)
