import math

import numpy as np
import pytest

from helpers import corrupt, run_main, two_pole, two_pole_margin, write_loop, write_raw
from metia import alr_stab_bench
from metia.loop_break import open_alr_loop
from metia.post import alr_fhp, alr_stab, alr_step


# STEP TRANSIENT

SWITCH_ON = 10e-6
EDGES = (8e-3, 9.2e-3)
STOP = 10.2e-3

# per range: reference, output offset when alr rises and its time constant, output right after
# each step, settle level at 50 and 100 uA, time constant, ALR supply current and bias current
SENS = dict(reference=1e-3, kick=17e-3, rise=1e-3, jump=0.6, level50=3e-3, level100=5e-3, tau=100e-6,
            supply=-9e-6, bias=20e-6)
OVER = dict(reference=-2e-3, kick=-25e-3, rise=0.2e-3, jump=0.2, level50=0.5e-3, level100=-4e-3, tau=30e-6,
            supply=-16e-6, bias=20e-6)


def expected_start(case):
    """Time after alr rises until the output stays within 10 mV of the reference."""
    return case["rise"] * math.log(abs(case["kick"]) / 10e-3)


def expected_settle(case):
    """Time after the first step until the decay stays within 10 mV of the reference."""
    start = case["jump"] - case["reference"]
    final = case["level50"] - case["reference"]
    return case["tau"] * math.log((start - final) / (10e-3 - final))


def step_record(case, drift=0.0):
    # 20 ns steps over the ambient, 200 ns before it
    time = np.concatenate([np.linspace(0, EDGES[0], 40001)[:-1], np.linspace(EDGES[0], STOP, 110001)])
    current = np.where(time < EDGES[0], 0.0, np.where(time < EDGES[1], 50e-6, 100e-6))
    enable = np.clip((time - SWITCH_ON) / 100e-9, 0, 1) * 1.2
    output = np.full(time.size, case["reference"])
    starting = (time >= SWITCH_ON) & (time < EDGES[0])
    output[starting] += case["kick"] * np.exp(-(time[starting] - SWITCH_ON) / case["rise"])
    first = (time >= EDGES[0]) & (time < EDGES[1])
    output[first] = case["level50"] + (case["jump"] - case["level50"]) * np.exp(-(time[first] - EDGES[0]) / case["tau"])
    second = time >= EDGES[1]
    output[second] = case["level100"] + (case["jump"] - case["level100"]) * np.exp(-(time[second] - EDGES[1]) / case["tau"])
    output[time >= SWITCH_ON] += drift
    return {"time": time, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, "i(vpd)": current,
            "v(vdda)": np.full(time.size, 1.2), "i(valrdd)": np.full(time.size, case["supply"]),
            "i(vib)": np.full(time.size, case["bias"]), "v(alr)": enable}


def off_record(case):
    time = np.linspace(0, 20e-6, 201)
    return {"time": time, "v(outp)": 0.6 + case["reference"] / 2 + 0 * time, "v(outn)": 0.6 - case["reference"] / 2 + 0 * time}


def step_folder(directory, sens=SENS, over=OVER, drift=0.0):
    for label, case in (("sens", sens), ("over", over)):
        write_raw(directory / f"alr_step_{label}.raw", step_record(case, drift))
        write_raw(directory / f"alr_off_{label}.raw", off_record(case))
    return directory


def test_step_known_response(tmp_path, capsys):
    code, figures, _ = run_main(alr_step, [step_folder(tmp_path)], capsys)
    assert code == 0
    for label, case in (("sens", SENS), ("over", OVER)):
        assert figures[f"start_{label}_us"] == pytest.approx(expected_start(case) * 1e6, abs=0.5)
        assert figures[f"settle_{label}_us"] == pytest.approx(expected_settle(case) * 1e6, abs=0.2)
        # the tail of the decay is still about 0.05 mV in the last tenth of each level
        assert figures[f"res50_{label}_mv"] == pytest.approx((case["level50"] - case["reference"]) * 1e3, abs=0.1)
        assert figures[f"res100_{label}_mv"] == pytest.approx((case["level100"] - case["reference"]) * 1e3, abs=0.1)
        assert figures[f"v0_{label}_mv"] == pytest.approx(case["reference"] * 1e3, abs=1e-6)
        assert figures[f"power_{label}_mw"] == pytest.approx(1.2 * (case["bias"] - case["supply"]) * 1e3, rel=1e-9)
    assert figures["alr_power_mw"] == pytest.approx(1.2 * 36e-6 * 1e3, rel=1e-9)


