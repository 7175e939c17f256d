"""Headroom bench on the netlist that signoff simulates, schematic or extracted.

signoff runs this as a command bench. It finds the core's tails and loads by their
connections in $SIGNOFF_NETLIST (an extracted device comes in fingers), takes operating
points at rest and at the peaks of the thd and pulse benches, and prints the smallest
V_DS less V_DSAT of each group.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from metia.measure import MeasureError, print_figures

CELL = "metia_tia_core"
DECK = Path(__file__).resolve().parents[1] / "benches" / "headroom.sp"
CHANNEL = Path(__file__).resolve().parents[1] / "spice" / "metia_channel.spice"

# model, gate, signal terminals, rail
GROUPS = {
    "tail": ("sg13_lv_nmos", "ib", {"sp", "sn"}, "vss"),
    "load": ("sg13_lv_pmos", "vcmfb", {"outp", "outn"}, "vdd"),
}

# range, photocurrent: rest and the peaks of the thd and pulse benches
CASES = [("over", 0.0), ("over", 100e-6), ("sens", 0.0), ("sens", 10e-6)]


def core_devices(text):
    """Instance names of the tails and loads in the core, found by their connections."""
    match = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if match is None:
        raise MeasureError(f".subckt {CELL} not found")
    found = {group: {} for group in GROUPS}
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for group, (kind, gate_net, signals, rail) in GROUPS.items():
            ends = {drain, source}
            if model == kind and gate == gate_net and rail in ends and ends & signals:
                signal = (ends - {rail}).pop()
                found[group].setdefault(signal, []).append(words[0].lower())
    for group, (kind, gate_net, signals, rail) in GROUPS.items():
        missing = sorted(signals - set(found[group]))
        if missing:
            raise MeasureError(f"no {group} device of {CELL} on {', '.join(missing)}")
    return found


def parameter(instance, model, name):
    return f"@n.xdut.xcore.{instance}.n{model}[{name}]"


def control(devices):
    """The .control block: one operating point a case, each device's V_DS and V_DSAT."""
    lines = [".control", "set num_threads=1"]
    for label, current in CASES:
        lines += [f"alterparam overload={1 if label == 'over' else 0}", f"alterparam ipeak={current:g}",
                  "reset", "op", f"echo CASE {label} {current:g}"]
        for group, per_signal in devices.items():
            model = GROUPS[group][0]
            for signal, instances in sorted(per_signal.items()):
                for instance in instances:
                    lines.append(f"print {parameter(instance, model, 'vds')} {parameter(instance, model, 'vdss')}")
    return "\n".join(lines + [".endc", ".end", ""])


def margins(log, devices):
    """Smallest V_DS less V_DSAT in mV: tails over every case, loads at rest and at the peaks."""
    values, case = {}, None
    for line in log.splitlines():
        if line.startswith("CASE "):
            case = tuple(line.split()[1:3])
            values[case] = {}
            continue
        match = re.match(r"^(@\S+)\s*=\s*(\S+)\s*$", line)
        if match and case is not None:
            try:
                values[case][match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable value in line '{line}'") from error

    expected = [(label, f"{current:g}") for label, current in CASES]
    if list(values) != expected:
        raise MeasureError(f"cases {list(values)} in the log, expected {expected}")

    worst = {"tail_margin_mv": None, "load_rest_margin_mv": None, "load_peak_margin_mv": None}
    for (label, current), printed in values.items():
        at_rest = float(current) == 0.0
        for group, per_signal in devices.items():
            model = GROUPS[group][0]
            for instances in per_signal.values():
                for instance in instances:
                    keys = [parameter(instance, model, name).lower() for name in ("vds", "vdss")]
                    if any(key not in printed for key in keys):
                        raise MeasureError(f"{instance} has no V_DS or V_DSAT in case {label} {current}")
                    margin = 1e3 * (abs(printed[keys[0]]) - abs(printed[keys[1]]))
                    if group == "tail":
                        name = "tail_margin_mv"
                    else:
                        name = "load_rest_margin_mv" if at_rest else "load_peak_margin_mv"
                    if worst[name] is None or margin < worst[name]:
                        worst[name] = margin
    return worst


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"headroom_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        devices = core_devices(cells.read_text())
        title, body = DECK.read_text().split("\n", 1)
        deck = "\n".join([title, f".include {header}", f".include {cells}", f".include {CHANNEL}", body, control(devices)])
        (work / "headroom.sp").write_text(deck)
    except (OSError, MeasureError) as error:
        print(f"headroom_bench: {error}", file=sys.stderr)
        return 1

    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=work, capture_output=True, text=True)
    (work / "headroom.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
        print(f"headroom_bench: ngspice failed, see {work / 'headroom.log'}", file=sys.stderr)
        return 1

    try:
        print_figures(margins(done.stdout, devices))
    except MeasureError as error:
        print(f"headroom_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
