import argparse
import math
import sys

import numpy as np

from metia.measure import MeasureError, at_frequency, decibel, differential, load, run

REFERENCE_HZ = 1e6
AMBIENTS_UA = (10, 50, 100)


def corner(directory, name):
    """Highest frequency below the reference where the level is 3 dB under it."""
    frequency, vectors = load(directory, name, ["v(outp)", "v(outn)"])
    try:
        level = decibel(differential(vectors))
        threshold = at_frequency(frequency, level, REFERENCE_HZ) - 3.0
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    below = np.nonzero((frequency < REFERENCE_HZ) & (level < threshold))[0]
    if below.size == 0:
        raise MeasureError(f"{name}: level stays within 3 dB down to {frequency[0]:g} Hz, no high-pass corner")
    index = below[-1]
    if index + 1 >= frequency.size or frequency[index + 1] > REFERENCE_HZ:
        raise MeasureError(f"{name}: level is already 3 dB down at the reference")
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    log_corner = math.log10(frequency[index]) + fraction * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    return 10 ** log_corner


def transimpedance(directory, name):
    """Level at the reference frequency in dBOhm (the AC source is 1 A)."""
    frequency, vectors = load(directory, name, ["v(outp)", "v(outn)"])
    try:
        return at_frequency(frequency, decibel(differential(vectors)), REFERENCE_HZ)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error


def measure(args):
    figures = {}
    for label in ("sens", "over"):
        corners = []
        levels = []
        reference = transimpedance(args.directory, f"alr_fhp_{label}_off.raw")
        figures[f"zt_{label}_off_dbohm"] = reference
        for ambient in AMBIENTS_UA:
            name = f"alr_fhp_{label}_{ambient}.raw"
            value = corner(args.directory, name) / 1e3
            figures[f"fhp_{label}_{ambient}_khz"] = value
            corners.append(value)
            level = transimpedance(args.directory, name)
            figures[f"zt_{label}_{ambient}_dbohm"] = level
            levels.append(level)
        figures[f"fhp_{label}_max_khz"] = max(corners)
        figures[f"fhp_{label}_min_khz"] = min(corners)
        figures[f"zt_{label}_amb_min_dbohm"] = min(levels)
        figures[f"zt_{label}_amb_max_dbohm"] = max(levels)
        figures[f"zt_{label}_amb_change_db"] = max(abs(level - reference) for level in levels)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.alr_fhp")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
