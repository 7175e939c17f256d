import argparse
import sys
from pathlib import Path

import numpy as np

from metia.measure import MeasureError, harmonic_amplitudes, last_cycles, load, run
from metia.post.thd import HIGHEST_HARMONIC
from metia.records import netlist, report, sim

DECK = "benches/rec_stages.sp"
RAW = "rec_stages.raw"
CORE_CELL = "metia_tia_core"
CORE_PATH = "xdut.xcore"
TAIL_NODES = ["tail", "sp", "sn"]          # core's tail nodes; the lowest of those present counts
FREQUENCY = 1e6
CYCLES = 4

STAGES = {                                 # differential outputs, in signal order
    "core": ("v(xdut.cop)", "v(xdut.con)"),
    "post": ("v(xdut.pop)", "v(xdut.pon)"),
    "out": ("v(outp)", "v(outn)"),
}
CORE_INPUTS = ("v(inp)", "v(inn)")

CORNERS = [                                # project corners by name, or own ones
    "tt",
    "slow",
    "fast",
    {"name": "hot_low_ss", "process": "ss", "vdd": 1.08, "temp": 85},
    {"name": "hot_low_tt", "process": "tt", "vdd": 1.08, "temp": 85},
    {"name": "hot_low_ff", "process": "ff", "vdd": 1.08, "temp": 85},
]

FIGURES = [                                # record rows: figure, label
    ("core_hd2_pct", "core HD2 (%)"),
    ("core_hd3_pct", "core HD3 (%)"),
    ("post_hd2_pct", "post amplifier HD2 (%)"),
    ("post_hd3_pct", "post amplifier HD3 (%)"),
    ("out_hd2_pct", "channel HD2 (%)"),
    ("out_hd3_pct", "channel HD3 (%)"),
    ("out_thd_pct", "channel THD (%)"),
    ("in_cm_pp_mv", "core input CM, p-p (mV)"),
    ("core_cm_pp_mv", "core output CM, p-p (mV)"),
    ("tail_min_v", "lowest tail node (V)"),
]


# MEASUREMENT

def tail_nodes(netlist_text):
    """The table's tail nodes that exist in the core."""
    present = netlist.nodes(netlist_text, CORE_CELL)
    found = [node for node in TAIL_NODES if node in present]
    if not found:
        raise MeasureError(f"none of the tail nodes {', '.join(TAIL_NODES)} is in {CORE_CELL}")
    return found


def distortion(samples, cycles):
    """HD2, HD3 and THD (to the 10th harmonic) in % of the fundamental."""
    amplitudes = harmonic_amplitudes(samples, cycles, range(1, HIGHEST_HARMONIC + 1))
    if not amplitudes[0] > 0:
        raise MeasureError("no fundamental at the given frequency")
    harmonics = amplitudes[1:] / amplitudes[0]
    return 100 * float(harmonics[0]), 100 * float(harmonics[1]), 100 * float(np.sqrt(np.sum(harmonics ** 2)))


def peak_to_peak(samples):
    return float(np.max(samples) - np.min(samples))


def measure(args):
    try:
        tails = [f"v({CORE_PATH}.{node})" for node in tail_nodes(Path(args.netlist).read_text())]
    except (OSError, netlist.NetlistError) as error:
        raise MeasureError(f"{args.netlist}: {error}") from error
    wanted = [name for pair in STAGES.values() for name in pair] + list(CORE_INPUTS) + tails
    time, vectors = load(args.directory, RAW, wanted)

    def window(name):
        return last_cycles(time, vectors[name], args.freq, args.cycles)

    figures = {}
    try:
        for stage, (positive, negative) in STAGES.items():
            hd2, hd3, thd = distortion(window(positive) - window(negative), args.cycles)
            figures[f"{stage}_hd2_pct"] = hd2
            figures[f"{stage}_hd3_pct"] = hd3
            if stage == "out":
                figures["out_thd_pct"] = thd
        inputs = (window(CORE_INPUTS[0]) + window(CORE_INPUTS[1])) / 2
        outputs = (window(STAGES["core"][0]) + window(STAGES["core"][1])) / 2
        figures["in_cm_pp_mv"] = 1e3 * peak_to_peak(inputs)
        figures["core_cm_pp_mv"] = 1e3 * peak_to_peak(outputs)
        figures["tail_min_v"] = min(float(np.min(window(name))) for name in tails)
    except MeasureError as error:
        raise MeasureError(f"{RAW}: {error}") from error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.records.stages")
    parser.add_argument("directory")
    parser.add_argument("--netlist", required=True, help="netlist of the core as simulated")
    parser.add_argument("--freq", type=float, default=FREQUENCY, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="whole cycles at the end of the record")
    return run(parser.prog, measure, parser.parse_args(argv))


# RECORD

def corners(project):
    return [sim.project_corner(project, corner) if isinstance(corner, str) else dict(corner)
            for corner in CORNERS]


def record(work):
    """Text of the record and whether every corner gave every figure."""
    project = sim.read_config()
    corner_list = corners(project)
    core_netlist = project["library"]["schematic"].replace("{cell}", CORE_CELL)
    tails = tail_nodes((sim.ROOT / core_netlist).read_text())

    # The post reads the tail nodes from the bench's own cells.spice, which holds the core as simulated.
    bench = {"name": "rec_stages", "deck": DECK,
             "post": "python3 -m metia.records.stages $SIGNOFF_DIR --netlist $SIGNOFF_DIR/cells.spice"
                     f" --freq {FREQUENCY:g} --cycles {CYCLES}"}
    names = [corner["name"] for corner in corner_list]
    outcomes = sim.simulate(sim.sim_config(project, corner_list, [bench], layout=True), ["rec_stages"], names, work,
                            schematic=False)
    drawn = ", ".join(cell["name"] for cell in sim.drawn_cells(project)) or "no cell"

    lines = [
        report.header("stages", f"the netlists that signoff simulates: {drawn} extracted from its layout, "
                                f"the other cells from {project['library']['schematic']}"),
        "",
        "Distortion at each stage's differential output in the overload range, with 50 uA DC plus",
        f"50 uA peak at 1 MHz drawn out of inp ({DECK}), over the last {CYCLES} cycles of 6 us.",
        "Each stage's figures include the stages before it. The tail row is the lowest voltage of",
        f"the core's tail nodes that exist in {CORE_CELL} ({', '.join(tails)}).",
        "",
    ]
    lines += report.table([["corner", "process, supply, temperature, passives"]]
                          + [[corner["name"], sim.corner_label(corner)] for corner in corner_list])
    lines.append("")

    rows = [["figure"] + names]
    for figure, label in FIGURES:
        row = [label]
        for name in names:
            outcome = outcomes[("rec_stages", name)]
            row.append("FAILED" if outcome.error else report.value_text(outcome.figures.get(figure)))
        rows.append(row)
    lines += report.table(rows)

    failures = []
    for name in names:
        outcome = outcomes[("rec_stages", name)]
        absent = [figure for figure, _ in FIGURES if figure not in outcome.figures]
        if outcome.failed:
            failures.append(f"FAILED at {name}: {outcome.reason()}")
        elif absent:
            failures.append(f"FAILED at {name}: no {', '.join(absent)}")
    if failures:
        lines += [""] + failures
    return "\n".join(lines) + "\n", not failures


if __name__ == "__main__":
    sys.exit(main())
