import argparse
import sys

from metia.measure import run
from metia.post.stab import loop


def measure(args):
    sens = loop(args.directory, "alr_loop_sens.raw")
    over = loop(args.directory, "alr_loop_over.raw")
    return {
        "pm_alr_sens_deg": sens[0],
        "pm_alr_over_deg": over[0],
        "t0_alr_sens_db": sens[1],
        "t0_alr_over_db": over[1],
        "fu_alr_sens_khz": sens[2] / 1e3,
        "fu_alr_over_khz": over[2] / 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.alr_stab")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
