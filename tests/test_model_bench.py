import json
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import DECKS, core_z_matrix, write_raw
from metia import model, model_bench

CELLS = (DECKS / "model_cells.spice").read_text()
FREQUENCY = np.geomspace(10e3, 1e9, 121)
NOISE_FREQUENCY = np.geomspace(1e3, 50e6, 48)
CORES = {
    "sens": model.Core(r_f=12.9e3, c_f=84e-15, g_m=5.05e-3, r_o=2.93e3, c_in=1.5e-12, c_out=0.61e-12),
    "over": model.Core(r_f=2.34e3, c_f=125e-15, g_m=1.35e-3, r_o=2.1e3, c_in=1.2e-12, c_out=0.67e-12),
}
POSTAMP = model.Stage(gain=1.98, pole_hz=480e6)
OUTBUF = model.Stage(gain=0.87, pole_hz=1.5e9)
NOISE_PLOT = "Noise Spectral Density Curves"
DC_PLOT = "DC transfer characteristic"
AMBIENT_LOOPS = {
    "sens": model.AmbientLoop(g_int=4.3e-8, c_int=39.6e-12, g_src=0.72e-3),
    "over": model.AmbientLoop(g_int=4.0e-7, c_int=39.6e-12, g_src=0.72e-3),
}
ALR_FREQUENCY = np.geomspace(1, 100e3, 51)


# KIT AND NETLIST

def fake_kit(root, rppd=True):
    models = Path(root) / model_bench.KIT_MODELS
    models.mkdir(parents=True)
    (models / model_bench.MOS_MISMATCH).write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.004\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.002\n.param sg13g2_lv_pmos_factuo_mm  = 0.003\n")
    body = ".subckt rppd 1 2 bn\n+smm_rsh=1.5 ; relative standard deviation for rsh [%]\n.ends rppd\n" if rppd else ""
    (models / model_bench.RESISTOR_MISMATCH).write_text(
        ".subckt rhigh 1 2 bn\n+smm_rsh=9.9\n.ends rhigh\n" + body)
    return root


def test_kit_figures_are_read_per_device(tmp_path):
    nmos, pmos, resistor = model_bench.kit_mismatch(fake_kit(tmp_path))
    assert (nmos.vt, nmos.beta, pmos.vt, pmos.beta) == (0.004, 0.005, 0.002, 0.003)
    assert resistor == pytest.approx(0.015)


def test_kit_without_rppd_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="rppd"):
        model_bench.kit_mismatch(fake_kit(tmp_path, rppd=False))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_mismatch(tmp_path / "nokit")


