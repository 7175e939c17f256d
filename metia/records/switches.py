import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from metia.measure import MeasureError, at_frequency, decibel, load, run
from metia.records import netlist, report, sim

DECK = "benches/rec_switches.sp"
RAW = "rec_switches.raw"
CORE_CELL = "metia_tia_core"
CORE_PATH = "xdut.xcore"
CORE_OUTPUTS = ("v(xdut.cop)", "v(xdut.con)")
PHOTOCURRENT = "i(vpd)"
FREQUENCY = 1e6
CORNERS = ["tt", "slow"]

# The source switch XMss is off in the overload range, so it has no place here.
SWITCHES = {                               # overload-range switches of the core
    "XMsfp": "R_f switch, outp side",
    "XMsfn": "R_f switch, outn side",
    "XMsl": "RL switch",
}


# MEASUREMENT

def probed_switches(netlist_text):
    """Table names of the switches that carry probes in this netlist."""
    found = []
    for name in SWITCHES:
        drain_probe, _, drain_node, source_node = netlist.probe_names(name)
        line = netlist.find_instance(netlist_text, CORE_CELL, name)
        if netlist.find_instance(netlist_text, CORE_CELL, drain_probe) is not None:
            found.append(name)
        elif line is not None:
            raise MeasureError(f"{name} in {CORE_CELL} has no probes")
    return found


def on_resistance(frequency, vectors, name, target):
    """Re(V_DS / I_D) of a probed switch at target."""
    drain_probe, _, drain_node, source_node = netlist.probe_names(name)
    drain = vectors[f"v({CORE_PATH}.{drain_node})"]
    source = vectors[f"v({CORE_PATH}.{source_node})"]
    current = vectors[f"i(v.{CORE_PATH}.{drain_probe})"]
    if np.any(current == 0):
        raise MeasureError(f"{name} carries no current")
    return at_frequency(frequency, ((drain - source) / current).real, target)


def measure(args):
    try:
        probed = probed_switches(Path(args.netlist).read_text())
    except (OSError, netlist.NetlistError) as error:
        raise MeasureError(f"{args.netlist}: {error}") from error
    wanted = [*CORE_OUTPUTS, PHOTOCURRENT]
    for name in probed:
        drain_probe, _, drain_node, source_node = netlist.probe_names(name)
        wanted += [f"v({CORE_PATH}.{drain_node})", f"v({CORE_PATH}.{source_node})",
                   f"i(v.{CORE_PATH}.{drain_probe})"]
    frequency, vectors = load(args.directory, RAW, wanted)

    try:
        current = vectors[PHOTOCURRENT]
        if np.any(current == 0):
            raise MeasureError("no photocurrent")
        impedance = (vectors[CORE_OUTPUTS[0]] - vectors[CORE_OUTPUTS[1]]) / current
        figures = {"z_core_over_dbohm": at_frequency(frequency, decibel(impedance), args.freq)}
        for name in probed:
            figures[f"ron_{name.lower()}_ohm"] = on_resistance(frequency, vectors, name, args.freq)
    except MeasureError as error:
        raise MeasureError(f"{RAW}: {error}") from error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.records.switches")
    parser.add_argument("directory")
    parser.add_argument("--netlist", required=True, help="netlist of the core as simulated")
    parser.add_argument("--freq", type=float, default=FREQUENCY, help="frequency in Hz")
    return run(parser.prog, measure, parser.parse_args(argv))


# VARIANTS

def variants(found):
    """(label, shorted, probed) of each run: none shorted, all, then each alone."""
    runs = [("none", [], found), ("all", found, [])]
    runs += [(name, [name], [other for other in found if other != name]) for name in found]
    return runs


def write_netlists(project, folder, core_text, shorted, probed, groups=None):
    """The library's netlists in folder, with the core rewritten; returns the pattern."""
    folder.mkdir(parents=True, exist_ok=True)
    pattern = project["library"]["schematic"]
    for cell in project["library"]["cells"]:
        target = folder / f"{cell}.spice"
        if cell == CORE_CELL:
            shorts = ", ".join(shorted) or "none"
            target.write_text(f"* {CORE_CELL}, switches shorted: {shorts}; written by metia.records\n"
                              + netlist.rewrite_switches(core_text, CORE_CELL, shorted, probed, groups))
        else:
            shutil.copyfile(sim.ROOT / pattern.replace("{cell}", cell), target)
    return str(folder / "{cell}.spice")


def change_pct(shorted_db, reference_db):
    return 100 * (10 ** ((shorted_db - reference_db) / 20) - 1)


def extracted_core(project, corner_list, work):
    """The core as signoff simulates it, read from a plain run of the bench on the drawn core."""
    bench = {"name": "rec_switches", "deck": DECK}
    config = sim.sim_config(project, corner_list[:1], [bench], layout=True)
    sim.simulate(config, ["rec_switches"], CORNERS[:1], work / "extract", schematic=False)
    cells = work / "extract" / "sim" / "spec" / "rec_switches" / CORNERS[0] / "cells.spice"
    if not cells.is_file():
        raise sim.SimError(f"the run on the drawn core left no {cells}")
    return netlist.subckt_text(cells.read_text(), CORE_CELL)


