from metia.records import limits, report, sim

CROSSINGS = [                              # corners the specification's ranges allow beyond the sign-off three
    {"name": "slow_cold_high", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "slow_hot_low", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    {"name": "ss_passives_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "ff_passives_wcs", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs"},
    {"name": "tt_cold_high", "process": "tt", "vdd": 1.32, "temp": -40},
    {"name": "tt_hot_low", "process": "tt", "vdd": 1.08, "temp": 85},
    {"name": "fast_cold_high", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "sf_cold_high", "process": "sf", "vdd": 1.32, "temp": -40},
    {"name": "sf_hot_low", "process": "sf", "vdd": 1.08, "temp": 85},
    {"name": "fs_cold_high", "process": "fs", "vdd": 1.32, "temp": -40},
    {"name": "fs_hot_low", "process": "fs", "vdd": 1.08, "temp": 85},
]
JOBS = 4

DIGITS = 5                                 # as signoff sim prints them, so a verdict near a bound reads true

BENCHES = {                                # each block's shortest bench
    "startup": "bias start-up",
    "idle": "CMFB loop state, offset and power",
    "ac": "core, post amplifier and followers: Z and bandwidth in both ranges",
    "stab": "loop margins",
    "thd": "distortion and headroom",
    "pulse": "pulse response and headroom",
    "clamp": "overload clamp: hold, inp floor and recovery",
    "alr_step": "ambient-light loop: start, settling, residual and power",
}


def figure_order(bench, outcomes, project):
    """Figures in the order printed, then any that a row expects and no run printed."""
    names = []
    for corner in CROSSINGS:
        for name in outcomes[(bench, corner["name"])].figures:
            if name not in names:
                names.append(name)
    for row in project.get("spec", []):
        prefix, _, name = row.get("figure", "").partition(".")
        if prefix == bench and name not in names and any(expects(row, corner) for corner in CROSSINGS):
            names.append(name)
    return names


def expects(row, corner):
    return "statistic" not in row and limits.holds_at(row, corner)


def cell(outcome, rows, corner, name):
    """Text of one table cell and its verdict; a verdict of None marks a missing value."""
    if outcome.error:
        return "FAILED", ""
    if name not in outcome.figures:
        return ("none", None) if any(expects(row, corner) for row in rows) else ("-", "")
    value = outcome.figures[name]
    if value is None:
        return "none", None
    verdict = limits.judge(rows, corner, value)
    return f"{report.value_text(value, DIGITS)} {verdict}".rstrip(), verdict


def record(work):
    project = sim.read_config()
    benches = [sim.project_bench(project, name) for name in BENCHES]
    names = [corner["name"] for corner in CROSSINGS]
    outcomes = sim.simulate(sim.sim_config(project, CROSSINGS, benches, layout=True), list(BENCHES), names, work,
                            schematic=False, jobs=JOBS)
    drawn = ", ".join(cell["name"] for cell in sim.drawn_cells(project)) or "no cell"

    lines = [
        report.header("crossings", f"the netlists that signoff simulates: {drawn} extracted from its layout, "
                                   f"the other cells from {project['library']['schematic']}"),
        "",
        "Each block's shortest bench, run once at the crossings of process, supply, temperature and",
        "passives that the specification's ranges allow beyond tt, slow and fast. Decks and post scripts",
        "are the project's own. A verdict judges the rows of signoff/metia.toml and its limits that hold",
        "at the crossing, and one in parentheses judges a row kept to other corners, for reference.",
        "A range a..b spans the values that a bench printed more than once.",
        "",
    ]
    lines += report.table([["crossing", "process, supply, temperature, passives"]]
                          + [[corner["name"], sim.corner_label(corner)] for corner in CROSSINGS])

    failures = []
    missed = []
    for bench, role in BENCHES.items():
        lines += ["", f"{bench} ({role})", ""]
        rows = [["figure", "limit"] + names]
        for name in figure_order(bench, outcomes, project):
            spec_rows = limits.rows_on(project, f"{bench}.{name}")
            row = [name, limits.describe(spec_rows)]
            for corner in CROSSINGS:
                outcome = outcomes[(bench, corner["name"])]
                text, verdict = cell(outcome, spec_rows, corner, name)
                row.append(text)
                if verdict is None:
                    failures.append((bench, corner["name"], f"no value for {name}"))
                elif verdict.startswith("MISSED"):
                    missed.append(f"{bench}.{name} at {corner['name']}")
            rows.append(row)
        if len(rows) > 1:
            lines += report.table(rows)
        for corner in names:
            outcome = outcomes[(bench, corner)]
            if outcome.error:
                lines.append(f"FAILED at {corner}: {outcome.reason()}")
                failures.append((bench, corner, outcome.reason()))

    lines.append("")
    if missed:
        lines.append("Missed: " + ", ".join(missed) + ".")
    else:
        lines.append("Every row that holds at a crossing is met.")
    if failures:
        lines.append(f"{len(failures)} run(s) or figure(s) failed.")
    else:
        lines.append("Every bench ran at every crossing.")
    return "\n".join(lines) + "\n", not failures
