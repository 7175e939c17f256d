import math

import numpy as np
import pytest

from helpers import corrupt, run_main, write_raw
from metia.post import clamp

FULL = {"sens": 21e-6, "over": 190e-6}
MIDDLE = {"sens": 200e-6, "over": 600e-6}
GAIN = {"sens": 20e3, "over": 2e3}
STARTS = [(3.0e-6, 20e-9), (3.5e-6, 20e-9), (4.0e-6, 20e-9), (4.5e-6, 1e-6), (6.5e-6, 1e-6), (8.5e-6, 1e-6)]
EDGE = 10e-9


def trapezoid(time, start, width):
    """Unit pulse of the bench's shape: edges of EDGE centred on start and start + width."""
    rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((time - start - width + EDGE / 2) / EDGE, 0, 1)
    return rise - fall


def clamp_record(path, label, levels=(1.0, 0.9, 0.85, 1.0, 0.95, 0.9), tail=(0.5, 20e-9), inp_dip=0.25,
                 drop=None, keep=None):
    """The bench's six pulses into a clamped channel whose output levels are known.

    levels gives each pulse's output over the full-scale output, in the bench's order. The
    output follows the current's shape without lag, and after the 2 mA, 20 ns pulse it
    decays from tail[0] volts with time constant tail[1]. inp rests at 0.8 V after a ramp
    from 0 V and dips by inp_dip during the largest pulses.
    """
    time = np.concatenate((np.linspace(0, 2.9e-6, 300), np.arange(2.9e-6, 10.5e-6, 0.25e-9)))
    peaks = [FULL[label], MIDDLE[label], 2e-3] * 2
    full_out = GAIN[label] * FULL[label]
    current = np.zeros(time.size)
    output = np.zeros(time.size)
    inp = np.where(time < 1e-6, 0.8 * time / 1e-6, 0.8)
    for index, ((start, width), peak, level) in enumerate(zip(STARTS, peaks, levels)):
        if keep is not None and index not in keep:
            continue
        shape = trapezoid(time, start, width)
        current += peak * shape
        output += level * full_out * shape
        if peak == 2e-3:
            inp -= inp_dip * shape
    start, width = STARTS[2]
    after = time >= start + width
    output[after] += tail[0] * np.exp(-(time[after] - start - width) / tail[1])
    columns = {"time": time, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2,
               "v(inp)": inp, "i(vpd)": current}
    columns.pop(drop, None)
    write_raw(path / f"clamp_{label}.raw", columns)
    return path


def both(path, sens=None, over=None):
    clamp_record(path, "sens", **(sens or {}))
    clamp_record(path, "over", **(over or {}))
    return path


def test_known_levels(tmp_path, capsys):
    code, figures, error = run_main(clamp, [both(tmp_path)], capsys)
    assert code == 0, error
    for label in ("sens", "over"):
        assert figures[f"full_{label}_short_mv"] == pytest.approx(1e3 * GAIN[label] * FULL[label], rel=1e-6)
        assert figures[f"full_{label}_long_mv"] == pytest.approx(1e3 * GAIN[label] * FULL[label], rel=1e-6)
        assert figures[f"ratio_{label}_short"] == pytest.approx(0.85, abs=1e-6)
        assert figures[f"ratio_{label}_long"] == pytest.approx(0.9 / 1.0, abs=1e-6)
        assert figures[f"ratio_{label}"] == pytest.approx(0.85, abs=1e-6)
        assert figures[f"inp_min_{label}_v"] == pytest.approx(0.55, abs=1e-9)
        # the tail crosses 10 mV at tau ln(0.5 / 0.01) after the fall
        assert figures[f"recovery_{label}_ns"] == pytest.approx(20 * math.log(50), abs=0.3)