# RECORD

def record(work):
    project = sim.read_config()
    corner_list = [sim.project_corner(project, name) for name in CORNERS]
    work = Path(work)
    core_path = sim.ROOT / project["library"]["schematic"].replace("{cell}", CORE_CELL)
    schematic_text = core_path.read_text()
    drawn = CORE_CELL in [cell["name"] for cell in sim.drawn_cells(project)]
    core_text = extracted_core(project, corner_list, work) if drawn else schematic_text

    found, skipped, groups = [], [], {}
    for name in SWITCHES:
        line = netlist.find_instance(schematic_text, CORE_CELL, name)
        instances = netlist.fingers(core_text, CORE_CELL, line) if line else []
        if instances:
            found.append(name)
            drain, source = netlist.drain_source(line)
            groups[name] = (drain, source, instances)
        else:
            skipped.append(name)
    for name in skipped:
        print(f"metia.records switches: {name} ({SWITCHES[name]}) is not in {CORE_CELL}, skipped")
    source_text = (f"{CORE_CELL} extracted from its layout, the other cells from {project['library']['schematic']}"
                   if drawn else f"the schematic netlists ({project['library']['schematic']})")

    lines = [
        report.header("switches", f"the netlists that signoff simulates: {source_text},"
                                  f" {CORE_CELL} rewritten for each run"),
        "",
        f"Core transimpedance in the overload range at {FREQUENCY / 1e6:g} MHz, (cop - con) over the photodiode current",
        f"({DECK}). The range switches of {CORE_CELL} (every finger of each) are replaced by",
        "1 mOhm from drain to source, all together and then each alone.",
        "",
    ]
    lines += report.table([["switch", "role", "status"]]
                          + [[name, role, "shorted in turn" if name in found else f"not in {CORE_CELL}, skipped"]
                             for name, role in SWITCHES.items()])
    lines.append("")
    if not found:
        lines.append(f"FAILED: none of the switches {', '.join(SWITCHES)} is in {CORE_CELL}")
        return "\n".join(lines) + "\n", False

    runs = variants(found)
    outcomes = {}
    for label, shorted, probed in runs:
        folder = work / "netlists" / label.lower()
        schematic = write_netlists(project, folder, core_text, shorted, probed, groups)
        bench = {"name": "rec_switches", "deck": DECK,
                 "post": f"python3 -m metia.records.switches $SIGNOFF_DIR"
                         f" --netlist {folder / (CORE_CELL + '.spice')} --freq {FREQUENCY:g}"}
        config = sim.sim_config(project, corner_list, [bench], schematic=schematic)
        result = sim.simulate(config, ["rec_switches"], CORNERS, work / "runs" / label.lower())
        for corner in CORNERS:
            outcomes[(label, corner)] = result[("rec_switches", corner)]

    def z_core(label, corner):
        outcome = outcomes[(label, corner)]
        value = outcome.figures.get("z_core_over_dbohm")
        return None if outcome.failed or value is None else value[0]

    heading = ["shorted"]
    for corner in CORNERS:
        heading += [f"Z_core {corner} (dBOhm)", f"change {corner} (%)"]
    rows = [heading]
    for label, _, _ in runs:
        row = [label]
        for corner in CORNERS:
            value, reference = z_core(label, corner), z_core("none", corner)
            row.append("FAILED" if value is None else report.number(value, 5))
            row.append("" if label == "none" else
                       "FAILED" if value is None or reference is None else f"{change_pct(value, reference):+.2f}")
        rows.append(row)
    lines += report.table(rows)

    lines += ["", "R_on of each switch at the idle operating point, Re(V_DS / I_D) at 1 MHz with no switch shorted:", ""]
    rows = [["switch"] + [f"{corner} (Ohm)" for corner in CORNERS]]
    for name in found:
        row = [name]
        for corner in CORNERS:
            outcome = outcomes[("none", corner)]
            value = outcome.figures.get(f"ron_{name.lower()}_ohm")
            row.append("FAILED" if outcome.failed or value is None else report.number(value[0], 4))
        rows.append(row)
    lines += report.table(rows)

    failures = []
    for label, _, probed in runs:
        expected = ["z_core_over_dbohm"] + [f"ron_{name.lower()}_ohm" for name in probed]
        for corner in CORNERS:
            outcome = outcomes[(label, corner)]
            absent = [figure for figure in expected if figure not in outcome.figures]
            if outcome.failed:
                failures.append(f"FAILED with {label} shorted at {corner}: {outcome.reason()}")
            elif absent:
                failures.append(f"FAILED with {label} shorted at {corner}: no {', '.join(absent)}")
    if failures:
        lines += [""] + failures
    return "\n".join(lines) + "\n", not failures


if __name__ == "__main__":
    sys.exit(main())
