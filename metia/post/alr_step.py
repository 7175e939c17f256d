import argparse
import sys

import numpy as np

from metia.measure import MeasureError, differential, load, run, strictly_increasing, window_mean

BAND_V = 10e-3
GUARD = 0.02
VECTORS = ["v(outp)", "v(outn)", "i(vpd)", "v(vdda)", "i(valrdd)", "i(vib)", "v(alr)"]


def first_above(time, values, level, what="the ambient"):
    above = np.nonzero(values > level)[0]
    if above.size == 0:
        raise MeasureError(f"{what} never exceeds {level:g}")
    index = above[0]
    if index == 0:
        raise MeasureError(f"the record starts with {what} above {level:g}")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def last_outside(time, values, start, stop, level, band):
    """Time after start of the last sample in (start, stop) that is more than band from level."""
    inside = (time > start) & (time < stop)
    outside = np.nonzero(np.abs(values[inside] - level) > band)[0]
    return time[inside][outside[-1]] - start if outside.size else 0.0


def ambient_edges(time, current):
    """Times of the two ambient steps, 0 to half the peak and half to the full peak.

    The second is where the current first leaves the half-peak plateau, so that no part
    of its edge falls in the settling window of the first.
    """
    peak = np.max(current)
    if not peak > 0:
        raise MeasureError("no ambient is drawn from inp")
    first = first_above(time, current, 0.25 * peak)
    second = first_above(time, current, 0.55 * peak)
    middle = window_mean(time, current, first + 0.5 * (second - first), second - 0.05 * (second - first))
    if abs(middle - 0.5 * peak) > 0.05 * peak:
        raise MeasureError(f"the first ambient step reaches {middle:g} A, not half of {peak:g} A")
    return first, second


def reference(directory, label):
    """Output without ambient and with the ALR off: the mean over the second half of its run."""
    name = f"alr_off_{label}.raw"
    time, vectors = load(directory, name, ["v(outp)", "v(outn)"])
    try:
        return window_mean(time, differential(vectors), time[0] + 0.5 * (time[-1] - time[0]), time[-1])
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error


def step_response(directory, label):
    """Start after alr rises, settling after the first step, residuals at both levels and the ALR's power.

    Start, settling and residuals are read against the output without ambient and with the ALR off.
    A loop that has not started by the first step reads the whole wait as its start.
    """
    baseline = reference(directory, label)
    name = f"alr_step_{label}.raw"
    time, vectors = load(directory, name, VECTORS)
    time, output, current, supply, supply_current, bias_current, enable = strictly_increasing(
        time, differential(vectors), vectors["i(vpd)"], vectors["v(vdda)"], vectors["i(valrdd)"], vectors["i(vib)"],
        vectors["v(alr)"])
    try:
        first, second = ambient_edges(time, current)
        switched_on = first_above(time, enable / supply, 0.5, "alr")
        if not 0 < switched_on < first < second < time[-1]:
            raise MeasureError("alr and the ambient steps are out of order")
        # every window stops short of the next edge, whose first nanoseconds already move the output
        rest = (switched_on + 0.75 * (first - switched_on), first - GUARD * (first - switched_on))
        on = window_mean(time, output, *rest)
        power = window_mean(time, supply * (bias_current - supply_current), *rest)
        start = last_outside(time, output, switched_on, rest[1], baseline, BAND_V)

        end = second - GUARD * (second - first)
        settle = last_outside(time, output, first, end, baseline, BAND_V)

        residual_half = window_mean(time, output, second - 0.1 * (second - first), end) - baseline
        residual_full = window_mean(time, output, time[-1] - 0.1 * (time[-1] - second), time[-1]) - baseline
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    return {
        f"start_{label}_us": start * 1e6,
        f"settle_{label}_us": settle * 1e6,
        f"res50_{label}_mv": residual_half * 1e3,
        f"res100_{label}_mv": residual_full * 1e3,
        f"v0_{label}_mv": baseline * 1e3,
        f"v0_on_{label}_mv": (on - baseline) * 1e3,
        f"power_{label}_mw": power * 1e3,
    }


def measure(args):
    figures = {}
    for label in ("sens", "over"):
        figures.update(step_response(args.directory, label))
    figures["alr_power_mw"] = max(figures["power_sens_mw"], figures["power_over_mw"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.alr_step")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
