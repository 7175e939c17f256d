import math

import numpy as np
import pytest

from helpers import (FIGURE, copy_case, corrupt, rc_bandwidth, run_cli, run_main, two_pole, two_pole_margin,
                     write_loop, write_raw)
from metia.post import ac, pulse, stab, thd
from metia.rawfile import read_raw


# AC

SENS_BW, SENS_CORNER = rc_bandwidth(20e3, 79.577e-15)
OVER_BW, OVER_CORNER = rc_bandwidth(2e3, 1.3263e-12)


def ac_folder(cases, directory, sens="rc_sens.raw", over="rc_over.raw"):
    copy_case(cases / sens, directory, "ac_sens.raw")
    copy_case(cases / over, directory, "ac_over.raw")
    return directory


@pytest.mark.parametrize("sens", ["rc_sens.raw", "rc_sens_ascii.raw"])
def test_ac_first_order(tmp_path, capsys, sens, cases):
    code, figures, _ = run_main(ac, [ac_folder(cases, tmp_path, sens=sens)], capsys)
    assert code == 0
    sens_db = 20 * math.log10(20e3 / math.hypot(1, 1e6 / SENS_CORNER))
    over_db = 20 * math.log10(2e3 / math.hypot(1, 1e6 / OVER_CORNER))
    assert figures["zt_sens_dbohm"] == pytest.approx(sens_db, abs=0.005)
    assert figures["zt_over_dbohm"] == pytest.approx(over_db, abs=0.005)
    assert figures["bw_sens_mhz"] == pytest.approx(SENS_BW / 1e6, rel=2e-3)
    assert figures["bw_over_mhz"] == pytest.approx(OVER_BW / 1e6, rel=2e-3)
    assert figures["bw_ratio"] == pytest.approx(SENS_BW / OVER_BW, rel=4e-3)
    assert figures["step_db"] == pytest.approx(sens_db - over_db, abs=0.01)
    assert figures["peak_sens_db"] == 0
    assert figures["peak_over_db"] == 0


def test_ac_swapped_ranges(tmp_path, capsys, cases):
    folder = ac_folder(cases, tmp_path, sens="rc_over.raw", over="rc_sens.raw")
    code, figures, _ = run_main(ac, [folder], capsys)
    assert code == 0
    assert figures["step_db"] == pytest.approx(-20, abs=0.01)
    assert figures["zt_sens_dbohm"] == pytest.approx(66.02, abs=0.01)
    assert figures["bw_sens_mhz"] == pytest.approx(OVER_BW / 1e6, rel=2e-3)
    assert figures["bw_ratio"] == pytest.approx(SENS_BW / OVER_BW, rel=4e-3)


def test_ac_peaking(tmp_path, capsys, cases):
    code, figures, _ = run_main(ac, [ac_folder(cases, tmp_path, over="rlc_peak.raw")], capsys)
    assert code == 0

    # (R + sL) in parallel with 1/sC, evaluated densely
    frequency = np.logspace(6, 10, 400001)
    s = 2j * np.pi * frequency
    impedance = (2e3 + s * 2.533e-6) / (1 + s * 2e3 * 1e-12 + s * s * 2.533e-6 * 1e-12)
    level = 20 * np.log10(np.abs(impedance))
    bandwidth = frequency[np.argmax(level < level[0] - 3)]
    assert figures["peak_over_db"] == pytest.approx(np.max(level) - level[0], abs=0.02)
    assert figures["peak_over_db"] > 1
    assert figures["bw_over_mhz"] == pytest.approx(bandwidth / 1e6, rel=2e-3)
    assert figures["bw_ratio"] == pytest.approx(bandwidth / SENS_BW, rel=4e-3)


def sliced(source, destination, low, high):
    frequency, vectors = read_raw(source)
    keep = (frequency >= low) & (frequency <= high)
    write_raw(destination, {"frequency": frequency[keep].astype(complex),
                            "v(outp)": vectors["v(outp)"][keep], "v(outn)": vectors["v(outn)"][keep]})


def test_ac_corner_beyond_sweep(tmp_path, capsys, cases):
    ac_folder(cases, tmp_path)
    sliced(cases / "rc_sens.raw", tmp_path / "ac_sens.raw", 1e4, 50e6)
    code, figures, error = run_main(ac, [tmp_path], capsys)
    assert code != 0
    assert figures == {}
    assert "ac_sens.raw" in error and "stays above" in error


