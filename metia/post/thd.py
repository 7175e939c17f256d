import argparse
import sys

import numpy as np

from metia.measure import MeasureError, differential, harmonic_amplitudes, last_cycles, load, run

HIGHEST_HARMONIC = 10


def measure(args):
    time, vectors = load(args.directory, "thd.raw", ["v(outp)", "v(outn)"])
    try:
        samples = last_cycles(time, differential(vectors), args.freq, args.cycles)
    except MeasureError as error:
        raise MeasureError(f"thd.raw: {error}") from error
    amplitudes = harmonic_amplitudes(samples, args.cycles, range(1, HIGHEST_HARMONIC + 1))
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("thd.raw: no fundamental at the given frequency")
    harmonics = amplitudes[1:] / fundamental
    return {
        "thd_pct": 100 * float(np.sqrt(np.sum(harmonics ** 2))),
        "hd2_pct": 100 * float(harmonics[0]),
        "hd3_pct": 100 * float(harmonics[1]),
        "fund_mv": 1e3 * float(fundamental),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.thd")
    parser.add_argument("directory")
    parser.add_argument("--freq", type=float, default=1e6, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, default=4, help="whole cycles at the end of the record")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