def test_step_swapped_ranges(tmp_path, capsys):
    code, figures, _ = run_main(alr_step, [step_folder(tmp_path, sens=OVER, over=SENS)], capsys)
    assert code == 0
    assert figures["settle_over_us"] == pytest.approx(expected_settle(SENS) * 1e6, abs=0.2)
    assert figures["start_sens_us"] == pytest.approx(expected_start(OVER) * 1e6, abs=0.5)
    assert figures["res100_sens_mv"] == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_step_power_is_the_larger_range(tmp_path, capsys, order):
    low, high = dict(SENS, supply=-5e-6), dict(OVER, supply=-60e-6)
    cases = (low, high) if order else (high, low)
    code, figures, _ = run_main(alr_step, [step_folder(tmp_path, *cases)], capsys)
    assert code == 0
    assert figures["alr_power_mw"] == pytest.approx(1.2 * 80e-6 * 1e3, rel=1e-9)


def test_step_latched_loop_reads_far_off(tmp_path, capsys):
    # a wrong-way loop sits at a rail with or without ambient: only the ALR-off reference shows it
    folder = step_folder(tmp_path, drift=-0.5)
    code, figures, _ = run_main(alr_step, [folder], capsys)
    assert code == 0
    assert figures["res100_sens_mv"] == pytest.approx((SENS["level100"] - SENS["reference"] - 0.5) * 1e3, abs=0.1)
    assert figures["settle_sens_us"] > 1000
    # and it never starts: the whole wait before the ambient reads as its start
    wait = (EDGES[0] - SWITCH_ON) * (1 - 0.02)
    assert figures["start_sens_us"] == pytest.approx(wait * 1e6, abs=1)


def test_step_slow_start_reads_its_tail(tmp_path, capsys):
    slow = dict(SENS, rise=2e-3)
    code, figures, _ = run_main(alr_step, [step_folder(tmp_path, sens=slow)], capsys)
    assert code == 0
    assert figures["start_sens_us"] == pytest.approx(expected_start(slow) * 1e6, abs=0.5)
    assert figures["start_over_us"] == pytest.approx(expected_start(OVER) * 1e6, abs=0.5)


