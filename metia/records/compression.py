import argparse
import math
import re
import sys
from pathlib import Path

from metia.measure import MeasureError, differential, load, pulse_steps, run
from metia.records import report, sim

DECK = "benches/rec_compression.sp"
RAW = "rec_compression.raw"
BENCH = "rec_compression"
OUTPUTS = ("v(outp)", "v(outn)")
PHOTOCURRENT = "i(vpd)"

CORNERS = ["tt", "slow", "fast"]
SPLIT_S = 7e-6                             # between the reference pulse (4 to 6 us) and the swept one (8 to 10 us)

# One record for each range, each with its make target and output file
SWEEPS = {
    "compression": {"make": "compression", "range": "overload", "overload": 1, "reference_ua": 10,
                    "peaks_ua": [20, 100, 150, 200, 250, 500, 2000]},
    "compression_sens": {"make": "compression-sens", "range": "sensitive", "overload": 0, "reference_ua": 1,
                         "peaks_ua": [2, 10, 15, 20, 30, 200, 2000]},
}
PEAKS_UA = SWEEPS["compression"]["peaks_ua"]
REFERENCE_UA = SWEEPS["compression"]["reference_ua"]
LIMIT_DB = 1.0
CURRENT_TOLERANCE = 0.02                   # current step against the peak asked for

FIGURES = ["peak_ua", "zt_ref_dbohm", "zt_dbohm", "compression_db"]
POINTS_HEADING = ["peak (uA)", "Z_T (dBOhm)", "compression (dB)"]
FULL_SCALE_TITLE = "1 dB full scale"
FULL_SCALE_HEADING = ["corner", "peak (uA)"]
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}


class RecordError(Exception):
    pass


# MEASUREMENT

def single_pulse(time, current, output, label):
    """Current step and transimpedance (output step over current step) of the one pulse in a record."""
    steps = pulse_steps(time, current, output)
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} pulses in the {label} part of the record, expected one")
    rise, current_step, output_step = steps[0]
    if current_step == 0:
        raise MeasureError(f"the {label} pulse at {rise:g} s has no current step")
    if output_step == 0:
        raise MeasureError(f"the {label} pulse at {rise:g} s has no output step")
    return current_step, output_step / current_step


