"""Stab bench of the ALR loop on the netlist that signoff simulates.

signoff runs this as a command bench. It opens the ALR loop at the gate of the inp source in
a copy of $SIGNOFF_NETLIST, runs benches/alr_stab.sp on that copy and prints the figures.
"""

import sys

from metia.loop_break import open_alr_loop
from metia.post.alr_stab import measure
from metia.stab_bench import BENCHES, run_loop_bench


def main():
    return run_loop_bench("alr_stab_bench", BENCHES / "alr_stab.sp", open_alr_loop, "metia_alr_loop.spice", measure)


if __name__ == "__main__":
    sys.exit(main())
