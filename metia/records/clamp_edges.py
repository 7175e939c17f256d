from metia.records import compression, report, sim

BENCH = "clamp"
CORNERS = ["slow"]                         # the corner with the least room below the trip
EDGES_NS = [2, 5]                          # 10 ns is the sign-off case, judged by the rows
COLUMNS = [                                # figure, heading, format
    ("ratio_sens", "hold sens", "{:.3f}"),
    ("ratio_over", "hold over", "{:.3f}"),
    ("inp_min_sens_v", "inp min sens (V)", "{:.3f}"),
    ("inp_min_over_v", "inp min over (V)", "{:.3f}"),
    ("recovery_sens_ns", "recovery sens (ns)", "{:.1f}"),
    ("recovery_over_ns", "recovery over (ns)", "{:.1f}"),
]


def run_name(corner, edge_ns):
    return f"{corner}_{edge_ns:g}ns"


def sweep_corners(project):
    """One generated corner for each project corner and edge time."""
    runs = []
    for name in CORNERS:
        corner = sim.project_corner(project, name)
        for edge in EDGES_NS:
            params = dict(corner.get("params", {}), edge=edge * 1e-9)
            runs.append(dict(corner, name=run_name(name, edge), params=params))
    return runs


def cell_text(outcome, figure, form):
    value = outcome.figures.get(figure)
    if value is None:
        return "FAILED"
    low, high = value
    return form.format(low) if low == high else f"{form.format(low)}..{form.format(high)}"


def record(work):
    """Text of the record and whether every run gave its figures."""
    project = sim.read_config()
    source = compression.netlist_source(project)
    runs = sweep_corners(project)
    names = [run["name"] for run in runs]
    bench = {key: value for key, value in sim.project_bench(project, BENCH).items() if key in ("name", "deck", "post")}
    config = sim.sim_config(project, runs, [bench], layout=True)
    outcomes = sim.simulate(config, [BENCH], names, work, schematic=False)

    lines = [
        report.header("clamp-edges", source),
        "",
        f"The clamp bench ({bench['deck']}) with the photocurrent's edges at 2 and 5 ns instead of",
        "the 10 ns of the sign-off rows. Each run draws pulses of full scale, a middle peak and 2 mA,",
        "20 ns and 1 us wide at half height, in both ranges. hold is the lowest output over the second",
        "half of the larger pulses over the full-scale pulse's level, inp min the lowest voltage of inp,",
        "and recovery the time after the 2 mA, 20 ns pulse until the output stays within 10 mV of its",
        "baseline. The rows ask for hold of at least 0.8, inp above 0.1 V and recovery within 150 ns.",
        "",
    ]
    rows = [["corner", "edge (ns)", *[heading for _, heading, _ in COLUMNS]]]
    failures = {}
    for corner in CORNERS:
        for edge in EDGES_NS:
            name = run_name(corner, edge)
            outcome = outcomes[(BENCH, name)]
            missing = [figure for figure, _, _ in COLUMNS if outcome.figures.get(figure) is None]
            if outcome.failed or missing:
                failures[name] = outcome.reason() or "no " + ", ".join(missing)
            rows.append([corner, f"{edge:g}", *[cell_text(outcome, figure, form) for figure, _, form in COLUMNS]])
    lines += report.table(rows)
    if failures:
        lines.append("")
        lines += [f"FAILED at {name}: {reason}" for name, reason in failures.items()]
    return "\n".join(lines) + "\n", not failures
