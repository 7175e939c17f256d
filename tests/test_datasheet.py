import json
import math
import shutil
import sys
import types
from dataclasses import asdict, replace

import numpy as np
import pytest
from PIL import Image

from helpers import DECKS, copy_case, corrupt, rc_bandwidth, write_raw
from metia import datasheet, model
from metia.datasheet import DatasheetError
from metia.measure import MeasureError
from metia.post.alr_fhp import AMBIENTS_UA
from metia.rawfile import RawFileError

EXTRACTED = "* The cells of bench ac\n* metia_tia_core, extracted by Magic\n.subckt metia_tia_core vdd vss inp\n.ends\n"
SCHEMATIC = "* The cells of bench ac\n* metia_tia_core\n.subckt metia_tia_core vdd vss inp\n.ends\n"
BOLTZMANN = 1.380649e-23
ROOM_K = 300.15
OMEGA = 2 * math.pi * 1e6
STEP_SAMPLES = 12
NOISE_PLOT = "Noise Spectral Density Curves"


def step_value(number):
    return 19.9 + 0.01 * ((7 * number) % 13)


def sine_record(path, hd2):
    """Differential 1 MHz sine of 100 mV with a cosine second harmonic of hd2."""
    time = np.linspace(0, 8e-6, 16001)
    differential = 0.1 * (np.sin(OMEGA * time) + hd2 * np.cos(2 * OMEGA * time))
    write_raw(path, {"time": time, "v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2})


def noise_record(path, last_hz, density=1e-12):
    frequency = np.logspace(3, math.log10(last_hz), 60)
    write_raw(path, {"frequency": frequency, "inoise_spectrum": np.full(frequency.size, density)},
              plotname=NOISE_PLOT)


def bench_folder(run, bench, corner, cells=EXTRACTED):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def one_pole_core(amplifier_pf):
    """A core whose only pole is G_f (G_o + g_m) / (C_in (G_o + G_f)), with 1 pF of photodiode in C_in."""
    return model.Core(r_f=10e3, c_f=0.0, g_m=4e-3, r_o=5e3, c_in=(1.0 + amplifier_pf) * 1e-12, c_out=0.0)


def one_pole_hz(core, photodiode_pf):
    """-3 dB point against the level at 1 MHz: 1 + (f/p)^2 = 2 (1 + (1 MHz/p)^2)."""
    g_f, g_o = 1 / core.r_f, 1 / core.r_o
    c_in = core.c_in + (photodiode_pf - 1.0) * 1e-12
    pole = g_f * (g_o + core.g_m) / (c_in * (g_o + g_f)) / (2 * math.pi)
    return pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2)


def saved_model(corner):
    """model.json as the model bench writes it; slow has the larger amplifier capacitance."""
    core = one_pole_core(1.0 if corner == "slow" else 0.5)
    noise = {"flicker": 0.0, "excess": 0.0, "voltage": 0.0}
    return {"channel": {"ranges": {"sens": {"core": asdict(core), "noise": noise},
                                   "over": {"core": asdict(replace(core, r_f=2e3)), "noise": noise}},
                        "postamp": {"gain": 2.0, "pole_hz": 1e15}, "outbuf": {"gain": 0.9, "pole_hz": 1e15},
                        "postamp_noise": {"flicker": 0.0, "white": 0.0},
                        "outbuf_noise": {"flicker": 0.0, "white": 0.0}, "celsius": 27.0},
            "figures": {key: {"tt": 2.0, "slow": 1.0, "fast": 3.0}[corner] for key, _, _ in datasheet.MODEL_FIGURES},
            "ambient": {label: {"g_int": ALR_G_INT[label], "c_int": ALR_C_INT, "g_src": 0.0} for label in ALR_G_INT}}


# A made-up ALR: an integrator switched by ten with the range, and an inp source of square law
# I = K (V_ON - V_G)^2, whose g_m at a current I is 2 sqrt(K I).
ALR_G_INT = {"sens": 1e-9, "over": 1e-8}
ALR_C_INT = 40e-12
SOURCE_K, SOURCE_ON_V = 1e-3, 1.0


def source_sweep(path):
    gate = np.arange(0.0, 1.4 + 1e-9, 2e-3)
    current = SOURCE_K * np.clip(SOURCE_ON_V - gate, 0.0, None) ** 2
    write_raw(path, {"v(v-sweep)": gate, "v(gq)": gate, "i(vinp)": current}, plotname="DC transfer characteristic")


def source_gm(ambient_ua):
    return 2 * math.sqrt(SOURCE_K * ambient_ua * 1e-6)


def high_pass_record(path, corner_hz, level=20e3):
    """One-pole high-pass of the given corner as a differential AC output."""
    frequency = np.logspace(1, 7, 241)
    ratio = 1j * frequency / corner_hz
    output = level * ratio / (1 + ratio)
    write_raw(path, {"frequency": frequency, "v(outp)": output / 2, "v(outn)": -output / 2})


def fhp_hz(corner, label, ambient_ua):
    """The high-pass corner that the made-up transistor runs give: 1 kHz per 10 uA, higher at fast."""
    return (1.2 if corner == "fast" else 1.0) * 100.0 * ambient_ua * (1.1 if label == "over" else 1.0)


def ambient_step_record(path, label):
    time = np.linspace(0, 10e-3, 1001)
    after = time >= 8e-3 - 1e-9
    ambient = np.where(after, 50e-6, 0.0)
    output = np.where(after, (0.6 if label == "sens" else 0.1) * np.exp(-np.clip(time - 8e-3, 0, None) / 2e-4), 0.0)
    write_raw(path, {"time": time, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, "i(vpd)": ambient})


@pytest.fixture
def run(tmp_path, cases):
    """A signoff run folder with the benches' raw files taken from tests/cases.

    tt and fast carry the first-order networks and the 20 kOhm noise; slow has the
    peaking network in the overload range, an HD2 of 2 % and the 2 kOhm noise.
    """
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "report.json").write_text("{}\n")

    for corner in datasheet.CORNERS:
        ac = bench_folder(folder, "ac", corner)
        copy_case(cases / "rc_sens.raw", ac, "ac_sens.raw")
        copy_case(cases / ("rlc_peak.raw" if corner == "slow" else "rc_over.raw"), ac, "ac_over.raw")

        thd = bench_folder(folder, "thd", corner)
        if corner == "slow":
            sine_record(thd / "thd.raw", 0.02)
        else:
            copy_case(cases / "thd_sine.raw", thd, "thd.raw")

        noise = bench_folder(folder, "noise", corner)
        copy_case(cases / ("noise_2k.raw" if corner == "slow" else "noise_20k.raw"), noise, "noise.raw")

        model_folder = bench_folder(folder, "model", corner)
        (model_folder / "model.json").write_text(json.dumps(saved_model(corner)))
        source_sweep(model_folder / "model_alr_source.raw")

        fhp = bench_folder(folder, "alr_fhp", corner)
        for label in datasheet.RANGES:
            for ambient in AMBIENTS_UA:
                high_pass_record(fhp / f"alr_fhp_{label}_{ambient}.raw", fhp_hz(corner, label, ambient))

    step = bench_folder(folder, "alr_step", "tt")
    for label in datasheet.RANGES:
        ambient_step_record(step / f"alr_step_{label}.raw", label)

    pulse = bench_folder(folder, "pulse", "tt")
    copy_case(cases / "pulse_a.raw", pulse, "pulse_sens.raw")
    copy_case(cases / "pulse_b.raw", pulse, "pulse_over.raw")

    for number in range(1, STEP_SAMPLES + 1):
        bench_folder(folder, "ac", f"tt_sample_{number}")
    shutil.copyfile(DECKS / "values.csv", folder / "spec" / "values.csv")
    return folder


