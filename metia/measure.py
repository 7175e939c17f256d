import math
import sys
from pathlib import Path

import numpy as np

from metia.rawfile import RawFileError, read_raw


class MeasureError(Exception):
    pass


# VECTORS

def load(directory, name, wanted):
    """Read directory/name and check that it holds every wanted vector."""
    path = Path(directory) / name
    scale, vectors = read_raw(path)
    missing = [vector for vector in wanted if vector not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vector(s) {', '.join(missing)}")
    return scale, vectors


def differential(vectors):
    return vectors["v(outp)"] - vectors["v(outn)"]


def decibel(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError("zero magnitude, no level in dB")
    return 20 * np.log10(magnitude)


def strictly_increasing(scale, *vectors):
    """Drop repeated scale points, keeping the last value at each."""
    keep = np.append(np.diff(scale) > 0, True)
    return (scale[keep],) + tuple(vector[keep] for vector in vectors)


# FREQUENCY SWEEPS

def at_frequency(frequency, values, target):
    """Interpolate a real vector at target, linear in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"{target:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if frequency[0] <= 0:
        raise MeasureError("sweep starts at or below 0 Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def first_fall(frequency, level_db, threshold_db, start, *companions):
    """First frequency above start where level_db falls below threshold_db.

    Returns the frequency and the companions (real vectors on the same
    sweep) interpolated at it, all linear in log frequency.
    """
    above = frequency > start
    log_frequency = np.concatenate(([math.log10(start)], np.log10(frequency[above])))
    level = np.concatenate(([at_frequency(frequency, level_db, start)], level_db[above]))
    others = [np.concatenate(([at_frequency(frequency, companion, start)], companion[above]))
              for companion in companions]

    below = np.nonzero(level < threshold_db)[0]
    if below.size == 0:
        raise MeasureError(
            f"level stays above {threshold_db:.2f} dB up to the sweep end {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError(f"level is already below {threshold_db:.2f} dB at {start:g} Hz")

    fraction = (level[index - 1] - threshold_db) / (level[index - 1] - level[index])
    log_crossing = log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])
    values = [other[index - 1] + fraction * (other[index] - other[index - 1]) for other in others]
    return (10 ** float(log_crossing), *[float(value) for value in values])


def loop_gain(tv, ti):
    """Loop gain from the two injection ratios of Middlebrook's method.

    tv = -v_y/v_x and ti = -i_y/i_x, where y is the driving side of the
    break and x the load side. Both currents must be counted towards the
    load, i_y from the driving side into the injection node and i_x from
    that node into the load. A current sensed the other way round flips
    the sign of ti, and the error grows where the load impedance falls.
    """
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero, loop gain undefined")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, gain):
    """Return (T at the lowest frequency, unity frequency, phase margin in deg).

    The loop must have negative feedback: T starts positive and above 1.
    """
    start = gain[0]
    if not start.real > 0:
        raise MeasureError(
            f"Re(T) = {start.real:.4g} at {frequency[0]:g} Hz, no negative feedback")
    if not abs(start) > 1:
        raise MeasureError(f"|T| = {abs(start):.4g} at {frequency[0]:g} Hz, not above 1")

    level = decibel(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity, phase_at_unity = first_fall(frequency, level, 0.0, frequency[0], phase)
    return start, unity, 180.0 + phase_at_unity


# TRANSIENT RECORDS

def cubic_resample(time, values, targets):
    """Four-point Lagrange interpolation on a non-uniform grid."""
    time, values = strictly_increasing(time, values)
    if time.size < 4:
        raise MeasureError("fewer than 4 time points")
    start = np.searchsorted(time, targets, side="right") - 2
    start = np.clip(start, 0, time.size - 4)
    stencil = start[:, None] + np.arange(4)
    nodes = time[stencil]
    samples = values[stencil]

    result = np.zeros(targets.shape)
    for j in range(4):
        weight = np.ones(targets.shape)
        for m in range(4):
            if m != j:
                weight *= (targets - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        result += weight * samples[:, j]
    return result


def last_cycles(time, values, frequency, cycles, points_per_cycle=1024):
    """Resample the last whole cycles of a record on a uniform grid."""
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycle count must be positive")
    span = cycles / frequency
    start = time[-1] - span
    if start < time[0]:
        # rounding of the stop time must not reject a record of exactly that length
        if time[0] - start > 1e-9 * span:
            available = (time[-1] - time[0]) * frequency
            raise MeasureError(f"record holds {available:.3f} cycles, {cycles} needed")
        start = time[0]
    count = cycles * points_per_cycle
    targets = start + span * np.arange(count) / count
    return cubic_resample(time, values, targets)


def harmonic_amplitudes(samples, cycles, orders):
    """Peak amplitudes at whole multiples of the fundamental, by DFT."""
    count = samples.size
    index = np.arange(count)
    amplitudes = []
    for order in orders:
        kernel = np.exp(-2j * np.pi * order * cycles * index / count)
        amplitudes.append(2 * abs(np.dot(samples, kernel)) / count)
    return np.array(amplitudes)


def window_mean(time, values, begin, end):
    """Time-weighted mean over [begin, end], linear between points."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:g} to {end:g} s is empty or outside the record")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    samples = np.concatenate(([np.interp(begin, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (end - begin)


def crossing_time(grid, values, index, level):
    """Time where values passes level between grid[index] and grid[index + 1]."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return grid[index] + fraction * (grid[index + 1] - grid[index])


def find_pulses(time, current, grid_points=200_001, detect=0.1, shortest=0.05):
    """Return (rise, fall) times of the unipolar pulses in a current record.

    The baseline is the current at the start of the record and the pulses
    may depart from it in either direction. A pulse is found when it
    exceeds detect times the largest departure, and its edges are the
    crossings of half its own plateau height. Pulses shorter than shortest
    times the longest one are dropped as glitches, and so is a pulse still
    high at the end of the record.
    """
    time, current = strictly_increasing(time, current)
    grid = np.linspace(time[0], time[-1], max(grid_points, 2 * time.size))
    uniform = np.interp(grid, time, current)

    # baseline and polarity
    head = uniform[: max(3, grid.size // 50)]
    deviation = uniform - np.median(head)
    upper = np.percentile(deviation, 99.5)
    lower = np.percentile(deviation, 0.5)
    polarity = 1.0 if upper >= -lower else -1.0
    departure = polarity * deviation
    height = max(upper, -lower)
    if height <= 1e-12 or height <= 1e-6 * np.max(np.abs(uniform)):
        raise MeasureError("current shows no pulse")

    # regions above the detection level
    high = departure > detect * height
    edges = np.diff(high.astype(np.int8))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        ends.append(grid.size)

    # edges at half the plateau height
    pulses = []
    for first, last in zip(starts, ends):
        plateau = np.median(departure[first:last])
        half = 0.5 * plateau
        inside = np.nonzero(departure[first:last] >= half)[0]
        top_first = first + inside[0]
        top_last = first + inside[-1]
        before = np.nonzero(departure[:top_first] < half)[0]
        after = np.nonzero(departure[top_last:] < half)[0]
        if before.size == 0 or after.size == 0:
            continue
        rise = crossing_time(grid, departure, before[-1], half)
        fall_index = top_last + after[0] - 1
        fall = crossing_time(grid, departure, fall_index, half)
        pulses.append([rise, fall])

    # merge overlaps, drop glitches
    merged = []
    for rise, fall in sorted(pulses):
        if merged and rise <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], fall)
        else:
            merged.append([rise, fall])
    if not merged:
        return []
    longest = max(fall - rise for rise, fall in merged)
    return [(rise, fall) for rise, fall in merged if fall - rise >= shortest * longest]


def pulse_steps(time, current, output, tail=0.2, guard=0.02):
    """Current and output step of every pulse, as (rise, di, dv) tuples.

    Each step is the mean over the last part of the pulse minus the mean
    over the last part of the gap before it. Both windows stop guard times
    their length short of the half-height crossing, so that no edge falls
    inside them.
    """
    steps = []
    previous_fall = time[0]
    for rise, fall in find_pulses(time, current):
        gap = rise - previous_fall
        width = fall - rise
        if gap <= 0:
            raise MeasureError(f"pulse at {rise:g} s has no gap before it")
        gap_window = (rise - tail * gap, rise - guard * gap)
        pulse_window = (fall - tail * width, fall - guard * width)
        current_step = (window_mean(time, current, *pulse_window)
                        - window_mean(time, current, *gap_window))
        output_step = (window_mean(time, output, *pulse_window)
                       - window_mean(time, output, *gap_window))
        steps.append((rise, current_step, output_step))
        previous_fall = fall
    return steps


# REPORTING

def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def run(program, measure, args):
    """Measure and print, or report the problem on stderr and return 1."""
    try:
        figures = measure(args)
        print_figures(figures)
    except (RawFileError, MeasureError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