def pulse_pair(time, current, output, split=SPLIT_S):
    """(current step, transimpedance) of the pulse before split and of the pulse after it.

    The record is cut in two because find_pulses does not see a pulse
    under a tenth of the largest one, and the swept pulse reaches 50 times
    the reference. The part before split is made as long as the part after
    it, so that pulse_steps averages both pulses over windows of the same
    length.
    """
    start = split - (time[-1] - split)
    if not time[0] <= start < split < time[-1]:
        raise MeasureError(f"split at {split:g} s leaves no two equal parts in the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    before = (time >= start) & (time <= split)
    after = time >= split
    reference = single_pulse(time[before], current[before], output[before], "reference")
    swept = single_pulse(time[after], current[after], output[after], "swept")
    return reference, swept


def compression_db(reference_ohm, ohm):
    """How far the transimpedance has fallen below the reference, positive when compressed."""
    if reference_ohm == 0 or ohm == 0:
        raise MeasureError("zero transimpedance")
    if (reference_ohm > 0) != (ohm > 0):
        raise MeasureError("the swept pulse's output step has the opposite sign of the reference's")
    return 20 * math.log10(abs(reference_ohm) / abs(ohm))


def check_current(measured, wanted, label):
    if wanted is not None and abs(abs(measured) - wanted) > CURRENT_TOLERANCE * wanted:
        raise MeasureError(f"{label} pulse steps by {abs(measured) * 1e6:.4g} uA, "
                           f"{wanted * 1e6:.4g} uA was asked for")


def measure(args):
    time, vectors = load(args.directory, RAW, [*OUTPUTS, PHOTOCURRENT])
    try:
        (reference_a, reference_ohm), (peak_a, ohm) = pulse_pair(
            time, vectors[PHOTOCURRENT], differential(vectors), args.split)
        check_current(reference_a, args.reference, "the reference")
        check_current(peak_a, args.peak, "the swept")
        return {
            "peak_ua": 1e6 * abs(peak_a),
            "zt_ref_dbohm": 20 * math.log10(abs(reference_ohm)),
            "zt_dbohm": 20 * math.log10(abs(ohm)),
            "compression_db": compression_db(reference_ohm, ohm),
        }
    except MeasureError as error:
        raise MeasureError(f"{RAW}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metia.records.compression")
    parser.add_argument("directory")
    parser.add_argument("--peak", type=float, help="swept pulse's peak in A, checked against the record")
    parser.add_argument("--reference", type=float, help="reference pulse's peak in A, checked against the record")
    parser.add_argument("--split", type=float, default=SPLIT_S, help="time in s between the two pulses")
    return run(parser.prog, measure, parser.parse_args(argv))


# FULL SCALE

def full_scale(points, limit_db=LIMIT_DB):
    """Peak where the compression first reaches limit_db, and its text for the record.

    points are (peak_ua, compression_db) in any order, with None for a run
    that failed. The value is linear between the two sweep points that
    bracket limit_db, and None where the sweep does not bracket it or a run
    below the crossing failed.
    """
    ordered = sorted(points, key=lambda point: point[0])
    if not ordered:
        raise ValueError("no sweep points")
    peaks = [peak for peak, _ in ordered]
    if len(set(peaks)) != len(peaks):
        raise ValueError("a peak appears twice in the sweep")

    previous = None
    for peak, compression in ordered:
        if compression is None:
            return None, f"unknown, the run at {peak:g} uA failed"
        if compression >= limit_db:
            if previous is None:
                return None, f"below {peak:g}"
            low_peak, low_compression = previous
            fraction = (limit_db - low_compression) / (compression - low_compression)
            value = low_peak + fraction * (peak - low_peak)
            return value, f"{value:.1f}"
        previous = (peak, compression)
    return None, f"above {ordered[-1][0]:g}"


# RECORD

def run_name(corner, peak_ua):
    return f"{corner}_{peak_ua:g}u"


def sweep_corners(project, sweep=SWEEPS["compression"]):
    """One generated corner for each project corner and peak, with the range and both pulses as parameters."""
    runs = []
    for name in CORNERS:
        corner = sim.project_corner(project, name)
        for peak in sweep["peaks_ua"]:
            params = dict(corner.get("params", {}), overload=sweep["overload"],
                          iref=sweep["reference_ua"] / 1e6, ipeak=peak / 1e6)
            runs.append(dict(corner, name=run_name(name, peak), params=params))
    return runs


def netlist_source(project):
    drawn = sim.drawn_cells(project)
    if not drawn:
        raise sim.SimError(f"{sim.PROJECT_CONFIG} gives no cell a layout, so there is no extracted netlist to run")
    cells = ", ".join(f"{cell['name']} extracted from {cell['layout']}"
                      f" ({PARASITICS.get(cell.get('parasitics', 'c'), cell.get('parasitics'))})"
                      for cell in drawn)
    return f"the channel with {cells} and the other cells' schematic netlists ({project['library']['schematic']})"


def single_value(outcome, figure):
    value = outcome.figures.get(figure)
    if value is None:
        return None
    low, high = value
    return low if low == high else None


def run_failure(outcome):
    """Why a run gave no point, or an empty string."""
    if outcome.failed:
        return outcome.reason()
    absent = [figure for figure in FIGURES if figure not in outcome.figures]
    if absent:
        return "no " + ", ".join(absent)
    repeated = [figure for figure in FIGURES if single_value(outcome, figure) is None]
    if repeated:
        return "more than one value of " + ", ".join(repeated)
    return ""


def record(work, target="compression"):
    """Text of the record and whether every run gave its point."""
    sweep = SWEEPS[target]
    peaks_ua, reference_ua = sweep["peaks_ua"], sweep["reference_ua"]
    project = sim.read_config()
    source = netlist_source(project)
    runs = sweep_corners(project, sweep)
    names = [run["name"] for run in runs]
    bench = {"name": BENCH, "deck": DECK,
             "post": f"python3 -m metia.records.compression $SIGNOFF_DIR --peak $SIGNOFF_IPEAK"
                     f" --reference $SIGNOFF_IREF --split {SPLIT_S:g}"}
    config = sim.sim_config(project, runs, [bench], layout=True)
    outcomes = sim.simulate(config, [BENCH], names, work, schematic=False)

    failures = {}
    for name in names:
        reason = run_failure(outcomes[(BENCH, name)])
        if reason:
            failures[name] = reason

    def figure(name, key):
        return None if name in failures else single_value(outcomes[(BENCH, name)], key)

    lines = [
        report.header(sweep["make"], source),
        "",
        f"Pulse transimpedance of the channel in the {sweep['range']} range against the peak of a unipolar",
        f"photocurrent drawn out of inp ({DECK}). Each run draws a {reference_ua} uA reference pulse and then",
        "one pulse of the given peak, each 2 us long with 10 ns edges. A pulse's transimpedance is its",
        "output step (outp - outn) over its current step, each the mean over the last 20 % of the pulse",
        "less the mean over the last 20 % of the gap before it. The compression is the swept pulse's",
        "transimpedance below the reference pulse's, positive when compressed. The full scale is the",
        f"peak at {LIMIT_DB:g} dB of compression, linear between the two sweep points that bracket it.",
        "",
    ]

    rows = [["corner", "process, supply, temperature, passives", "reference Z_T (dBOhm)"]]
    for name in CORNERS:
        corner = sim.project_corner(project, name)
        values = [figure(run_name(name, peak), "zt_ref_dbohm") for peak in peaks_ua]
        values = [value for value in values if value is not None]
        reference = f"{min(values):.2f} to {max(values):.2f}" if values else "FAILED"
        rows.append([name, sim.corner_label(corner), reference])
    lines += report.table(rows)

    scales = {}
    for name in CORNERS:
        rows = [POINTS_HEADING]
        points = []
        for peak in peaks_ua:
            run = run_name(name, peak)
            zt, compression = figure(run, "zt_dbohm"), figure(run, "compression_db")
            rows.append([f"{peak:g}", "FAILED" if zt is None else f"{zt:.2f}",
                         "FAILED" if compression is None else f"{compression:.3f}"])
            points.append((peak, compression))
        lines += ["", name] + report.table(rows)
        scales[name] = full_scale(points)[1]

    lines += ["", FULL_SCALE_TITLE] + report.table([FULL_SCALE_HEADING] + [[name, text] for name, text in scales.items()])
    if failures:
        lines.append("")
        lines += [f"FAILED at {name}: {reason}" for name, reason in failures.items()]
    return "\n".join(lines) + "\n", not failures


# READING THE RECORD

def cells(line):
    return re.split(r"\s{2,}", line.strip())


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"not a finite number: {text!r} in {line!r}")
    return value


