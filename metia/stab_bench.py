"""Stab bench on the netlist that signoff simulates, schematic or extracted.

signoff runs this as a command bench. It opens the core's differential loop in a copy of
$SIGNOFF_NETLIST, runs benches/stab.sp on that copy and prints the stab figures.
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

DECK = Path(__file__).resolve().parents[1] / "benches" / "stab.sp"


def compose(title, header, cells, loop, body):
    return "\n".join([title, f".include {header}", f".include {cells}", f".include {loop}", body])


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stab_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        loop = work / "metia_tia_core_loop.spice"
        loop.write_text(open_loop(cells.read_text()))
        title, body = DECK.read_text().split("\n", 1)
        (work / "stab.sp").write_text(compose(title, header, cells, loop, body))
    except (OSError, ValueError) as error:
        print(f"stab_bench: {error}", file=sys.stderr)
        return 1

    # ngspice exits 0 after some errors, so the post step below must also find every raw file
    done = subprocess.run(["ngspice", "-b", "stab.sp"], cwd=work, capture_output=True, text=True)
    (work / "stab.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"stab_bench: ngspice exited with {done.returncode}, see {work / 'stab.log'}", file=sys.stderr)
        return 1

    try:
        print_figures(measure(argparse.Namespace(directory=str(work))))
    except (RawFileError, MeasureError) as error:
        print(f"stab_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
