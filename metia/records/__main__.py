import argparse
import sys
import time
from pathlib import Path

from metia.measure import MeasureError
from metia.records import clamp_edges, compression, crossings, netlist, sim, stages, switches

TARGETS = {
    "stages": stages.record,
    "switches": switches.record,
    "crossings": crossings.record,
    "compression": compression.record,
    "clamp_edges": clamp_edges.record,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.records")
    parser.add_argument("target", choices=list(TARGETS))
    parser.add_argument("--work", help="folder for the runs (default build/records/TARGET)")
    parser.add_argument("--output", help="record to write (default doc/records/TARGET.txt)")
    args = parser.parse_args(argv)

    work = Path(args.work) if args.work else sim.ROOT / "build" / "records" / args.target
    output = Path(args.output) if args.output else sim.ROOT / "doc" / "records" / f"{args.target}.txt"
    start = time.monotonic()
    try:
        text, complete = TARGETS[args.target](work)
    except (sim.SimError, netlist.NetlistError, MeasureError, OSError) as error:
        print(f"metia.records {args.target}: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    print(f"{output} written in {time.monotonic() - start:.0f} s")
    if not complete:
        print(f"metia.records {args.target}: a run failed, see {output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