@pytest.mark.parametrize("text, value", [("120u", 120e-6), ("0.5e-6", 0.5e-6), ("4e-6", 4e-6),
                                         ("3meg", 3e6), ("10f", 10e-15), ("2", 2.0)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("12x")


def test_fingers_of_a_drawn_pair_add_up_whichever_way_round():
    fingers = model_bench.role_fingers(CELLS, "core_pair")
    assert sorted(name for name, _, _ in fingers) == ["x5", "x6"]
    assert sum(width for _, width, _ in fingers) == pytest.approx(20e-6)
    assert fingers[0][2] == pytest.approx(0.5e-6)


def test_roles_pick_the_p_side_only():
    assert [name for name, _, _ in model_bench.role_fingers(CELLS, "core_load")] == ["x1", "x2"]
    assert [name for name, _, _ in model_bench.role_fingers(CELLS, "core_tail")] == ["x11"]
    assert [name for name, _, _ in model_bench.role_fingers(CELLS, "postamp_pair")] == ["xm1"]
    assert [name for name, _, _ in model_bench.role_fingers(CELLS, "sink")] == ["xm3"]


def test_missing_role_fails():
    with pytest.raises(model_bench.BenchError, match="no sg13_lv_pmos"):
        model_bench.role_fingers(CELLS.replace("pb vdd vdd sg13_lv_pmos", "pb vdd vdd sg13_lv_nmos"), "postamp_bleed")


def test_fingers_of_unequal_length_fail():
    with pytest.raises(model_bench.BenchError, match="unequal length"):
        model_bench.role_fingers(CELLS.replace("X6 outp inp sp vss sg13_lv_nmos w=10u l=0.5u",
                                               "X6 outp inp sp vss sg13_lv_nmos w=10u l=0.6u"), "core_pair")


def test_resistor_sizes():
    assert model_bench.resistor_size(CELLS, "metia_postamp", ("vdd", "outp")) == pytest.approx((4e-6, 17.2e-6))
    assert model_bench.resistor_size(CELLS, "metia_postamp", ("sn", "sp")) == pytest.approx((4e-6, 8.4e-6))
    with pytest.raises(model_bench.BenchError):
        model_bench.resistor_size(CELLS, "metia_postamp", ("vdd", "sp"))


def test_probes_go_to_their_decks():
    found = model_bench.probes(CELLS)
    assert "@n.xcore.x5.nsg13_lv_nmos[gm]" in found["core"]
    assert "@n.xpa.xmp2.nsg13_lv_pmos[ids]" in found["postamp"]
    assert "@n.xbuf.xm3.nsg13_lv_nmos[gm]" in found["outbuf"]
    assert not any("xcore" in probe for probe in found["postamp"] + found["outbuf"])


# OP FILES

def test_op_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(cop) = 8.080900e-01\n@n.xcore.x1.nsg13_lv_pmos[gm] = 1.682e-04\n")
    values = model_bench.read_op(path, ["v(cop)", "@n.xcore.x1.nsg13_lv_pmos[gm]"])
    assert values["v(cop)"] == pytest.approx(0.80809)


@pytest.mark.parametrize("text, message", [
    ("v(cop) = 0.8\n", "missing"),
    ("v(cop) = 0.8\nv(con) = 0.8\nv(con) = 0.8\n", "twice"),
    ("v(cop) = 0.8\nv(con) = nan\n", "unparsed"),
    ("v(cop) = 0.8\nError: no such vector\n", "unparsed"),
])
def test_bad_op_files_fail(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_op(path, ["v(cop)", "v(con)"])


def test_missing_op_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_op(tmp_path / "op.txt", ["v(cop)"])


# NGSPICE LOGS

def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nOSDI(debug) n.xpa.xrs.nr1: WARNING: V(i1,c) voltage\n")
    model_bench.check_log(log)


@pytest.mark.parametrize("line", [" Reference value :  1.00000e+03Error: no such plot named noise1",
                                  "Error during 'write': no writable vector found.",
                                  "Warning from checkvalid: vector inoise_spectrum is not available"])
def test_log_with_an_error_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Doing analysis\n{line}\nNote: Simulation executed\n")
    with pytest.raises(model_bench.BenchError, match="ngspice reported"):
        model_bench.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(tmp_path / "run.log")


# SWEEPS AND WORST

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_half_sweep_takes_the_driven_branch(sign):
    x = np.linspace(-1, 1, 21)
    y = 2 * x + 0.1 * x ** 2
    branch_x, branch_y = model_bench.half_sweep(x, y, sign)
    assert branch_x[0] == 0 and np.all(np.diff(branch_x) > 0)
    assert branch_y[-1] == pytest.approx(sign * (2 * sign + 0.1))


def test_half_sweep_without_zero_fails():
    with pytest.raises(model_bench.BenchError, match="through 0"):
        model_bench.half_sweep(np.linspace(0.05, 1, 20), np.linspace(0.05, 1, 20), 1.0)


@pytest.mark.parametrize("errors", [{"a": 0.2, "b": -0.4}, {"a": -0.4, "b": 0.2}])
def test_worst_error_is_the_largest_magnitude(errors):
    assert model_bench.worst_error(errors) == pytest.approx(0.4)


def test_no_error_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error({})


# THE MODEL FROM BLOCK RESULTS

def op_lines(path, values):
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def device_op(deck, g_m, i_d):
    return {name: (g_m if name.endswith("[gm]") else i_d) for name in model_bench.probes(CELLS)[deck]}


def known_z(name, frequency):
    return CORES[name].z(frequency) * POSTAMP.h(frequency) * OUTBUF.h(frequency)


def write_ambient(work, source_scale=1.0, swap_ranges=False):
    """ALR block results of a known loop, and the channel's closed-loop AC at the ambient."""
    gate = np.linspace(0.0, 1.4, 701)
    # square law whose slope at 50 uA is g_src times source_scale
    g_src = AMBIENT_LOOPS["sens"].g_src * source_scale
    overdrive = np.clip(0.9 - gate, 0, None)
    k = g_src ** 2 / (4 * model.AMBIENT)
    write_raw(work / "model_alr_source.raw", {"v-sweep": gate, "v(gq)": gate, "i(vinp)": k * overdrive ** 2},
              plotname=DC_PLOT)
    drives = ("over", "sens") if swap_ranges else ("sens", "over")
    for name, source in zip(("sens", "over"), drives):
        write_raw(work / f"model_alr_drive_{name}.raw", {
            "frequency": ALR_FREQUENCY.astype(complex),
            "i(vgp)": np.full(ALR_FREQUENCY.size, AMBIENT_LOOPS[source].g_int, dtype=complex)})
    write_raw(work / "model_alr_cap_sens.raw", {
        "frequency": ALR_FREQUENCY.astype(complex),
        "i(vgp)": 2j * math.pi * ALR_FREQUENCY * AMBIENT_LOOPS["sens"].c_int})

    frequency = np.geomspace(10, 10e6, 121)
    for name, loop in AMBIENT_LOOPS.items():
        corner = loop.high_pass_hz(complex(known_z(name, model.HIGH_PASS_Z_HZ)))
        s_over = 1j * frequency / corner
        write_raw(work / f"alr_fhp_{name}_50.raw", {"frequency": frequency.astype(complex),
                                                    "v(outp)": known_z(name, frequency) * s_over / (1 + s_over),
                                                    "v(outn)": np.zeros(frequency.size, dtype=complex)})


def write_blocks(work, channel_scale=1.0, swap_ranges=False):
    """Block results of a known channel, and the channel's AC scaled by channel_scale."""
    work = Path(work)
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    for name, core in CORES.items():
        matrix = core_z_matrix(core, FREQUENCY)
        write_raw(work / f"model_core_in_{name}.raw", {
            "frequency": FREQUENCY.astype(complex), "v(inp)": matrix[:, 0, 0], "v(inn)": zero,
            "v(cop)": matrix[:, 1, 0], "v(con)": zero})
        write_raw(work / f"model_core_out_{name}.raw", {
            "frequency": FREQUENCY.astype(complex), "v(inp)": matrix[:, 0, 1], "v(inn)": zero,
            "v(cop)": matrix[:, 1, 1], "v(con)": zero})
        noise = model.CoreNoise(flicker=5e-20, excess=1e-25, voltage=1e-17)
        write_raw(work / f"model_core_noise_{name}.raw", {
            "frequency": NOISE_FREQUENCY, "inoise_spectrum": np.sqrt(noise.density(core, NOISE_FREQUENCY, 27.0))},
                  plotname=NOISE_PLOT)
        op_lines(work / f"model_core_op_{name}.txt",
                 {"v(cop)": 0.808, "v(con)": 0.808, **device_op("core", 2.5e-3, 1.6e-4)})

    ones = np.ones(FREQUENCY.size, dtype=complex)
    write_raw(work / "model_postamp_in.raw", {
        "frequency": FREQUENCY.astype(complex), "v(cop)": ones, "v(con)": zero,
        "v(pop)": POSTAMP.h(FREQUENCY), "v(pon)": zero})
    write_raw(work / "model_outbuf_in.raw", {
        "frequency": FREQUENCY.astype(complex), "v(pop)": ones, "v(pon)": zero,
        "v(outp)": OUTBUF.h(FREQUENCY), "v(outn)": zero})
    for stem, white in (("postamp", 5e-17), ("outbuf", 5e-18)):
        write_raw(work / f"model_{stem}_noise.raw", {
            "frequency": NOISE_FREQUENCY,
            "inoise_spectrum": np.sqrt(model.VoltageNoise(1e-13, white).density(NOISE_FREQUENCY))},
                  plotname=NOISE_PLOT)
    postamp_op = device_op("postamp", 5.6e-3, 4e-4)
    postamp_op.update({name: 1e-4 for name in postamp_op if "xmp" in name and name.endswith("[ids]")})
    op_lines(work / "model_postamp_op.txt", {"v(pop)": 0.88, "v(pon)": 0.88, **postamp_op})
    op_lines(work / "model_outbuf_op.txt", {"v(outp)": 0.55, "v(outn)": 0.55, **device_op("outbuf", 5e-3, 4e-4)})

    # DC transfers: a core that folds at 300 uA, a soft post amplifier, linear followers
    current = np.linspace(0, 600e-6, 121)
    core_dc = np.where(current < 300e-6, 1183.0 * current, 0.355 - 1500.0 * (current - 300e-6))
    write_raw(work / "model_core_dc_over.raw", {"i-sweep": current, "v(cop)": 0.808 + core_dc / 2,
                                                "v(con)": 0.808 - core_dc / 2}, plotname=DC_PLOT)
    write_raw(work / "model_core_dc_sens.raw", {"i-sweep": current / 10, "v(cop)": 0.808 + core_dc / 2,
                                                "v(con)": 0.808 - core_dc / 2}, plotname=DC_PLOT)
    drive = np.linspace(-0.8, 0.8, 161)
    postamp_dc = model.Compression(1.98, 0.62, 2.4).y(drive)
    write_raw(work / "model_postamp_dc.raw", {"v-sweep": drive, "v(cop)": 0.808 + drive / 2,
                                              "v(con)": 0.808 - drive / 2, "v(pop)": 0.88 + postamp_dc / 2,
                                              "v(pon)": 0.88 - postamp_dc / 2}, plotname=DC_PLOT)
    drive = np.linspace(-1.2, 1.2, 241)
    write_raw(work / "model_outbuf_dc.raw", {"v-sweep": drive, "v(pop)": 0.88 + drive / 2,
                                             "v(pon)": 0.88 - drive / 2, "v(outp)": 0.55 + 0.435 * drive,
                                             "v(outn)": 0.55 - 0.435 * drive}, plotname=DC_PLOT)

    # the channel: the product of the blocks, up to channel_scale
    names = ("over", "sens") if swap_ranges else ("sens", "over")
    channel_frequency = np.geomspace(100e3, 3e9, 186)
    for name, source in zip(("sens", "over"), names):
        z = CORES[source].z(channel_frequency) * POSTAMP.h(channel_frequency) * OUTBUF.h(channel_frequency)
        write_raw(work / f"ac_{name}.raw", {"frequency": channel_frequency.astype(complex),
                                            "v(outp)": channel_scale * z,
                                            "v(outn)": np.zeros(channel_frequency.size, dtype=complex)})
    write_ambient(work)
    return work


def build(work, tmp_path):
    return model_bench.build(Path(work), CELLS, 27.0, 1.2, fake_kit(tmp_path / "kit"))


def test_model_of_a_known_channel_has_no_error(tmp_path):
    figures = build(write_blocks(tmp_path), tmp_path)
    assert figures["zt_err_db"] < 0.005                # the channel's sweep is interpolated at 50 MHz
    for name, core in CORES.items():
        expected = 20 * math.log10(abs(complex(core.z(1e6) * POSTAMP.h(1e6) * OUTBUF.h(1e6))))
        assert figures[f"zt_{name}_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["zt_sens_db"] - figures["zt_over_db"] == pytest.approx(20.0, abs=0.3)
    saved = json.loads((tmp_path / "model.json").read_text())
    assert saved["channel"]["ranges"]["over"]["core"]["r_f"] == pytest.approx(2.34e3, rel=1e-6)


def test_factor_two_in_the_channel_shows_as_6_db(tmp_path):
    figures = build(write_blocks(tmp_path, channel_scale=2.0), tmp_path)
    assert figures["zt_err_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_swapped_ranges_show(tmp_path):
    figures = build(write_blocks(tmp_path, swap_ranges=True), tmp_path)
    assert figures["zt_err_db"] > 15


def test_full_scale_stops_before_the_core_folds(tmp_path):
    figures = build(write_blocks(tmp_path), tmp_path)
    assert 150 < figures["full_scale_ua"] < 310
    assert figures["full_scale_sens_ua"] == pytest.approx(figures["full_scale_ua"] / 10, rel=1e-3)


def test_known_ambient_loop_has_no_high_pass_error(tmp_path):
    figures = build(write_blocks(tmp_path), tmp_path)
    assert abs(figures["fhp_err_pct"]) < 1.0
    for name, loop in AMBIENT_LOOPS.items():
        expected = loop.high_pass_hz(complex(known_z(name, model.HIGH_PASS_Z_HZ))) / 1e3
        assert figures[f"fhp_{name}_khz"] == pytest.approx(expected, rel=0.01)
    saved = json.loads((tmp_path / "model.json").read_text())
    assert saved["ambient"]["over"]["g_int"] == pytest.approx(4.0e-7, rel=1e-6)
    assert saved["ambient"]["sens"]["c_int"] == pytest.approx(39.6e-12, rel=1e-3)


def test_source_factor_two_shows_in_the_high_pass(tmp_path):
    work = write_blocks(tmp_path)
    write_ambient(work, source_scale=2.0)
    figures = build(work, tmp_path)
    assert figures["fhp_err_pct"] == pytest.approx(100.0, rel=0.02)
    assert figures["fhp_sens_err_pct"] > 0 and figures["fhp_over_err_pct"] > 0


def test_swapped_ambient_ranges_show(tmp_path):
    work = write_blocks(tmp_path)
    write_ambient(work, swap_ranges=True)
    figures = build(work, tmp_path)
    assert figures["fhp_over_err_pct"] < -80 and figures["fhp_sens_err_pct"] > 500


def test_missing_ambient_result_fails(tmp_path):
    work = write_blocks(tmp_path)
    (work / "model_alr_cap_sens.raw").unlink()
    with pytest.raises(model_bench.RawFileError):
        build(work, tmp_path)


def test_vdd_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.08\n")
    assert model_bench.vdd_of(header) == 1.08
    header.write_text(".temp 27\n")
    with pytest.raises(model_bench.BenchError, match="vdd"):
        model_bench.vdd_of(header)


def test_missing_block_result_fails(tmp_path):
    work = write_blocks(tmp_path)
    (work / "model_postamp_in.raw").unlink()
    with pytest.raises(Exception) as error:
        build(work, tmp_path)
    assert isinstance(error.value, (model_bench.BenchError, model_bench.RawFileError))


def test_garbled_block_result_fails(tmp_path):
    work = write_blocks(tmp_path)
    path = work / "model_core_out_over.raw"
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(model_bench.RawFileError):
        build(work, tmp_path)


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT"):
        monkeypatch.setenv(key, "1")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_block_run_fails(monkeypatch, tmp_path, capsys):
    # ngspice cannot read a missing header, so the first block run fails and so must the bench
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    for key, value in {"SIGNOFF_HEADER": str(tmp_path / "nowhere.spice"), "SIGNOFF_NETLIST": str(cells),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
                       "PDK_ROOT": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    assert model_bench.main() == 1
    assert "model_bench" in capsys.readouterr().err