def read_points(block):
    points = []
    for line in block[2:]:
        row = cells(line)
        if len(row) != 3:
            raise RecordError(f"a point needs three columns: {line!r}")
        peak = number(row[0], line)
        if row[1] == "FAILED" and row[2] == "FAILED":
            continue
        points.append((peak, number(row[1], line), number(row[2], line)))
    return points


def read_full_scale(text, line):
    if re.fullmatch(r"(above|below) \d+(\.\d+)?|unknown, the run at \d+(\.\d+)? uA failed", text):
        return None
    return number(text, line)


def read_record(path):
    """Points and full scale of every corner from a record written by make compression.

    Returns {corner: {"points": [(peak_ua, zt_dbohm, compression_db), ...],
    "full_scale_ua": float or None}}. A failed run has no point, and the full
    scale is None where it lies outside the sweep or is unknown. Raises
    RecordError on a missing, truncated or garbled record.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    lines = text.splitlines()
    first_lines = [f"Generated by `make {sweep['make']}`" for sweep in SWEEPS.values()]
    if not lines or not any(lines[0].startswith(first) for first in first_lines):
        raise RecordError(f"{path}: not a record of make compression or make compression-sens")

    blocks, block = [], []
    for line in lines[1:] + [""]:
        if line.strip():
            block.append(line)
        elif block:
            blocks.append(block)
            block = []

    points, scales = {}, None
    try:
        for block in blocks:
            if len(block) >= 2 and cells(block[1]) == POINTS_HEADING:
                corner = block[0].strip()
                if not re.fullmatch(r"\w+", corner) or corner in points:
                    raise RecordError(f"bad or repeated corner {corner!r}")
                points[corner] = read_points(block)
            elif block[0].strip() == FULL_SCALE_TITLE:
                if scales is not None or len(block) < 2 or cells(block[1]) != FULL_SCALE_HEADING:
                    raise RecordError("the full scale table is repeated or has no heading")
                scales = {}
                for line in block[2:]:
                    row = cells(line)
                    if len(row) != 2 or row[0] in scales:
                        raise RecordError(f"bad full scale row {line!r}")
                    scales[row[0]] = read_full_scale(row[1], line)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error

    if scales is None:
        raise RecordError(f"{path}: no full scale table")
    if not points or set(points) != set(scales):
        raise RecordError(f"{path}: corners with points ({', '.join(points) or 'none'}) and with a full scale "
                          f"({', '.join(scales) or 'none'}) differ")
    return {corner: {"points": points[corner], "full_scale_ua": scales[corner]} for corner in points}


if __name__ == "__main__":
    sys.exit(main())