def test_ac_sweep_above_reference(tmp_path, capsys, cases):
    ac_folder(cases, tmp_path)
    sliced(cases / "rc_over.raw", tmp_path / "ac_over.raw", 2e6, 1e10)
    code, figures, error = run_main(ac, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "outside the sweep" in error


def test_ac_missing_vector(tmp_path, capsys, cases):
    ac_folder(cases, tmp_path)
    frequency, vectors = read_raw(cases / "rc_over.raw")
    write_raw(tmp_path / "ac_over.raw", {"frequency": frequency.astype(complex),
                                         "v(outp)": vectors["v(outp)"]})
    code, figures, error = run_main(ac, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "v(outn)" in error


@pytest.mark.parametrize("name", ["ac_sens.raw", "ac_over.raw"])
def test_ac_missing_and_corrupt(tmp_path, capsys, name, cases):
    ac_folder(cases, tmp_path)
    corrupt(tmp_path / name)
    code, figures, error = run_main(ac, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error
    (tmp_path / name).unlink()
    code, figures, error = run_main(ac, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error


# THD

def test_thd_ngspice_sine(tmp_path, capsys, cases):
    copy_case(cases / "thd_sine.raw", tmp_path, "thd.raw")
    code, figures, _ = run_main(thd, [tmp_path, "--freq", "1e6", "--cycles", "4"], capsys)
    assert code == 0
    assert figures["fund_mv"] == pytest.approx(100, rel=1e-4)
    assert figures["hd2_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["hd3_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["thd_pct"] == pytest.approx(math.sqrt(1 + 0.3 ** 2 + 0.1 ** 2), abs=1e-3)


def test_thd_non_uniform_steps(tmp_path, capsys):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-9, 5e-9, 3000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 6e-6]
    omega = 2 * np.pi * 2e6
    difference = (0.4 * np.sin(omega * time + 1.0) + 0.002 * np.sin(2 * omega * time - 0.3)
                  + 0.008 * np.cos(3 * omega * time) + 0.004 * np.sin(10 * omega * time)
                  + 0.001 * np.sin(11 * omega * time))
    common = 0.6 + 0.05 * np.sin(3 * omega * time)
    write_raw(tmp_path / "thd.raw", {"time": time, "v(outp)": common + difference / 2,
                                     "v(outn)": common - difference / 2})
    code, figures, _ = run_main(thd, [tmp_path, "--freq", "2e6", "--cycles", "8"], capsys)
    assert code == 0
    assert figures["fund_mv"] == pytest.approx(400, rel=1e-4)
    assert figures["hd2_pct"] == pytest.approx(0.5, abs=2e-3)
    assert figures["hd3_pct"] == pytest.approx(2.0, abs=2e-3)
    # the 11th harmonic is outside the sum
    assert figures["thd_pct"] == pytest.approx(math.sqrt(0.5 ** 2 + 2 ** 2 + 1), abs=2e-3)


def test_thd_short_record(tmp_path, capsys, cases):
    copy_case(cases / "thd_sine.raw", tmp_path, "thd.raw")
    code, figures, error = run_main(thd, [tmp_path, "--freq", "1e6", "--cycles", "9"], capsys)
    assert code != 0 and figures == {}
    assert "9 needed" in error


def test_thd_missing_and_corrupt(tmp_path, capsys, cases):
    code, figures, error = run_main(thd, [tmp_path], capsys)
    assert code != 0 and figures == {} and "thd.raw" in error
    copy_case(cases / "thd_sine.raw", tmp_path, "thd.raw")
    corrupt(tmp_path / "thd.raw")
    code, figures, error = run_main(thd, [tmp_path], capsys)
    assert code != 0 and figures == {} and "thd.raw" in error


# PULSE

def test_pulse_ngspice(tmp_path, capsys, cases):
    copy_case(cases / "pulse_a.raw", tmp_path, "pulse_sens.raw")
    copy_case(cases / "pulse_b.raw", tmp_path, "pulse_over.raw")
    code, figures, _ = run_main(pulse, [tmp_path], capsys)
    assert code == 0
    assert list(figures) == ["zt_err_db", "zt_sens_p1_ohm", "zt_sens_p2_ohm",
                             "zt_over_p1_ohm", "zt_over_p2_ohm"]
    for name in ["zt_sens_p1_ohm", "zt_sens_p2_ohm"]:
        assert figures[name] == pytest.approx(20e3, rel=2e-3)
    for name in ["zt_over_p1_ohm", "zt_over_p2_ohm"]:
        assert figures[name] == pytest.approx(2e3, rel=2e-3)
    assert figures["zt_err_db"] < 0.02


def test_pulse_swapped_ranges(tmp_path, capsys, cases):
    copy_case(cases / "pulse_b.raw", tmp_path, "pulse_sens.raw")
    copy_case(cases / "pulse_a.raw", tmp_path, "pulse_over.raw")
    code, figures, _ = run_main(pulse, [tmp_path], capsys)
    assert code == 0
    assert figures["zt_err_db"] == pytest.approx(20, abs=0.02)


def write_pulses(path, gains, unit, sign=1):
    """Pulses of 1x and 5x unit; each has its own transimpedance in gains."""
    time = np.linspace(0, 24e-6, 6001)
    current = np.full(time.size, 0.05 * unit)
    output = np.full(time.size, 0.6)
    for (start, stop), size, gain in zip([(3e-6, 8e-6), (14e-6, 19e-6)], [1, 5], gains):
        shape = np.clip((time - start) / 4e-9, 0, 1) - np.clip((time - stop) / 4e-9, 0, 1)
        current += size * unit * shape
        output -= gain * size * unit * shape
    write_raw(path, {"time": time, "v(outp)": output / 2, "v(outn)": -output / 2,
                     "i(vpd)": sign * current})


@pytest.mark.parametrize("sens_gains, over_gains, worst", [
    ((21e3, 19.5e3), (1.8e3, 2e3), 20 * math.log10(2 / 1.8)),
    ((17e3, 20e3), (2.1e3, 1.95e3), 20 * math.log10(20 / 17)),
    ((20e3, 23e3), (2e3, 2.05e3), 20 * math.log10(23 / 20)),
    ((20e3, 20.2e3), (2e3, 2.4e3), 20 * math.log10(2.4 / 2)),
])
def test_pulse_worst_of_both(tmp_path, capsys, sens_gains, over_gains, worst):
    write_pulses(tmp_path / "pulse_sens.raw", sens_gains, 2e-6, sign=-1)
    write_pulses(tmp_path / "pulse_over.raw", over_gains, 20e-6)
    code, figures, _ = run_main(pulse, [tmp_path], capsys)
    assert code == 0
    assert figures["zt_err_db"] == pytest.approx(worst, abs=1e-3)
    assert figures["zt_sens_p1_ohm"] == pytest.approx(sens_gains[0], rel=1e-3)
    assert figures["zt_sens_p2_ohm"] == pytest.approx(sens_gains[1], rel=1e-3)
    assert figures["zt_over_p1_ohm"] == pytest.approx(over_gains[0], rel=1e-3)
    assert figures["zt_over_p2_ohm"] == pytest.approx(over_gains[1], rel=1e-3)


def test_pulse_none(tmp_path, capsys, cases):
    copy_case(cases / "pulse_a.raw", tmp_path, "pulse_sens.raw")
    time = np.linspace(0, 2e-5, 101)
    write_raw(tmp_path / "pulse_over.raw", {"time": time, "v(outp)": np.full(101, 0.6),
                                            "v(outn)": np.full(101, 0.6),
                                            "i(vpd)": np.full(101, 1e-7)})
    code, figures, error = run_main(pulse, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "pulse_over.raw" in error


def test_pulse_missing_vector(tmp_path, capsys, cases):
    copy_case(cases / "pulse_a.raw", tmp_path, "pulse_sens.raw")
    time, vectors = read_raw(cases / "pulse_b.raw")
    write_raw(tmp_path / "pulse_over.raw", {"time": time, "v(outp)": vectors["v(outp)"],
                                            "v(outn)": vectors["v(outn)"]})
    code, figures, error = run_main(pulse, [tmp_path], capsys)
    assert code != 0 and figures == {} and "i(vpd)" in error


@pytest.mark.parametrize("name", ["pulse_sens.raw", "pulse_over.raw"])
def test_pulse_missing_and_corrupt(tmp_path, capsys, name, cases):
    copy_case(cases / "pulse_a.raw", tmp_path, "pulse_sens.raw")
    copy_case(cases / "pulse_b.raw", tmp_path, "pulse_over.raw")
    corrupt(tmp_path / name)
    code, figures, error = run_main(pulse, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error
    (tmp_path / name).unlink()
    code, figures, error = run_main(pulse, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error


# STAB

def stab_folder(cases, directory, sens, over, cm_sens, cm_over):
    for case, name in [(sens, "loop_sens.raw"), (over, "loop_over.raw"),
                       (cm_sens, "loop_cm_sens.raw"), (cm_over, "loop_cm_over.raw")]:
        copy_case(cases / case, directory, name)
    return directory


def test_stab_ngspice_loops(tmp_path, capsys, cases):
    folder = stab_folder(cases, tmp_path, "loop_p2_100meg.raw", "loop_p2_50meg.raw",
                         "loop_p2_25meg.raw", "loop_p2_100meg.raw")
    code, figures, _ = run_main(stab, [folder], capsys)
    assert code == 0
    sens_unity, sens_margin = two_pole_margin(500, 1e5, 100e6)
    over_unity, over_margin = two_pole_margin(500, 1e5, 50e6)
    cm_unity, cm_margin = two_pole_margin(500, 1e5, 25e6)
    assert figures["pm_sens_deg"] == pytest.approx(sens_margin, abs=0.05)
    assert figures["pm_over_deg"] == pytest.approx(over_margin, abs=0.05)
    assert figures["pm_cmfb_deg"] == pytest.approx(cm_margin, abs=0.05)
    assert figures["fu_sens_mhz"] == pytest.approx(sens_unity / 1e6, rel=1e-3)
    assert figures["fu_over_mhz"] == pytest.approx(over_unity / 1e6, rel=1e-3)
    assert figures["fu_cm_mhz"] == pytest.approx(cm_unity / 1e6, rel=1e-3)
    for name in ["t0_sens_db", "t0_over_db", "t0_cm_db"]:
        assert figures[name] == pytest.approx(20 * math.log10(500), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_stab_worst_common_mode(tmp_path, capsys, order, cases):
    cm = ["loop_p2_25meg.raw", "loop_p2_100meg.raw"]
    if order:
        cm.reverse()
    folder = stab_folder(cases, tmp_path, "loop_p2_100meg.raw", "loop_p2_100meg.raw", *cm)
    code, figures, _ = run_main(stab, [folder], capsys)
    assert code == 0
    assert figures["pm_cmfb_deg"] == pytest.approx(two_pole_margin(500, 1e5, 25e6)[1], abs=0.05)


def test_stab_swapped_ranges(tmp_path, capsys, cases):
    folder = stab_folder(cases, tmp_path, "loop_p2_50meg.raw", "loop_p2_100meg.raw",
                         "loop_p2_100meg.raw", "loop_p2_100meg.raw")
    code, figures, _ = run_main(stab, [folder], capsys)
    assert code == 0
    assert figures["pm_sens_deg"] == pytest.approx(two_pole_margin(500, 1e5, 50e6)[1], abs=0.05)
    assert figures["pm_over_deg"] == pytest.approx(two_pole_margin(500, 1e5, 100e6)[1], abs=0.05)


def test_stab_unequal_gains(tmp_path, capsys, cases):
    frequency = np.logspace(3, 10, 351)
    stab_folder(cases, tmp_path, *["loop_p2_100meg.raw"] * 4)
    write_loop(tmp_path / "loop_cm_over.raw", frequency, two_pole(frequency, 80, 1e6, 1e9),
               source_impedance=1e3, load_impedance=1e5)
    code, figures, _ = run_main(stab, [tmp_path], capsys)
    assert code == 0
    assert figures["t0_cm_db"] == pytest.approx(20 * math.log10(80 * 100 / 101), abs=0.01)
    unity, margin = two_pole_margin(80 * 100 / 101, 1e6, 1e9)
    assert figures["pm_cm_over_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["pm_cmfb_deg"] == pytest.approx(two_pole_margin(500, 1e5, 100e6)[1], abs=0.05)


@pytest.mark.parametrize("gain, message", [(-500, "no negative feedback"), (0.5, "not above 1"),
                                           (1e7, "stays above")])
def test_stab_bad_loop(tmp_path, capsys, gain, message, cases):
    frequency = np.logspace(3, 10, 351)
    stab_folder(cases, tmp_path, *["loop_p2_100meg.raw"] * 4)
    forward = two_pole(frequency, gain, 1e3, 1e9) * (1 + 1j * frequency / 1e8)
    write_loop(tmp_path / "loop_cm_sens.raw", frequency, forward)
    code, figures, error = run_main(stab, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "loop_cm_sens.raw" in error and message in error


@pytest.mark.parametrize("name", ["loop_sens.raw", "loop_over.raw", "loop_cm_sens.raw",
                                  "loop_cm_over.raw"])
def test_stab_missing_and_corrupt(tmp_path, capsys, name, cases):
    stab_folder(cases, tmp_path, *["loop_p2_100meg.raw"] * 4)
    corrupt(tmp_path / name)
    code, figures, error = run_main(stab, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error
    (tmp_path / name).unlink()
    code, figures, error = run_main(stab, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error


# COMMAND LINE

def test_cli_prints_only_figures(tmp_path, cases):
    ac_folder(cases, tmp_path)
    result = run_cli("ac", tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 8
    assert all(FIGURE.match(line) for line in lines)


def test_cli_fails_without_files(tmp_path):
    result = run_cli("stab", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_sens.raw" in result.stderr
