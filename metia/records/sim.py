import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PROJECT_CONFIG = "signoff/metia.toml"
JOBS = 2
TIMEOUT_S = 3600
LAYOUT_KEYS = ("name", "layout", "schematic", "parasitics", "extracted")

FIGURE = re.compile(r"(\w+)=([^,\s]+)")
FIGURE_LIST = re.compile(r"\w+=[^,\s]+(, \w+=[^,\s]+)*")


class SimError(Exception):
    pass


# PROJECT CONFIGURATION

def read_config(path=PROJECT_CONFIG, root=None):
    """A configuration with its includes merged: tables by key, arrays appended."""
    root = ROOT if root is None else root
    path = Path(root) / path
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{path}: {error}") from error

    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        merge(merged, read_config(include, root))
    merge(merged, config)
    return merged


def merge(into, config):
    for key, value in config.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


def project_corner(config, name):
    for corner in config.get("corner", []):
        if corner["name"] == name:
            return dict(corner)
    raise SimError(f"{PROJECT_CONFIG} has no corner {name}")


def project_bench(config, name):
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return dict(bench)
    raise SimError(f"{PROJECT_CONFIG} has no bench {name}")


def corner_label(corner):
    """Process, supply, temperature and passives in a few words."""
    passives = []
    for key in ("res", "cap"):
        if key in corner:
            passives.append(f"{key} {corner[key]}")
    label = f"{corner['process']} {corner['vdd']:g} V {corner['temp']:g} C"
    return label + (", " + ", ".join(passives) if passives else "")


# GENERATED CONFIGURATION

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            raise SimError(f"cannot write {value} to TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SimError(f"cannot write {type(value).__name__} to TOML")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines)


def drawn_cells(project):
    """The project's [[cell]] entries that have a layout, with their layout keys only."""
    return [{key: cell[key] for key in LAYOUT_KEYS if key in cell}
            for cell in project.get("cell", []) if cell.get("layout")]


def sim_config(project, corners, benches, schematic=None, layout=False):
    """Text of a configuration for signoff sim: the project's kit, cells and
    options, with only the given corners and benches and no rows. With
    layout, the drawn cells keep their layouts, so that a run without
    --schematic simulates their extraction."""
    library = dict(project["library"])
    if schematic is not None:
        library["schematic"] = schematic
    parts = [f"kind = {toml_value(project['kind'])}\nkit = {toml_value(project['kit'])}"]
    for table in ("models", "spice"):
        if table in project:
            parts.append(toml_table(f"[{table}]", project[table]))
    parts.append(toml_table("[library]", library))
    if layout:
        parts += [toml_table("[[cell]]", cell) for cell in drawn_cells(project)]
    parts += [toml_table("[[corner]]", corner) for corner in corners]
    parts += [toml_table("[[bench]]", bench) for bench in benches]
    return "\n\n".join(parts) + "\n"


# RUNNING SIGNOFF SIM

@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)   # name -> (low, high), or None where it printed none
    error: str = ""

    @property
    def failed(self):
        return bool(self.error) or any(value is None for value in self.figures.values())

    def reason(self):
        if self.error:
            return self.error
        empty = [name for name, value in self.figures.items() if value is None]
        return "no value for " + ", ".join(empty) if empty else ""


def parse_value(text):
    if text == "none":
        return None
    try:
        if ".." in text:
            low, high = sorted(float(part) for part in text.split("..", 1))
        else:
            low = high = float(text)
    except ValueError as error:
        raise SimError(f"unreadable figure value {text!r}") from error
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SimError(f"figure value {text!r} is not finite")
    return low, high


def parse_output(text, benches, corners):
    """Outcome of every bench at every corner from signoff sim's output.

    signoff sim prints one line a run, "BENCH CORNER: name=value, ..." or
    "BENCH CORNER: what went wrong". A run without its line has failed.
    """
    outcomes = {}
    for line in text.splitlines():
        for bench in benches:
            for corner in corners:
                prefix = f"{bench} {corner}: "
                if not line.startswith(prefix):
                    continue
                body = line[len(prefix):].strip()
                if (bench, corner) in outcomes:
                    outcomes[(bench, corner)] = Outcome(error="more than one result line")
                elif FIGURE_LIST.fullmatch(body):
                    try:
                        figures = {name: parse_value(value) for name, value in FIGURE.findall(body)}
                        outcomes[(bench, corner)] = Outcome(figures=figures)
                    except SimError as error:
                        outcomes[(bench, corner)] = Outcome(error=str(error))
                else:
                    outcomes[(bench, corner)] = Outcome(error=body)

    last = next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
    for bench in benches:
        for corner in corners:
            if (bench, corner) not in outcomes:
                outcomes[(bench, corner)] = Outcome(error=f"no result from signoff sim ({last.strip()})")
    return outcomes


def simulate(config_text, benches, corners, work, schematic=True, jobs=JOBS):
    """Run signoff sim on a generated configuration; outcomes by (bench, corner).

    schematic=False simulates the extraction of every cell that the
    configuration gives a layout.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    config_path = work / "records.toml"
    config_path.write_text(config_text)
    command = ["signoff", "sim", str(config_path), *benches,
               "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(work / "sim")]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        output = result.stdout + result.stderr
    except FileNotFoundError:
        output = "signoff is not installed"
    except subprocess.TimeoutExpired:
        output = f"signoff sim ran over {TIMEOUT_S} s"
    (work / "sim.log").write_text(output)
    output = output.replace(f"{ROOT}/", "")
    return parse_output(output, benches, corners)