@pytest.mark.parametrize("level, message", [(1.2, "starts with alr"), (0.0, "alr never exceeds")])
def test_step_without_alr_edge_fails(tmp_path, capsys, level, message):
    step_folder(tmp_path)
    record = step_record(OVER)
    record["v(alr)"] = np.full(record["time"].size, level)
    write_raw(tmp_path / "alr_step_over.raw", record)
    code, figures, error = run_main(alr_step, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert message in error


def test_step_without_ambient_fails(tmp_path, capsys):
    step_folder(tmp_path)
    record = step_record(SENS)
    record["i(vpd)"] = 0 * record["i(vpd)"]
    write_raw(tmp_path / "alr_step_sens.raw", record)
    code, figures, error = run_main(alr_step, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "no ambient" in error


def test_step_unequal_ambient_levels_fail(tmp_path, capsys):
    step_folder(tmp_path)
    record = step_record(SENS)
    record["i(vpd)"] = np.where(record["time"] < EDGES[0], 0.0, np.where(record["time"] < EDGES[1], 30e-6, 100e-6))
    write_raw(tmp_path / "alr_step_sens.raw", record)
    code, figures, error = run_main(alr_step, [tmp_path], capsys)
    assert code != 0 and "not half" in error


@pytest.mark.parametrize("name", ["alr_step_over.raw", "alr_off_sens.raw"])
def test_step_missing_and_corrupt(tmp_path, capsys, name):
    step_folder(tmp_path)
    corrupt(tmp_path / name)
    code, figures, _ = run_main(alr_step, [tmp_path], capsys)
    assert code != 0 and figures == {}
    (tmp_path / name).unlink()
    code, figures, error = run_main(alr_step, [tmp_path], capsys)
    assert code != 0 and "no such raw file" in error


# HIGH-PASS CORNER

CORNERS = {"sens": {10: 850.0, 50: 2500.0, 100: 3600.0}, "over": {10: 800.0, 50: 2400.0, 100: 3700.0}}


def high_pass(corner, transimpedance=20e3, bandwidth=80e6):
    frequency = np.logspace(1, 7, 121)
    s = 1j * frequency
    response = transimpedance * (s / corner) / (1 + s / corner) / (1 + s / bandwidth)
    return frequency, response


def expected_corner(corner, bandwidth=80e6):
    """-3 dB point under the 1 MHz level, on a fine grid."""
    frequency = np.logspace(1, 6, 500001)
    s = 1j * frequency
    level = 20 * np.log10(np.abs((s / corner) / (1 + s / corner) / (1 + s / bandwidth)))
    reference = 20 * np.log10(abs((1e6j / corner) / (1 + 1e6j / corner) / (1 + 1e6j / bandwidth)))
    return frequency[np.nonzero(level < reference - 3)[0][-1]]


def flat(transimpedance, bandwidth=80e6):
    frequency = np.logspace(1, 7, 121)
    return frequency, transimpedance / (1 + 1j * frequency / bandwidth)


def write_response(path, frequency, response):
    write_raw(path, {"frequency": frequency.astype(complex), "v(outp)": response / 2, "v(outn)": -response / 2})


def fhp_folder(directory, corners=CORNERS, gains=None):
    for label, table in corners.items():
        nominal = 20e3 if label == "sens" else 2e3
        write_response(directory / f"alr_fhp_{label}_off.raw", *flat(nominal))
        for ambient, corner in table.items():
            gain = nominal * (gains or {}).get((label, ambient), 1.0)
            write_response(directory / f"alr_fhp_{label}_{ambient}.raw", *high_pass(corner, gain))
    return directory


def level_at_reference(transimpedance, corner=None, bandwidth=80e6):
    s = 1e6j
    response = transimpedance / (1 + s / bandwidth)
    if corner is not None:
        response *= (s / corner) / (1 + s / corner)
    return 20 * np.log10(abs(response))


def test_fhp_known_corners(tmp_path, capsys):
    code, figures, _ = run_main(alr_fhp, [fhp_folder(tmp_path)], capsys)
    assert code == 0
    for label, table in CORNERS.items():
        for ambient, corner in table.items():
            assert figures[f"fhp_{label}_{ambient}_khz"] == pytest.approx(expected_corner(corner) / 1e3, rel=2e-3)
    assert figures["fhp_sens_max_khz"] == pytest.approx(expected_corner(3600.0) / 1e3, rel=2e-3)
    assert figures["fhp_over_min_khz"] == pytest.approx(expected_corner(800.0) / 1e3, rel=2e-3)


def test_fhp_transimpedance_with_ambient(tmp_path, capsys):
    gains = {("sens", 100): 10 ** (-0.85 / 20), ("over", 10): 10 ** (0.3 / 20)}
    code, figures, _ = run_main(alr_fhp, [fhp_folder(tmp_path, gains=gains)], capsys)
    assert code == 0
    assert figures["zt_sens_off_dbohm"] == pytest.approx(level_at_reference(20e3), abs=1e-3)
    low = level_at_reference(20e3 * gains[("sens", 100)], 3600.0)
    assert figures["zt_sens_100_dbohm"] == pytest.approx(low, abs=1e-3)
    assert figures["zt_sens_amb_min_dbohm"] == pytest.approx(low, abs=1e-3)
    assert figures["zt_sens_amb_change_db"] == pytest.approx(level_at_reference(20e3) - low, abs=1e-3)
    high = level_at_reference(2e3 * gains[("over", 10)], 800.0)
    assert figures["zt_over_amb_max_dbohm"] == pytest.approx(high, abs=1e-3)
    assert figures["zt_over_amb_change_db"] == pytest.approx(high - level_at_reference(2e3), abs=1e-3)


def test_fhp_transimpedance_swapped_ranges(tmp_path, capsys):
    fhp_folder(tmp_path)
    sens = tmp_path / "alr_fhp_sens_off.raw"
    over = tmp_path / "alr_fhp_over_off.raw"
    swap = tmp_path / "swap.raw"
    sens.rename(swap)
    over.rename(sens)
    swap.rename(over)
    code, figures, _ = run_main(alr_fhp, [tmp_path], capsys)
    assert code == 0
    assert figures["zt_sens_amb_change_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["zt_over_off_dbohm"] == pytest.approx(level_at_reference(20e3), abs=1e-3)


def test_fhp_missing_reference_fails(tmp_path, capsys):
    fhp_folder(tmp_path)
    (tmp_path / "alr_fhp_over_off.raw").unlink()
    code, figures, _ = run_main(alr_fhp, [tmp_path], capsys)
    assert code != 0 and figures == {}


@pytest.mark.parametrize("order", [0, 1])
def test_fhp_largest_corner_in_either_order(tmp_path, capsys, order):
    table = {10: 4500.0, 50: 2000.0, 100: 3000.0} if order else {10: 900.0, 50: 2000.0, 100: 4500.0}
    code, figures, _ = run_main(alr_fhp, [fhp_folder(tmp_path, {"sens": table, "over": CORNERS["over"]})], capsys)
    assert code == 0
    assert figures["fhp_sens_max_khz"] == pytest.approx(expected_corner(4500.0) / 1e3, rel=2e-3)


def test_fhp_swapped_ranges(tmp_path, capsys):
    code, figures, _ = run_main(alr_fhp, [fhp_folder(tmp_path, {"sens": CORNERS["over"], "over": CORNERS["sens"]})],
                                capsys)
    assert code == 0
    assert figures["fhp_over_max_khz"] == pytest.approx(expected_corner(3600.0) / 1e3, rel=2e-3)
    assert figures["fhp_sens_max_khz"] == pytest.approx(expected_corner(3700.0) / 1e3, rel=2e-3)


def test_fhp_without_high_pass_fails(tmp_path, capsys):
    fhp_folder(tmp_path)
    frequency = np.logspace(1, 7, 121)
    flat = 20e3 / (1 + 1j * frequency / 80e6)
    write_raw(tmp_path / "alr_fhp_over_50.raw",
              {"frequency": frequency.astype(complex), "v(outp)": flat / 2, "v(outn)": -flat / 2})
    code, figures, error = run_main(alr_fhp, [tmp_path], capsys)
    assert code != 0 and "no high-pass corner" in error


def test_fhp_missing_and_corrupt(tmp_path, capsys):
    fhp_folder(tmp_path)
    corrupt(tmp_path / "alr_fhp_sens_100.raw")
    code, figures, _ = run_main(alr_fhp, [tmp_path], capsys)
    assert code != 0 and figures == {}
    (tmp_path / "alr_fhp_sens_100.raw").unlink()
    code, figures, _ = run_main(alr_fhp, [tmp_path], capsys)
    assert code != 0 and figures == {}


# LOOP GAIN

FREQUENCY = np.logspace(0, 8, 401)


def margin(gain, first_pole, second_pole):
    # write_loop breaks the loop between equal impedances, so the loop gain is half the forward gain
    return two_pole_margin(gain / 2, first_pole, second_pole)


def alr_loops(directory, sens=(2e4, 0.2, 4e4), over=(2e4, 0.2, 1e4)):
    write_loop(directory / "alr_loop_sens.raw", FREQUENCY, two_pole(FREQUENCY, *sens))
    write_loop(directory / "alr_loop_over.raw", FREQUENCY, two_pole(FREQUENCY, *over))
    return directory


def test_stab_known_margins(tmp_path, capsys):
    code, figures, _ = run_main(alr_stab, [alr_loops(tmp_path)], capsys)
    assert code == 0
    sens_unity, sens_margin = margin(2e4, 0.2, 4e4)
    over_unity, over_margin = margin(2e4, 0.2, 1e4)
    assert figures["pm_alr_sens_deg"] == pytest.approx(sens_margin, abs=0.05)
    assert figures["pm_alr_over_deg"] == pytest.approx(over_margin, abs=0.05)
    assert figures["fu_alr_sens_khz"] == pytest.approx(sens_unity / 1e3, rel=2e-3)
    assert figures["t0_alr_sens_db"] == pytest.approx(20 * math.log10(abs(two_pole(1.0, 1e4, 0.2, 4e4))), abs=0.01)


def test_stab_swapped_ranges(tmp_path, capsys):
    code, figures, _ = run_main(alr_stab, [alr_loops(tmp_path, sens=(2e4, 0.2, 1e4), over=(2e4, 0.2, 4e4))], capsys)
    assert code == 0
    assert figures["pm_alr_sens_deg"] == pytest.approx(margin(2e4, 0.2, 1e4)[1], abs=0.05)
    assert figures["pm_alr_over_deg"] == pytest.approx(margin(2e4, 0.2, 4e4)[1], abs=0.05)


def test_stab_wrong_sign_fails(tmp_path, capsys):
    alr_loops(tmp_path, over=(-2e4, 0.2, 4e4))
    code, figures, error = run_main(alr_stab, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "no negative feedback" in error


def test_stab_missing_and_corrupt(tmp_path, capsys):
    alr_loops(tmp_path)
    corrupt(tmp_path / "alr_loop_sens.raw")
    code, figures, _ = run_main(alr_stab, [tmp_path], capsys)
    assert code != 0 and figures == {}
    (tmp_path / "alr_loop_sens.raw").unlink()
    code, figures, _ = run_main(alr_stab, [tmp_path], capsys)
    assert code != 0 and figures == {}


# LOOP BREAK AND COMMAND BENCH

ALR = """.subckt metia_alr vdd vss outp outn inp inn alr range ib
XMSP inp gp vdd vdd sg13_lv_pmos w=60u l=0.6u ng=6 m=1
XMSN inn gn vdd vdd sg13_lv_pmos w=60u l=0.6u ng=6 m=1
XMPR gn gp vdd vdd sg13_lv_pmos w=3.5u l=0.6u ng=1 m=1
.ends
"""


def test_alr_source_gate_moves_to_new_port():
    text = open_alr_loop(".subckt metia_bias vdd vss\n.ends\n" + ALR)
    assert ".subckt metia_alr_loop vdd vss outp outn inp inn alr range ib gp gq" in text
    assert "XMSP inp gq vdd vdd" in text
    assert "XMPR gn gp vdd vdd" in text
    assert "XMSN inn gn vdd vdd" in text
    assert "metia_bias" not in text.split("\n", 1)[1]


@pytest.mark.parametrize("netlist, message", [
    (".subckt metia_bias vdd vss\n.ends\n", "not found"),
    (ALR.replace("XMSP inp gp", "XMSP inp gx"), "found 0"),
    (ALR.replace("XMPR gn gp", "XMSP2 inp gp"), "found 2"),
])
def test_alr_loop_break_refuses(netlist, message):
    with pytest.raises(ValueError, match=message):
        open_alr_loop(netlist)


def test_alr_stab_bench_writes_loop_and_deck(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(ALR)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(alr_stab_bench.run_loop_bench.__globals__["subprocess"], "run",
                        lambda *a, **k: type("Done", (), {"returncode": 1, "stdout": "", "stderr": "boom"})())
    assert alr_stab_bench.main() == 1
    assert "XMSP inp gq vdd vdd" in (tmp_path / "metia_alr_loop.spice").read_text()
    deck = (tmp_path / "alr_stab.sp").read_text().splitlines()
    assert deck[0].startswith("metia alr_stab")
    assert deck[3] == f".include {tmp_path / 'metia_alr_loop.spice'}"


def test_alr_stab_bench_without_alr_fails(monkeypatch, tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt metia_bias vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert alr_stab_bench.main() == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "alr_stab.sp").exists()