@pytest.fixture
def sources(run, tmp_path):
    return datasheet.last_run(run, tmp_path / "compression.txt")


COMPRESSION = {
    "tt": {"points": [(50.0, 66.2, 0.05), (150.0, 66.0, 0.3), (300.0, 65.0, 1.4)], "full_scale_ua": 250.0},
    "slow": {"points": [(50.0, 67.4, 0.1), (300.0, 65.2, 2.3)], "full_scale_ua": None},
}


@pytest.fixture
def compression_module(monkeypatch):
    """A stand-in for metia.records.compression whose read_record returns a given dict."""
    module = types.ModuleType("metia.records.compression")
    module.curves = COMPRESSION
    module.read_record = lambda path: module.curves
    monkeypatch.setitem(sys.modules, "metia.records.compression", module)
    return module


def png_description(path):
    with Image.open(path) as image:
        assert image.format == "PNG" and image.size == (640, 400)
        return image.info.get("Description", "")


# TRANSIMPEDANCE

@pytest.mark.parametrize("name, resistance, capacitance", [
    ("rc_sens.raw", 20e3, 79.577e-15),
    ("rc_over.raw", 2e3, 1.3263e-12),
])
def test_transimpedance_one_pole(cases, name, resistance, capacitance):
    frequency, level, reference, bandwidth = datasheet.transimpedance(cases, name)
    expected_bandwidth, corner = rc_bandwidth(resistance, capacitance)
    flat = 20 * math.log10(resistance)
    assert level[0] == pytest.approx(flat, abs=0.005)
    assert reference == pytest.approx(flat - 10 * math.log10(1 + (1e6 / corner) ** 2), abs=0.005)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3)
    at_corner = np.interp(math.log10(corner), np.log10(frequency), level)
    assert at_corner == pytest.approx(flat - 3.0103, abs=0.01)


