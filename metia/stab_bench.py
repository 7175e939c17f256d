"""Stab bench on the netlist that signoff simulates, schematic or extracted.

signoff runs this as a command bench. It opens the core's differential loop in a copy of
$SIGNOFF_NETLIST, runs benches/stab.sp on that copy and prints the stab figures.
metia.alr_stab_bench does the same for the ALR loop through run_loop_bench.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from metia.loop_break import open_loop
from metia.measure import MeasureError, print_figures
from metia.rawfile import RawFileError
from metia.post.stab import measure

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def compose(title, header, cells, loop, body):
    return "\n".join([title, f".include {header}", f".include {cells}", f".include {loop}", body])


def run_loop_bench(name, deck, opener, loop_name, measure_loop):
    """Open a loop in a copy of $SIGNOFF_NETLIST, simulate deck on it and print the figures."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{name}: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        loop = work / loop_name
        loop.write_text(opener(cells.read_text()))
        title, body = deck.read_text().split("\n", 1)
        (work / deck.name).write_text(compose(title, header, cells, loop, body))
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # ngspice exits 0 after some errors, so the post step below must also find every raw file
    log = work / f"{deck.stem}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"{name}: ngspice exited with {done.returncode}, see {log}", file=sys.stderr)
        return 1

    try:
        print_figures(measure_loop(argparse.Namespace(directory=str(work))))
    except (RawFileError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    return run_loop_bench("stab_bench", BENCHES / "stab.sp", open_loop, "metia_tia_core_loop.spice", measure)


if __name__ == "__main__":
    sys.exit(main())
