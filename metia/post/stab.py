import argparse
import math
import sys

from metia.measure import MeasureError, load, loop_gain, phase_margin, run


def loop(directory, name):
    """Phase margin, low-frequency gain in dB and unity frequency of one loop."""
    frequency, vectors = load(directory, name, ["tv", "ti"])
    gain = loop_gain(vectors["tv"], vectors["ti"])
    try:
        start, unity, margin = phase_margin(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    return margin, 20 * math.log10(abs(start)), unity


def measure(args):
    sens = loop(args.directory, "loop_sens.raw")
    over = loop(args.directory, "loop_over.raw")
    cm_sens = loop(args.directory, "loop_cm_sens.raw")
    cm_over = loop(args.directory, "loop_cm_over.raw")
    return {
        "pm_sens_deg": sens[0],
        "pm_over_deg": over[0],
        "pm_cmfb_deg": min(cm_sens[0], cm_over[0]),
        "t0_sens_db": sens[1],
        "t0_over_db": over[1],
        "t0_cm_db": min(cm_sens[1], cm_over[1]),
        "fu_sens_mhz": sens[2] / 1e6,
        "fu_over_mhz": over[2] / 1e6,
        "fu_cm_mhz": min(cm_sens[2], cm_over[2]) / 1e6,
        "pm_cm_sens_deg": cm_sens[0],
        "pm_cm_over_deg": cm_over[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.stab")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