def test_transimpedance_by_corner_and_range(sources):
    curves, caption = datasheet.transimpedance_data(sources)
    assert set(curves) == set(datasheet.CORNERS)
    for corner in datasheet.CORNERS:
        assert curves[corner]["sens"][2] == pytest.approx(86.02, abs=0.01)
    assert curves["tt"]["over"][2] == pytest.approx(curves["fast"]["over"][2], abs=1e-9)
    assert curves["tt"]["over"][2] == pytest.approx(66.0, abs=0.05)

    # the peaking network sits in slow's overload range only
    assert curves["slow"]["over"][3] > 1.5 * curves["tt"]["over"][3]
    assert "extracted TIA core" in caption and "ac bench at tt, slow and fast" in caption


def test_core_netlist_named(run, sources):
    (run / "spec" / "ac" / "slow" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(DatasheetError, match="different core netlists"):
        datasheet.transimpedance_data(sources)
    for corner in datasheet.CORNERS:
        (run / "spec" / "ac" / corner / "cells.spice").write_text(SCHEMATIC)
    _, caption = datasheet.transimpedance_data(sources)
    assert "schematic TIA core" in caption
    (run / "spec" / "ac" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.transimpedance_data(sources)


# PULSE

def test_pulse_sign_and_ranges(sources):
    records, caption = datasheet.pulse_data(sources)
    for label, ratio, current in (("sens", 20e3, -10.1e-6), ("over", -2e3, 100.1e-6)):
        time, output, photocurrent = records[label]
        index = np.searchsorted(time, 16e-6)
        assert photocurrent[index] == pytest.approx(current, rel=1e-3)
        assert output[index] / photocurrent[index] == pytest.approx(ratio, rel=1e-3)
    assert "pulse bench at tt" in caption


# THD

def test_harmonics_known(cases):
    orders, level, thd_pct = datasheet.harmonics_dbc(cases, "thd_sine.raw")
    assert list(orders) == list(range(2, 11))
    assert level[0] == pytest.approx(-40.0, abs=0.05)
    assert level[1] == pytest.approx(20 * math.log10(0.003), abs=0.05)
    assert level[3] == pytest.approx(-60.0, abs=0.1)
    assert thd_pct == pytest.approx(1.0488, rel=2e-3)


def test_harmonics_by_corner(sources):
    spectra, _ = datasheet.harmonics_data(sources)
    assert spectra["tt"][0][0] == 2
    assert spectra["tt"][1][0] == pytest.approx(-40.0, abs=0.05)
    assert spectra["fast"][1][0] == pytest.approx(-40.0, abs=0.05)
    assert spectra["slow"][1][0] == pytest.approx(20 * math.log10(0.02), abs=0.05)
    assert spectra["slow"][2] == pytest.approx(2.0, rel=2e-3)


def test_harmonics_short_record(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    write_raw(tmp_path / "thd.raw", {"time": time, "v(outp)": np.sin(OMEGA * time), "v(outn)": 0 * time})
    with pytest.raises(MeasureError, match="cycles"):
        datasheet.harmonics_dbc(tmp_path)


# NOISE

@pytest.mark.parametrize("name, resistance", [("noise_20k.raw", 20e3), ("noise_2k.raw", 2e3)])
def test_noise_density_resistor(cases, name, resistance):
    frequency, density = datasheet.noise_density(cases, name)
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(44.668e6, rel=1e-4)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * ROOM_K / resistance), rel=1e-3)


def test_noise_by_corner(sources):
    spectra, caption = datasheet.noise_data(sources)
    assert spectra["tt"][1][0] == pytest.approx(0.9104e-12, rel=1e-3)
    assert spectra["slow"][1][0] == pytest.approx(2.879e-12, rel=1e-3)
    assert caption.endswith("sweep ends at 44.7 MHz")


@pytest.mark.parametrize("short", ["tt", "fast"])
def test_noise_sweep_end_is_the_shortest(run, sources, short):
    for corner in ("tt", "fast"):
        noise_record(run / "spec" / "noise" / corner / "noise.raw", 30e6 if corner == short else 45e6)
    _, caption = datasheet.noise_data(sources)
    assert caption.endswith("sweep ends at 30.0 MHz")


def test_noise_negative_density(tmp_path):
    frequency = np.logspace(3, 7, 20)
    density = np.full(20, 1e-12)
    density[5] = -1e-12
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "inoise_spectrum": density}, plotname=NOISE_PLOT)
    with pytest.raises(MeasureError, match="negative"):
        datasheet.noise_density(tmp_path)


