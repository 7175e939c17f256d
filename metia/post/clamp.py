import argparse
import sys

import numpy as np

from metia.measure import MeasureError, differential, find_pulses, load, run, window_mean

RANGES = ("sens", "over")
VECTORS = ["v(outp)", "v(outn)", "v(inp)", "i(vpd)"]
WIDTHS_S = {"short": 20e-9, "long": 1e-6}
WIDTH_TOLERANCE = 0.25
SETTLED_V = 0.010
SMALLEST_STEP_V = 0.001
BASELINE_S = 100e-9                        # averaged before each pulse, at most half the gap
GUARD_S = 5e-9
LATE_GUARD_S = 50e-9                       # the judged window stops this far, or a quarter width, before the fall
EDGE_SEARCH_S = 20e-9                      # edges are sought this far around find_pulses' crossings

# Full scale in the sensitive range is 1 % of the largest pulse, so pulses are
# found far below the default tenth of the largest, and the short ones are 2 %
# of the long ones.
DETECT = 0.002
SHORTEST = 0.005


# PULSES

def classify(pulses):
    """{"short": [(rise, fall), ...], "long": [...]} by width at half height."""
    groups = {name: [] for name in WIDTHS_S}
    for rise, fall in pulses:
        width = fall - rise
        names = [name for name, nominal in WIDTHS_S.items()
                 if abs(width - nominal) <= WIDTH_TOLERANCE * nominal]
        if not names:
            raise MeasureError(f"pulse at {rise:g} s is {width:g} s wide, neither 20 ns nor 1 us")
        groups[names[0]].append((rise, fall))
    for name, members in groups.items():
        if len(members) < 2:
            raise MeasureError(f"{len(members)} {name} pulse(s), a full-scale one and a larger one are needed")
    return groups


def half_height(time, current, rise, fall):
    """Crossings of half the pulse's own peak, which find_pulses places late for a pulse
    whose edges are half its width."""
    margin = min(0.5 * (fall - rise), EDGE_SEARCH_S)
    points, samples = inside(time, current, rise - margin, fall + margin)
    base = 0.5 * (samples[0] + samples[-1])
    height = samples - base
    top = height[np.argmax(np.abs(height))]
    above = np.nonzero(height / top >= 0.5)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == samples.size - 1:
        raise MeasureError(f"pulse at {rise:g} s has no edge inside its window")

    def crossing(low, high):
        fraction = (0.5 * top - height[low]) / (height[high] - height[low])
        return points[low] + fraction * (points[high] - points[low])

    return crossing(first - 1, first), crossing(last + 1, last)


def quiet_window(rise, previous_fall):
    """The stretch just before a pulse over which its baseline is taken."""
    span = min(BASELINE_S, 0.5 * (rise - previous_fall))
    if span <= GUARD_S:
        raise MeasureError(f"pulse at {rise:g} s has no quiet gap before it")
    return rise - span - GUARD_S, rise - GUARD_S


def late_window(rise, fall):
    """Second half of a pulse, short of its falling edge."""
    width = fall - rise
    return rise + 0.5 * width, fall - min(0.25 * width, LATE_GUARD_S)


def inside(time, values, begin, end):
    """Samples within [begin, end], with the values at both ends interpolated."""
    keep = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[keep], [end]))
    samples = np.concatenate(([np.interp(begin, time, values)], values[keep], [np.interp(end, time, values)]))
    return points, samples


def pulse_figures(time, current, output, rise, previous_fall, fall):
    """Peak current, output level and output samples of one pulse's late window, both against the baseline."""
    before = quiet_window(rise, previous_fall)
    late = late_window(rise, fall)
    base = window_mean(time, output, *before)
    peak = window_mean(time, current, *late) - window_mean(time, current, *before)
    level = window_mean(time, output, *late) - base
    return peak, level, inside(time, output, *late)[1] - base


def recovery(time, output, base, fall, end):
    """Time from fall until the output last leaves base by more than SETTLED_V."""
    points, samples = inside(time, output, fall, end)
    away = np.nonzero(np.abs(samples - base) > SETTLED_V)[0]
    if away.size and away[-1] == samples.size - 1:
        raise MeasureError(f"output is still more than {1e3 * SETTLED_V:g} mV from its baseline "
                           f"{1e9 * (end - fall):.0f} ns after the pulse")
    return points[away[-1] + 1] - fall if away.size else 0.0


def measure_range(directory, label):
    name = f"clamp_{label}.raw"
    time, vectors = load(directory, name, VECTORS)
    output = differential(vectors)
    current = vectors["i(vpd)"]
    figures = {}
    try:
        found = [half_height(time, current, rise, fall)
                 for rise, fall in find_pulses(time, current, detect=DETECT, shortest=SHORTEST)]
        groups = classify(found)
        previous = dict(zip([rise for rise, _ in found], [time[0]] + [fall for _, fall in found[:-1]]))

        ratios = []
        for width, members in groups.items():
            pulses = sorted((pulse_figures(time, current, output, rise, previous[rise], fall)
                             for rise, fall in members), key=lambda pulse: abs(pulse[0]))
            full = pulses[0][1]
            if abs(full) < SMALLEST_STEP_V:
                raise MeasureError(f"the full-scale {width} pulse has no output step")
            ratio = min(float(np.min(samples / full)) for _, _, samples in pulses[1:])
            figures[f"full_{label}_{width}_mv"] = 1e3 * abs(full)
            figures[f"ratio_{label}_{width}"] = ratio
            ratios.append(ratio)

        # after the largest short pulse, up to the next pulse
        rise, fall = max(groups["short"], key=lambda pulse: window_mean(time, current, *late_window(*pulse)))
        later = [start for start, _ in found if start > fall]
        end = later[0] - GUARD_S if later else time[-1]
        base = window_mean(time, output, *quiet_window(rise, previous[rise]))
        settled = recovery(time, output, base, fall, end)

        lowest_inp = float(np.min(inside(time, vectors["v(inp)"], found[0][0] - BASELINE_S, time[-1])[1]))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error

    figures[f"ratio_{label}"] = min(ratios)
    figures[f"inp_min_{label}_v"] = lowest_inp
    figures[f"recovery_{label}_ns"] = 1e9 * settled
    return figures


def measure(args):
    figures = {}
    for label in RANGES:
        figures.update(measure_range(args.directory, label))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.clamp")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