def test_half_level_and_reversal(tmp_path, capsys):
    both(tmp_path, sens={"levels": (1.0, 0.5, 1.0, 1.0, 1.0, 1.0)},
         over={"levels": (1.0, 1.0, 1.0, 1.0, 1.0, -0.3)})
    code, figures, _ = run_main(clamp, [tmp_path], capsys)
    assert code == 0
    assert figures["ratio_sens"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ratio_over"] == pytest.approx(-0.3, abs=1e-6)


def test_whole_output_reversed(tmp_path, capsys):
    levels = tuple(-level for level in (1.0, 0.9, 0.85, 1.0, 0.95, 0.9))
    both(tmp_path, sens={"levels": levels, "tail": (-0.5, 20e-9)})
    code, figures, _ = run_main(clamp, [tmp_path], capsys)
    assert code == 0
    assert figures["ratio_sens"] == pytest.approx(0.85, abs=1e-6)
    assert figures["full_sens_short_mv"] == pytest.approx(420, rel=1e-6)


@pytest.mark.parametrize("levels, short, long", [
    ((1.0, 0.7, 0.9, 1.0, 0.95, 0.9), 0.7, 0.9),
    ((1.0, 0.9, 0.7, 1.0, 0.95, 0.9), 0.7, 0.9),
    ((1.0, 0.95, 0.9, 1.0, 0.6, 0.9), 0.9, 0.6),
    ((1.0, 0.95, 0.9, 1.0, 0.9, 0.6), 0.9, 0.6),
    ((0.5, 0.95, 0.9, 1.0, 1.9, 2.0), 1.8, 1.9),
])
def test_worst_pulse(tmp_path, capsys, levels, short, long):
    both(tmp_path, over={"levels": levels})
    code, figures, _ = run_main(clamp, [tmp_path], capsys)
    assert code == 0
    assert figures["ratio_over_short"] == pytest.approx(short, abs=1e-6)
    assert figures["ratio_over_long"] == pytest.approx(long, abs=1e-6)
    assert figures["ratio_over"] == pytest.approx(min(short, long), abs=1e-6)
    assert figures["ratio_sens"] == pytest.approx(0.85, abs=1e-6)


def test_swapped_ranges(tmp_path, capsys):
    both(tmp_path, sens={"levels": (1.0, 0.6, 0.9, 1.0, 0.9, 0.9), "inp_dip": 0.5, "tail": (0.5, 30e-9)})
    code, first, _ = run_main(clamp, [tmp_path], capsys)
    (tmp_path / "clamp_sens.raw").rename(tmp_path / "swap.raw")
    (tmp_path / "clamp_over.raw").rename(tmp_path / "clamp_sens.raw")
    (tmp_path / "swap.raw").rename(tmp_path / "clamp_over.raw")
    code, second, _ = run_main(clamp, [tmp_path], capsys)
    assert code == 0
    assert first["ratio_sens"] == pytest.approx(0.6, abs=1e-6) and first["ratio_over"] == pytest.approx(0.85, abs=1e-6)
    assert second["ratio_over"] == pytest.approx(0.6, abs=1e-6) and second["ratio_sens"] == pytest.approx(0.85, abs=1e-6)
    assert first["inp_min_sens_v"] == pytest.approx(0.3) and second["inp_min_over_v"] == pytest.approx(0.3)
    assert first["recovery_sens_ns"] == pytest.approx(30 * math.log(50), abs=0.3)
    assert second["recovery_over_ns"] == pytest.approx(30 * math.log(50), abs=0.3)
    # the full-scale output in mV names the range whose file it came from
    assert second["full_sens_short_mv"] == pytest.approx(380, rel=1e-6)


def test_output_not_settled(tmp_path, capsys):
    both(tmp_path, over={"tail": (0.5, 200e-9)})
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "clamp_over.raw" in error and "still more than 10 mV" in error


def test_missing_pulse(tmp_path, capsys):
    both(tmp_path, sens={"keep": {0, 3, 4, 5}})
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "clamp_sens.raw" in error and "1 short pulse" in error


def test_no_full_scale_step(tmp_path, capsys):
    both(tmp_path, over={"levels": (1.0, 0.9, 0.85, 0.0, 0.95, 0.9)})
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert "no output step" in error


@pytest.mark.parametrize("drop", ["v(inp)", "i(vpd)", "v(outn)"])
def test_missing_vector(tmp_path, capsys, drop):
    both(tmp_path, sens={"drop": drop})
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {}
    assert drop in error


@pytest.mark.parametrize("name", ["clamp_sens.raw", "clamp_over.raw"])
def test_missing_and_corrupt(tmp_path, capsys, name):
    both(tmp_path)
    corrupt(tmp_path / name)
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error
    (tmp_path / name).unlink()
    code, figures, error = run_main(clamp, [tmp_path], capsys)
    assert code != 0 and figures == {} and name in error