def test_noise_without_input_spectrum(tmp_path):
    frequency = np.logspace(3, 7, 20)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "onoise_spectrum": np.full(20, 1e-8)},
              plotname=NOISE_PLOT)
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        datasheet.noise_density(tmp_path)


# STEP

def test_step_samples_in_sample_order():
    rows = datasheet.read_values(DECKS / "values.csv")
    samples = datasheet.mismatch_samples(rows, "step")
    expected = [step_value(number) for number in range(1, STEP_SAMPLES + 1)]
    assert samples == pytest.approx(expected, abs=1e-9)
    assert min(samples) == pytest.approx(19.91) and max(samples) == pytest.approx(20.02)


def test_step_samples_reversed_listing(tmp_path):
    lines = (DECKS / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    samples = datasheet.mismatch_samples(datasheet.read_values(tmp_path / "values.csv"), "step")
    assert samples == pytest.approx([step_value(number) for number in range(1, STEP_SAMPLES + 1)], abs=1e-9)


def test_step_data(sources):
    samples, caption = datasheet.step_data(sources)
    assert len(samples) == STEP_SAMPLES
    assert samples[1] == pytest.approx(19.91) and samples[10] == pytest.approx(20.02)
    assert "ac bench at tt" in caption and "12 mismatch samples" in caption


def test_rows_keep_quoted_fields_and_empty_units():
    rows = datasheet.read_values(DECKS / "values.csv")
    assert ("offset", "tt, sigma of 12 samples", 4.0423, "mV", "schematic") in rows
    assert ("bw_ratio", "tt", 1.23751, "", "schematic") in rows
    with pytest.raises(DatasheetError, match="no mismatch samples"):
        datasheet.mismatch_samples(rows, "offset")


GARBLED_VALUES = {
    "header": ("row,where,value,unit,netlist", "row,where,value,unit"),
    "value": ("step,tt sample 4,19.92,dB,schematic", "step,tt sample 4,19.92 dB,dB,schematic"),
    "fields": ("step,tt sample 4,19.92,dB,schematic", "step,tt sample 4,19.92"),
    "nan": ("step,tt sample 4,19.92,dB,schematic", "step,tt sample 4,nan,dB,schematic"),
    "twice": ("step,tt sample 4,19.92,dB,schematic", "step,tt sample 3,19.92,dB,schematic"),
    "gap": ("step,tt sample 4,19.92,dB,schematic", "step,tt sample 40,19.92,dB,schematic"),
}


@pytest.mark.parametrize("fault", list(GARBLED_VALUES))
def test_garbled_values(tmp_path, fault):
    old, new = GARBLED_VALUES[fault]
    text = (DECKS / "values.csv").read_text()
    assert old in text
    (tmp_path / "values.csv").write_text(text.replace(old, new))
    with pytest.raises(DatasheetError):
        datasheet.mismatch_samples(datasheet.read_values(tmp_path / "values.csv"), "step")


def test_missing_and_empty_values(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.read_values(tmp_path / "values.csv")


# COMPRESSION

def test_compression_module_missing(sources, monkeypatch):
    monkeypatch.setitem(sys.modules, "metia.records.compression", None)
    with pytest.raises(DatasheetError, match="metia.records.compression"):
        datasheet.compression_data(sources)


def test_compression_record_missing(sources, compression_module):
    with pytest.raises(DatasheetError, match="no compression record"):
        datasheet.compression_data(sources)


def test_compression_record_read(sources, compression_module):
    sources.compression.write_text("record\n")
    curves, caption = datasheet.compression_data(sources)
    assert curves is COMPRESSION
    assert caption.endswith("corners tt, slow")


@pytest.mark.parametrize("curves", [
    {},
    {"tt": {"points": [], "full_scale_ua": None}},
    {"tt": {"points": [(50.0, 66.2)], "full_scale_ua": None}},
    {"tt": {"points": [50.0, 66.2, 0.1], "full_scale_ua": None}},
    {"tt": {"points": [(50.0, "66.2 dBOhm", 0.1)], "full_scale_ua": None}},
    {"tt": {"points": [(50.0, 66.2, 0.1)], "full_scale_ua": "250 uA"}},
    {"tt": {"points": [(50.0, 66.2, 0.1)], "full_scale_ua": float("nan")}},
    {"tt": [(50.0, 66.2, 0.1)]},
])
def test_compression_record_garbled(sources, compression_module, curves):
    sources.compression.write_text("record\n")
    compression_module.curves = curves
    with pytest.raises(DatasheetError):
        datasheet.compression_data(sources)


def test_compression_reader_error(sources, compression_module):
    sources.compression.write_text("record\n")

    def refuse(path):
        raise ValueError("line 3: no peak current")

    compression_module.read_record = refuse
    with pytest.raises(DatasheetError, match="no peak current"):
        datasheet.compression_data(sources)


def test_compression_plot_written(tmp_path):
    path = datasheet.plot_compression(COMPRESSION, tmp_path / "compression.png", "Source: test")
    assert "make datasheet" in png_description(path)


# MODEL

def test_photodiode_bandwidth_of_one_pole(sources):
    channels, netlist = datasheet.model_channels(sources)
    assert netlist == "extracted"
    curves = datasheet.photodiode_bandwidth(channels)
    for corner, amplifier_pf in (("tt", 0.5), ("slow", 1.0)):
        expected = [one_pole_hz(one_pole_core(amplifier_pf), value) for value in datasheet.PHOTODIODE_PF]
        assert curves[corner]["sens"] == pytest.approx(expected, rel=1e-4)
    assert np.all(curves["slow"]["sens"] < curves["tt"]["sens"])
    assert np.all(curves["tt"]["over"] > curves["tt"]["sens"])


@pytest.mark.parametrize("content", ["", "{}", '{"channel": {"ranges": {}}}'])
def test_garbled_model_fails(run, sources, content):
    (run / "spec" / "model" / "fast" / "model.json").write_text(content)
    with pytest.raises(datasheet.DatasheetError, match="model.json"):
        datasheet.model_channels(sources)


def test_missing_model_fails(run, sources):
    (run / "spec" / "model" / "tt" / "model.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="model.json"):
        datasheet.model_channels(sources)


# AMBIENT-LIGHT REJECTION

def test_model_high_pass_is_the_loop_equation(run):
    """f_HP = Z(0) g_m,int g_m,src / (2 pi C_int), with g_m,src read off the square-law sweep."""
    folder = run / "spec" / "model" / "tt"
    channel = model.channel_from_saved(json.loads((folder / "model.json").read_text()))
    curves = datasheet.model_high_pass(folder, ambients_ua=[5, 50, 120])
    for label in datasheet.RANGES:
        z0 = abs(complex(channel.z(label, model.HIGH_PASS_Z_HZ)))
        wanted = [z0 * ALR_G_INT[label] * source_gm(ambient) / (2 * math.pi * ALR_C_INT) for ambient in (5, 50, 120)]
        assert curves[label] == pytest.approx(wanted, rel=0.02)


def test_model_high_pass_needs_the_loop(run):
    folder = run / "spec" / "model" / "slow"
    saved = json.loads((folder / "model.json").read_text())
    del saved["ambient"]["over"]
    (folder / "model.json").write_text(json.dumps(saved))
    with pytest.raises(DatasheetError, match="model.json"):
        datasheet.model_high_pass(folder)


def test_model_high_pass_outside_the_sweep(run):
    with pytest.raises(DatasheetError, match="source at 2000 uA"):
        datasheet.model_high_pass(run / "spec" / "model" / "tt", ambients_ua=[50, 2000])


def test_model_high_pass_without_the_sweep(run):
    (run / "spec" / "model" / "fast" / "model_alr_source.raw").unlink()
    with pytest.raises(RawFileError, match="model_alr_source.raw"):
        datasheet.model_high_pass(run / "spec" / "model" / "fast")


def test_high_pass_data_by_corner_range_and_ambient(sources):
    curves, caption = datasheet.high_pass_data(sources)
    assert sorted(curves) == sorted(datasheet.CORNERS)
    for corner, curve in curves.items():
        for label in datasheet.RANGES:
            measured = curve["transistors"][label]
            assert sorted(measured) == sorted(AMBIENTS_UA)
            for ambient, value in measured.items():
                assert value == pytest.approx(fhp_hz(corner, label, ambient), rel=0.01)
            assert curve["model"][label].shape == datasheet.AMBIENT_UA.shape
    assert "alr_fhp bench at tt, slow and fast" in caption and "extracted TIA core" in caption


def test_ambient_step_record_sign_and_units(sources):
    records, caption = datasheet.ambient_step_data(sources)
    for label, peak in (("sens", 0.6), ("over", 0.1)):
        time, output, ambient = records[label]
        assert output.max() == pytest.approx(peak, rel=0.02)
        assert ambient.max() == pytest.approx(50e-6)
        assert time[np.argmax(output)] == pytest.approx(8e-3, abs=2e-5)
    assert "alr_step bench at tt" in caption


def test_high_pass_plot_written(sources, tmp_path):
    curves, caption = datasheet.high_pass_data(sources)
    path = datasheet.plot_high_pass(curves, tmp_path / "alr_high_pass.png", caption)
    assert "alr_fhp" in png_description(path)


# ELECTRICAL CHARACTERISTICS

@pytest.fixture(autouse=True)
def datasheet_copy(tmp_path, monkeypatch):
    """main() rewrites the table of a copy, never the project's datasheet."""
    path = tmp_path / "datasheet.md"
    path.write_text(f"# metia\n\nbefore\n{datasheet.TABLE_BEGIN}\nold\n{datasheet.TABLE_END}\nafter\n")
    monkeypatch.setattr(datasheet, "DATASHEET", path)
    return path


CORNER_VALUES = {"tt": 2.0, "slow": 1.0, "fast": 3.0}


def complete_run(run, tmp_path, compression_module):
    """Every row of both configurations at three corners, so that the table can be built."""
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    for spec in datasheet.spec_rows(datasheet.CONFIGS["metia"]):
        if spec["name"] != datasheet.STEP_ROW:
            lines += [f"{spec['name']},{corner},{value},{spec.get('unit', '')},schematic"
                      for corner, value in CORNER_VALUES.items()]
    values.write_text("\n".join(lines) + "\n")
    for bench in ("idle", "stab", "model", "headroom", "alr_step", "alr_fhp", "alr_stab", "alr_noise", "alr_mismatch",
                  "clamp", "clamp_probe"):
        if not (run / "spec" / bench / "tt").is_dir():
            bench_folder(run, bench, "tt")
    bench_folder(run, "startup", "tt", cells="* The cells of bench startup\n.subckt metia_bias vdd vss\n.ends\n")

    core_run = tmp_path / "core_run"
    (core_run / "spec").mkdir(parents=True)
    (core_run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"zt_over_core,{corner},{60 + value},dBOhm,layout\n" for corner, value in CORNER_VALUES.items()))
    compression_module.curves = {f"{corner}_{name}": {"points": [(50.0, 66.0, 0.1)], "full_scale_ua": scale * value}
                                 for corner, value in CORNER_VALUES.items() for name, scale in (("over", 100), ("sens", 10))}
    (tmp_path / "compression.txt").write_text("record\n")
    return core_run


@pytest.mark.parametrize("values", [[("tt", 2.0), ("slow", 1.0), ("fast", 3.0)],
                                    [("fast", 3.0), ("slow", 1.0), ("tt", 2.0)],
                                    [("slow", 3.0), ("tt", 2.0), ("fast", 1.0)]])
def test_spread_in_any_order(values):
    assert datasheet.spread(values) == (1.0, 2.0, 3.0)


def test_spread_of_samples_and_sigma():
    samples = [(f"tt sample {number}", value) for number, value in enumerate([20.1, 19.9, 20.0], start=1)]
    assert datasheet.spread(samples) == (19.9, 20.0, 20.1)
    assert datasheet.spread([("tt, sigma of 30 samples", 4.0)]) == (4.0, 4.0, 4.0)
    assert datasheet.spread([("slow", 4.0)]) == (4.0, None, 4.0)


def test_limit_and_condition_texts():
    assert datasheet.limit_text({"min": 19.6, "max": 20.4}) == "19.6 to 20.4"
    assert datasheet.limit_text({"min": 80, "stretch": True}) == "at least 80 (stretch)"
    assert datasheet.limit_text({"max": 2.0}) == "at most 2"
    assert datasheet.conditions_text({"at": {"vdd": 1.08, "temp": 85}}) == "1.08 V, 85 C"
    assert datasheet.conditions_text({"corners": ["tt"]}) == "tt only"
    assert datasheet.conditions_text({"at": {"vdd": [1.08, 1.32], "temp": [-40, 85]}}) == "1.08 and 1.32 V, -40 and 85 C"


def test_table_of_every_row(run, tmp_path, compression_module):
    core_run = complete_run(run, tmp_path, compression_module)
    rows = datasheet.characteristic_rows({"metia": run, "metia_tia_core": core_run}, tmp_path / "compression.txt")
    specs = datasheet.spec_rows(datasheet.CONFIGS["metia"]) + datasheet.spec_rows(datasheet.CONFIGS["metia_tia_core"])
    assert len(rows) == len(specs) + len(datasheet.MODEL_FIGURES) + 2
    by_parameter = {row.parameter: row for row in rows}
    power = next(row for row in rows if row.unit == "mW")
    assert (power.least, power.typical, power.greatest) == (1.0, 2.0, 3.0)
    assert by_parameter[specs[-1]["about"]].source == "extracted core alone, core bench"
    assert by_parameter[specs[-1]["about"]].typical == pytest.approx(62.0)
    assert rows[-2].source == "extracted core, make compression" and rows[-2].greatest == 300.0
    assert rows[-1].parameter.startswith("sensitive range full scale") and rows[-1].greatest == 30.0
    startup = next(row for row in rows if row.source.endswith("startup bench"))
    assert startup.source.startswith("schematic")
    assert any(row.source == "model, model bench" for row in rows)


def test_table_row_without_value_fails(run, tmp_path, compression_module):
    core_run = complete_run(run, tmp_path, compression_module)
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("power,")))
    with pytest.raises(DatasheetError, match="row power has no value"):
        datasheet.characteristic_rows({"metia": run, "metia_tia_core": core_run}, tmp_path / "compression.txt")


