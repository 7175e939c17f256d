import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "cases"

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# RAW FILE WRITER

def vector_type(name):
    if name == "time":
        return "time"
    if name == "frequency":
        return "frequency grid=3"
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i(") or name.endswith("#branch"):
        return "current"
    return "notype"


def raw_bytes(columns, ascii=False, title="test vectors", plotname=None):
    """An ngspice raw file; the first column is the scale."""
    names = list(columns)
    data = [np.asarray(columns[name]) for name in names]
    points = data[0].size
    complex_data = any(np.iscomplexobj(values) for values in data)
    if plotname is None:
        plotname = "AC Analysis" if names[0] == "frequency" else "Transient Analysis"

    header = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]

    if ascii:
        lines = header + ["Values:"]
        for point in range(points):
            for index, values in enumerate(data):
                value = values[point]
                text = (f"{value.real:.15e},{value.imag:.15e}" if complex_data
                        else f"{value:.15e}")
                lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
            lines.append("")
        return ("\n".join(lines) + "\n").encode()

    table = np.stack([values.astype(complex if complex_data else float) for values in data], axis=1)
    if complex_data:
        table = np.stack([table.real, table.imag], axis=2)
    body = table.astype("<f8").tobytes()
    return ("\n".join(header + ["Binary:"]) + "\n").encode() + body


def write_raw(path, columns, **options):
    Path(path).write_bytes(raw_bytes(columns, **options))
    return path


def copy_case(source, directory, name):
    shutil.copyfile(source, Path(directory) / name)


# SYNTHETIC LOOPS

def injection_ratios(forward, source_impedance, load_impedance):
    """tv and ti of a loop broken between a source and a load impedance.

    The forward gain drives the source side with -forward times the load
    voltage, so the true loop gain is forward * Zl / (Zs + Zl).
    """
    tv = forward + source_impedance / load_impedance
    ti = (forward + 1) * load_impedance / source_impedance
    return tv, ti


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(gain, first_pole, second_pole):
    """Unity frequency and phase margin of a two-pole loop, in closed form."""
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))
    return unity, margin


def write_loop(path, frequency, forward, source_impedance=10e3, load_impedance=10e3):
    tv, ti = injection_ratios(forward, source_impedance, load_impedance)
    return write_raw(path, {"frequency": frequency.astype(complex), "tv": tv, "ti": ti})


def corrupt(path):
    """Cut a file in half, as a run that stopped while writing it."""
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])


def rc_bandwidth(resistance, capacitance):
    """-3 dB point of a first-order network, relative to its 1 MHz level."""
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return corner * np.sqrt(10 ** 0.3 * (1 + (1e6 / corner) ** 2) - 1), corner


# SHUNT-FEEDBACK CORE

def core_z_matrix(core, frequency):
    """Two-port impedance matrix of a model.Core, from its nodal admittances."""
    s = 2j * np.pi * frequency
    y_f = 1 / core.r_f + s * core.c_f
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = s * core.c_in + y_f
    y[:, 0, 1] = -y_f
    y[:, 1, 0] = core.g_m - y_f
    y[:, 1, 1] = 1 / core.r_o + s * core.c_out + y_f
    return np.linalg.inv(y)


# RUNNING THE SCRIPTS

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_main(module, argv, capsys):
    """Run a post script in process; return (exit code, figures, stderr)."""
    code = module.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, parse_figures(captured.out), captured.err


def run_cli(name, *argv):
    """Run python3 -m metia.post.NAME from the project root."""
    result = subprocess.run(
        [sys.executable, "-m", f"metia.post.{name}", *[str(arg) for arg in argv]],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result
