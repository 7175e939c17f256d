import argparse
import math
import sys

from metia.measure import MeasureError, differential, load, pulse_steps, run

TARGET_OHM = {"sens": 20e3, "over": 2e3}


def pulse_transimpedance(directory, label):
    name = f"pulse_{label}.raw"
    time, vectors = load(directory, name, ["v(outp)", "v(outn)", "i(vpd)"])
    try:
        steps = pulse_steps(time, vectors["i(vpd)"], differential(vectors))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    if not steps:
        raise MeasureError(f"{name}: no complete current pulse")
    values = []
    for rise, current_step, output_step in steps:
        if current_step == 0:
            raise MeasureError(f"{name}: pulse at {rise:g} s has no current step")
        values.append(abs(output_step / current_step))
    return values


def measure(args):
    figures = {}
    errors = []
    for label, target in TARGET_OHM.items():
        for number, value in enumerate(pulse_transimpedance(args.directory, label), start=1):
            figures[f"zt_{label}_p{number}_ohm"] = value
            errors.append(abs(20 * math.log10(value / target)))
    return {"zt_err_db": max(errors), **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.post.pulse")
    parser.add_argument("directory")
    return run(parser.prog, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