def test_table_without_full_scale_fails(run, tmp_path, compression_module):
    core_run = complete_run(run, tmp_path, compression_module)
    compression_module.curves["slow_over"]["full_scale_ua"] = None
    with pytest.raises(DatasheetError, match="no full scale for slow_over"):
        datasheet.characteristic_rows({"metia": run, "metia_tia_core": core_run}, tmp_path / "compression.txt")


def test_table_replaces_only_its_section(datasheet_copy):
    datasheet.write_characteristics(datasheet_copy, datasheet.characteristics_table([], "2026-01-01"))
    text = datasheet_copy.read_text()
    assert text.startswith("# metia\n\nbefore\n") and text.endswith("after\n")
    assert "old" not in text and "2026-01-01" in text


@pytest.mark.parametrize("content", ["no markers\n", f"{datasheet.TABLE_END}\n{datasheet.TABLE_BEGIN}\n",
                                     f"{datasheet.TABLE_BEGIN}\n{datasheet.TABLE_BEGIN}\n{datasheet.TABLE_END}\n"])
def test_table_needs_one_pair_of_markers(datasheet_copy, content):
    datasheet_copy.write_text(content)
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.write_characteristics(datasheet_copy, "table")


# WHOLE DATASHEET

def test_datasheet_written(run, tmp_path, compression_module, capsys, datasheet_copy):
    core_run = complete_run(run, tmp_path, compression_module)
    record = tmp_path / "compression.txt"
    output = tmp_path / "datasheet"
    code = datasheet.main(["--run", str(run), "--compression", str(record), "--output", str(output),
                           "--core-run", str(core_run)])
    assert code == 0, capsys.readouterr().err
    assert "| Parameter |" in datasheet_copy.read_text()
    names = sorted(path.name for path in output.iterdir())
    assert names == sorted(name for name, _, _ in datasheet.PLOTS)
    for path in output.iterdir():
        description = png_description(path)
        assert description.startswith("Generated by make datasheet")
        assert "Source:" in description
        assert path.stat().st_size < 60_000


