import argparse
import sys

import numpy as np

from metia.measure import MeasureError, at_frequency, decibel, differential, first_fall, load, run

REFERENCE_HZ = 1e6


def transimpedance(directory, name):
    """Z at the reference frequency, -3 dB bandwidth and peaking of one range."""
    frequency, vectors = load(directory, name, ["v(outp)", "v(outn)"])
    try:
        level = decibel(differential(vectors))
        reference = at_frequency(frequency, level, REFERENCE_HZ)
        bandwidth, = first_fall(frequency, level, reference - 3.0, REFERENCE_HZ)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    beyond = level[frequency > REFERENCE_HZ]
    peaking = max(0.0, float(np.max(beyond)) - reference) if beyond.size else 0.0
    return reference, bandwidth, peaking


def measure(args):
    sens_db, sens_hz, sens_peak = transimpedance(args.directory, "ac_sens.raw")
    over_db, over_hz, over_peak = transimpedance(args.directory, "ac_over.raw")
    return {
        "zt_sens_dbohm": sens_db,
        "zt_over_dbohm": over_db,
        "bw_sens_mhz": sens_hz / 1e6,
        "bw_over_mhz": over_hz / 1e6,
        "bw_ratio": max(sens_hz, over_hz) / min(sens_hz, over_hz),
        "step_db": sens_db - over_db,
        "peak_sens_db": sens_peak,
        "peak_over_db": over_peak,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.ac")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