def test_datasheet_fails_without_compression(run, tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "metia.records.compression", None)
    output = tmp_path / "datasheet"
    code = datasheet.main(["--run", str(run), "--compression", str(tmp_path / "none.txt"), "--output", str(output)])
    error = capsys.readouterr().err
    assert code == 1
    assert "compression.png" in error and "metia.records.compression" in error
    assert not (output / "compression.png").exists()
    assert (output / "transimpedance.png").exists()


@pytest.mark.parametrize("path", [
    "spec/ac/fast/ac_over.raw",
    "spec/pulse/tt/pulse_sens.raw",
    "spec/thd/slow/thd.raw",
    "spec/noise/tt/noise.raw",
    "spec/alr_fhp/fast/alr_fhp_over_50.raw",
    "spec/alr_step/tt/alr_step_sens.raw",
    "spec/model/slow/model_alr_source.raw",
])
def test_datasheet_fails_on_bad_raw(run, tmp_path, compression_module, capsys, path):
    record = tmp_path / "compression.txt"
    record.write_text("record\n")
    arguments = ["--run", str(run), "--compression", str(record), "--output", str(tmp_path / "datasheet")]
    corrupt(run / path)
    assert datasheet.main(arguments) == 1
    assert run.joinpath(path).name in capsys.readouterr().err
    (run / path).unlink()
    assert datasheet.main(arguments) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_datasheet_fails_on_missing_bench_and_run(run, tmp_path, compression_module, capsys):
    shutil.rmtree(run / "spec" / "ac" / "tt_sample_7")
    assert datasheet.main(["--run", str(run), "--output", str(tmp_path / "datasheet")]) == 1
    assert "no ac run at tt_sample_7" in capsys.readouterr().err
    (run / "report.json").unlink()
    assert datasheet.main(["--run", str(run), "--output", str(tmp_path / "datasheet")]) == 1
    assert "no signoff run" in capsys.readouterr().err


def test_raw_errors_are_raw_file_errors(tmp_path):
    with pytest.raises(RawFileError):
        datasheet.noise_density(tmp_path)


# LIMITS

def test_spec_limits(tmp_path):
    assert datasheet.spec_limit("step", "min") == 19.6
    assert datasheet.spec_limit("step", "max") == 20.4
    assert datasheet.spec_limit("bw_over", "min") == 50
    with pytest.raises(DatasheetError, match="has no max"):
        datasheet.spec_limit("bw_sens", "max")
    with pytest.raises(DatasheetError, match="no row"):
        datasheet.spec_limit("bandwidth", "min")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.spec_limit("step", "min", tmp_path / "missing.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = step\n")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.spec_limit("step", "min", tmp_path / "garbled.toml")
