import math
import os
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from helpers import DECKS, ROOT, run_main, write_raw
from metia.records import crossings, limits, netlist, sim, stages, switches

CORE = (DECKS / "rec_core.spice").read_text()
EXTRACTED = (DECKS / "rec_core_extracted.spice").read_text()
GROUPS = {"XMsfp": ("xp", "outp", ["X0", "X1", "X2"]), "XMsl": ("an", "ap", ["X4", "X5"])}


def corrupt(path):
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])


# NETLIST

def test_nodes_follow_continuation_lines():
    found = netlist.nodes(CORE, "metia_tia_core")
    assert {"inp", "outp", "xp", "ap", "an", "rangeb", "ib"} <= found
    assert "sg13_lv_pmos" not in found and "XMsfp" not in found
    line = netlist.find_instance(CORE, "metia_tia_core", "xmsfp")
    assert line.endswith("ng=12 m=1")
    assert netlist.drain_source(line) == ("xp", "outp")


def test_short_and_probe():
    text = netlist.rewrite_switches(CORE, "metia_tia_core", ["XMsfp"], ["XMsl"])
    assert "rshort_xmsfp xp outp 1m" in text
    assert netlist.find_instance(text, "metia_tia_core", "XMsfp") is None
    assert "vprobe_d_xmsl an probe_d_xmsl 0" in text
    assert "vprobe_s_xmsl probe_s_xmsl ap 0" in text
    assert "XMsl probe_d_xmsl rangeb probe_s_xmsl ap sg13_lv_pmos" in text


def test_fingers_of_extracted_switch():
    for name, (_, _, instances) in GROUPS.items():
        assert netlist.fingers(EXTRACTED, "metia_tia_core", netlist.find_instance(CORE, "metia_tia_core", name)) \
            == instances
    assert netlist.subckt_text(EXTRACTED, "metia_tia_core").startswith(".subckt metia_tia_core vdd vss inp")


def test_short_and_probe_fingers():
    text = netlist.rewrite_switches(EXTRACTED, "metia_tia_core", ["XMsfp"], ["XMsl"], GROUPS)
    assert text.count("rshort_xmsfp xp outp 1m") == 1
    assert all(netlist.find_instance(text, "metia_tia_core", name) is None for name in ("X0", "X1", "X2"))
    assert netlist.find_instance(text, "metia_tia_core", "X3") is not None
    assert "X4 probe_d_xmsl rangeb probe_s_xmsl ap sg13_lv_pmos" in text
    assert "X5 probe_s_xmsl rangeb probe_d_xmsl ap sg13_lv_pmos" in text
    assert text.count("vprobe_d_xmsl an probe_d_xmsl 0") == 1
    assert text.count("vprobe_s_xmsl probe_s_xmsl ap 0") == 1


def test_rewrite_refuses_unknown_switch_and_cell():
    with pytest.raises(netlist.NetlistError, match="xmss"):
        netlist.rewrite_switches(CORE, "metia_tia_core", ["XMss"], [])
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.nodes(CORE, "metia_postamp")
    with pytest.raises(netlist.NetlistError, match="four-terminal"):
        netlist.rewrite_switches(CORE, "metia_tia_core", ["rf"], [])


# STAGES

OMEGA = 2 * math.pi * 1e6


def stage_signal(time, amplitude, hd2, hd3):
    return amplitude * (np.sin(OMEGA * time) + hd2 * np.cos(2 * OMEGA * time) + hd3 * np.sin(3 * OMEGA * time))


def stages_raw(path, tails, drop=None):
    time = np.linspace(0, 6e-6, 12001)
    columns = {"time": time}
    for name, (amplitude, hd2, hd3, common) in {
        "xdut.cop": (0.1, 0.02, 0.005, 0.7 + 0.01 * np.sin(2 * OMEGA * time)),
        "xdut.pop": (0.2, 0.01, 0.004, 0.5),
        "outp": (0.18, -0.005, 0.003, 0.4),
    }.items():
        difference = stage_signal(time, amplitude, hd2, hd3)
        columns[f"v({name})"] = common + difference / 2
        columns[f"v({name[:-1]}n)"] = common - difference / 2
    columns["v(inp)"] = 0.6 + 0.03 * np.sin(OMEGA * time) + 0.01 * np.sin(OMEGA * time)
    columns["v(inn)"] = 0.6 + 0.03 * np.sin(OMEGA * time) - 0.01 * np.sin(OMEGA * time)
    for node, minimum in tails.items():
        columns[f"v(xdut.xcore.{node})"] = minimum + 0.05 * (1 + np.cos(OMEGA * time))
    columns.pop(drop, None)
    write_raw(path / "rec_stages.raw", columns)


def core_netlist(path, nodes):
    lines = [".subckt metia_tia_core vdd vss inp inn outp outn"]
    lines += [f"r{index} {node} vss 1k" for index, node in enumerate(nodes)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


@pytest.mark.parametrize("tails", [{"sp": 0.21, "sn": 0.26}, {"sp": 0.26, "sn": 0.21}, {"tail": 0.21}])
def test_stages_known_signals(tmp_path, capsys, tails):
    stages_raw(tmp_path, tails)
    spice = core_netlist(tmp_path / "core.spice", list(tails))
    code, figures, error = run_main(stages, [tmp_path, "--netlist", spice], capsys)
    assert code == 0, error
    assert figures["core_hd2_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["core_hd3_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["post_hd2_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["post_hd3_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["out_hd2_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["out_hd3_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["out_thd_pct"] == pytest.approx(math.hypot(0.5, 0.3), abs=1e-3)
    assert figures["in_cm_pp_mv"] == pytest.approx(60, abs=0.01)
    assert figures["core_cm_pp_mv"] == pytest.approx(20, abs=0.01)
    assert figures["tail_min_v"] == pytest.approx(0.21, abs=1e-4)


def test_stages_tail_table_against_netlist(tmp_path, capsys):
    stages_raw(tmp_path, {"sp": 0.21, "sn": 0.26})
    spice = core_netlist(tmp_path / "core.spice", ["sn", "bias"])
    code, figures, _ = run_main(stages, [tmp_path, "--netlist", spice], capsys)
    assert code == 0
    assert figures["tail_min_v"] == pytest.approx(0.26, abs=1e-4)

    core_netlist(spice, ["bias"])
    code, figures, error = run_main(stages, [tmp_path, "--netlist", spice], capsys)
    assert code != 0 and figures == {}
    assert "none of the tail nodes" in error


@pytest.mark.parametrize("drop", ["v(xdut.pon)", "v(xdut.xcore.sp)"])
def test_stages_missing_vector(tmp_path, capsys, drop):
    stages_raw(tmp_path, {"sp": 0.21}, drop=drop)
    spice = core_netlist(tmp_path / "core.spice", ["sp"])
    code, figures, error = run_main(stages, [tmp_path, "--netlist", spice], capsys)
    assert code != 0 and figures == {}
    assert drop in error


def test_stages_corrupt_raw_and_missing_netlist(tmp_path, capsys):
    stages_raw(tmp_path, {"tail": 0.2})
    spice = core_netlist(tmp_path / "core.spice", ["tail"])
    corrupt(tmp_path / "rec_stages.raw")
    code, figures, error = run_main(stages, [tmp_path, "--netlist", spice], capsys)
    assert code != 0 and figures == {} and "rec_stages.raw" in error
    code, figures, error = run_main(stages, [tmp_path, "--netlist", tmp_path / "absent.spice"], capsys)
    assert code != 0 and figures == {} and "absent.spice" in error


# SWITCHES

def switch_run(folder, shorted, probed, core=CORE, groups=None):
    """The stand-in channel of tests/cases with the core rewritten, simulated."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the stand-in channel cannot run")
    shutil.copyfile(DECKS / "rec_switches.sp", folder / "rec_switches.sp")
    spice = folder / "core.spice"
    spice.write_text(netlist.rewrite_switches(core, "metia_tia_core", shorted, probed, groups))
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "rec_switches.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or not (folder / "rec_switches.raw").is_file():
        pytest.fail(f"ngspice -b rec_switches.sp failed:\n{result.stdout}{result.stderr}")
    return spice


def test_switches_probed(tmp_path, capsys):
    spice = switch_run(tmp_path, [], ["XMsfp", "XMsl"])
    code, figures, error = run_main(switches, [tmp_path, "--netlist", spice], capsys)
    assert code == 0, error
    assert figures["z_core_over_dbohm"] == pytest.approx(20 * math.log10(4000), abs=1e-3)
    assert figures["ron_xmsfp_ohm"] == pytest.approx(100, rel=1e-4)
    assert figures["ron_xmsl_ohm"] == pytest.approx(150, rel=1e-4)


@pytest.mark.parametrize("shorted", [[], ["XMsfp"]])
def test_switches_probed_in_fingers(tmp_path, capsys, shorted):
    # X3 is no switch and stays in
    reference = tmp_path / "reference"
    reference.mkdir()
    spice = switch_run(reference, shorted, [name for name in GROUPS if name not in shorted], EXTRACTED, GROUPS)
    code, figures, error = run_main(switches, [reference, "--netlist", spice], capsys)
    assert code == 0, error
    assert figures["ron_xmsl_ohm"] == pytest.approx(150, rel=1e-4)
    if not shorted:
        assert figures["ron_xmsfp_ohm"] == pytest.approx(100, rel=1e-4)
    else:
        assert "ron_xmsfp_ohm" not in figures


def test_switches_one_shorted(tmp_path, capsys):
    spice = switch_run(tmp_path, ["XMsfp"], ["XMsl"])
    code, figures, error = run_main(switches, [tmp_path, "--netlist", spice], capsys)
    assert code == 0, error
    assert figures["z_core_over_dbohm"] == pytest.approx(20 * math.log10(3800), abs=1e-3)
    assert figures["ron_xmsl_ohm"] == pytest.approx(150, rel=1e-4)
    assert "ron_xmsfp_ohm" not in figures


def test_switches_without_probes_or_vectors(tmp_path, capsys):
    spice = switch_run(tmp_path, [], ["XMsfp", "XMsl"])
    plain = tmp_path / "plain.spice"
    plain.write_text(CORE)
    code, figures, error = run_main(switches, [tmp_path, "--netlist", plain], capsys)
    assert code != 0 and figures == {} and "no probes" in error

    corrupt(tmp_path / "rec_switches.raw")
    code, figures, error = run_main(switches, [tmp_path, "--netlist", spice], capsys)
    assert code != 0 and figures == {} and "rec_switches.raw" in error


def test_change_in_percent():
    assert switches.change_pct(61.0 - 20 * math.log10(2), 61.0) == pytest.approx(-50)
    assert switches.change_pct(61.0 + 20 * math.log10(2), 61.0) == pytest.approx(100)


def test_variants_short_each_alone():
    runs = switches.variants(["XMsfp", "XMsl"])
    assert runs == [("none", [], ["XMsfp", "XMsl"]), ("all", ["XMsfp", "XMsl"], []),
                    ("XMsfp", ["XMsfp"], ["XMsl"]), ("XMsl", ["XMsl"], ["XMsfp"])]


# SIGNOFF SIM OUTPUT

SIM_OUTPUT = """\
ac tt: zt_sens_dbohm=86.006, bw_ratio=1.0091, step_db=19.907
pulse tt: tail_vds_min_v=0.2554..0.18401, zt_err_db=0.21716
pulse tt temp=85 vdd=1.08: tail_vds_min_v=0.12146, zt_err_db=1.4828
stab tt: the post of bench stab exited with 1: loop_cm_sens.raw: |T| = 0.62; see post.log
idle tt: vcm_err_mv=none, power_mw=3.1877
Not a sign-off.
"""


def test_parse_output():
    outcomes = sim.parse_output(SIM_OUTPUT, ["ac", "pulse", "stab", "idle", "thd"], ["tt"])
    assert outcomes[("ac", "tt")].figures == {"zt_sens_dbohm": (86.006, 86.006), "bw_ratio": (1.0091, 1.0091),
                                              "step_db": (19.907, 19.907)}
    assert not outcomes[("ac", "tt")].failed
    assert outcomes[("pulse", "tt")].figures["tail_vds_min_v"] == (0.18401, 0.2554)
    assert outcomes[("pulse", "tt")].figures["zt_err_db"] == (0.21716, 0.21716)
    assert outcomes[("stab", "tt")].failed and "|T| = 0.62" in outcomes[("stab", "tt")].reason()
    assert outcomes[("idle", "tt")].failed and outcomes[("idle", "tt")].reason() == "no value for vcm_err_mv"
    assert outcomes[("thd", "tt")].failed and "Not a sign-off" in outcomes[("thd", "tt")].reason()


def test_parse_output_garbled():
    outcomes = sim.parse_output("ac tt: zt_sens_dbohm=86.0x, step_db=19.9\n", ["ac"], ["tt"])
    assert outcomes[("ac", "tt")].failed and "86.0x" in outcomes[("ac", "tt")].reason()
    outcomes = sim.parse_output("ac tt: zt_sens_dbohm=1\nac tt: zt_sens_dbohm=2\n", ["ac"], ["tt"])
    assert outcomes[("ac", "tt")].failed


def test_generated_config_reads_back():
    project = sim.read_config()
    corner = {"name": "hot", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs"}
    bench = {"name": "rec_x", "deck": "benches/rec_x.sp", "post": 'python3 -c "print(1)" $SIGNOFF_DIR'}
    text = sim.sim_config(project, [corner], [bench], schematic="build/x/{cell}.spice")
    config = tomllib.loads(text)
    assert config["corner"] == [corner] and config["bench"] == [bench]
    assert config["library"]["schematic"] == "build/x/{cell}.spice"
    assert config["library"]["cells"] == project["library"]["cells"]
    assert "spec" not in config


# LIMITS

CORNER = {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85}
ROWS = [
    {"name": "low", "figure": "b.x", "min": 1.0, "unit": "V"},
    {"name": "high", "figure": "b.x", "max": 3.0, "unit": "V", "at": {"vdd": 1.08, "temp": [27, 85]}},
    {"name": "typical", "figure": "b.y", "min": 19.6, "max": 20.4, "corners": ["tt"]},
    {"name": "sigma", "figure": "b.z", "max": 15, "statistic": "sigma", "samples": 30, "corners": ["tt"]},
    {"name": "wish", "figure": "b.x", "max": 2.0, "stretch": True},
]


@pytest.mark.parametrize("value, verdict", [
    ((1.5, 1.5), "met"),
    ((0.5, 1.5), "MISSED"),
    ((1.5, 2.5), "met, stretch missed"),
    ((1.5, 3.5), "MISSED, stretch missed"),
])
def test_judge_both_ends(value, verdict):
    rows = limits.rows_on({"spec": ROWS}, "b.x")
    assert limits.judge(rows, CORNER, value) == verdict
    low, high = value
    assert limits.judge(rows, CORNER, sim.parse_value(f"{high}..{low}")) == verdict


def test_judge_holds_at_supply_and_temperature():
    rows = limits.rows_on({"spec": ROWS}, "b.x")
    assert limits.judge(rows, CORNER, (1.5, 3.5)) == "MISSED, stretch missed"
    assert limits.judge(rows, dict(CORNER, temp=-40), (1.5, 3.5)) == "met, stretch missed"
    assert limits.judge(rows, dict(CORNER, vdd=1.32), (1.5, 1.5)) == "met"


def test_judge_reference_and_statistic():
    typical = limits.rows_on({"spec": ROWS}, "b.y")
    assert limits.judge(typical, CORNER, (19.9, 19.9)) == "(met)"
    assert limits.judge(typical, CORNER, (19.4, 19.4)) == "(MISSED)"
    assert limits.judge(typical, CORNER, (20.5, 20.5)) == "(MISSED)"
    assert limits.judge(typical, {"name": "tt", "vdd": 1.2, "temp": 27}, (19.4, 19.4)) == "MISSED"
    assert limits.judge(limits.rows_on({"spec": ROWS}, "b.z"), CORNER, (99, 99)) == ""
    assert limits.judge([], CORNER, (1, 1)) == ""
    assert limits.judge(typical, CORNER, None) == ""


def test_describe():
    assert limits.describe(ROWS[:2]) == "at least 1 V; at most 3 V"
    assert limits.describe([ROWS[2]]) == "19.6 to 20.4 at tt"
    assert limits.describe([dict(ROWS[2], corners=None), ROWS[2]]) == "19.6 to 20.4"
    assert limits.describe([ROWS[3]]) == "sigma at most 15 at tt"


# RECORDS

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's configuration with a stand-in core netlist."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    return tmp_path


def fake_simulate(figures, errors=(), calls=None):
    def simulate(config_text, benches, corners, work, schematic=True, jobs=sim.JOBS):
        if calls is not None:
            calls.append({"config": config_text, "schematic": schematic})
        return {(bench, corner): sim.Outcome(error="ngspice stopped") if (bench, corner) in errors
                else sim.Outcome(figures=dict(figures(bench, corner, work)))
                for bench in benches for corner in corners}
    return simulate


def test_crossings_record_fails_loudly(project, monkeypatch):
    def figures(bench, corner, work):
        if bench == "thd":
            return {"thd_pct": (0.8, 0.8) if corner == "ff_passives_wcs" else (3.0, 3.0)}
        if bench == "idle":
            return {"vcm_err_mv": None}
        if bench == "ac":
            return {"bw_sens_mhz": (40.0, 40.0) if corner == "ss_passives_bcs" else (60.0, 60.0)}
        return {"value": (1.0, 1.0)}
    calls = []
    monkeypatch.setattr(sim, "simulate", fake_simulate(figures, errors={("stab", "fast_hot_low")}, calls=calls))
    text, complete = crossings.record(project / "work")
    assert not complete
    # the drawn core is simulated from its extraction, as signoff does
    assert calls[0]["schematic"] is False
    assert text.startswith("Generated by `make crossings`")
    assert "FAILED at fast_hot_low: ngspice stopped" in text
    assert "thd.thd_pct at slow_cold_high" in text and "thd.thd_pct at ff_passives_wcs" not in text
    assert "0.8 met" in text and "3 MISSED" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines["vcm_err_mv"].split()[-1] == "none"
    # a row's figure that no run printed counts as failed, with its limit shown
    assert lines["t_start_us"].split()[-5:] == ["none"] * 5 and "at most 20 us" in lines["t_start_us"]
    assert "Missed: ac.bw_sens_mhz at ss_passives_bcs, thd.thd_pct at slow_cold_high" in text
    assert "40 MISSED, stretch missed" in lines["bw_sens_mhz"] and "60 met, stretch missed" in lines["bw_sens_mhz"]


def test_stages_record(project, monkeypatch):
    core_netlist(project / "build/netlist/metia_tia_core.spice", ["sn"])
    values = {name: (1.0, 1.0) for name, _ in stages.FIGURES}
    monkeypatch.setattr(sim, "simulate", fake_simulate(lambda *_: values, errors={("rec_stages", "hot_low_ff")}))
    text, complete = stages.record(project / "work")
    assert not complete
    assert "exist in metia_tia_core (sn)." in text
    assert "FAILED at hot_low_ff: ngspice stopped" in text

    core_netlist(project / "build/netlist/metia_tia_core.spice", ["bias"])
    with pytest.raises(Exception, match="none of the tail nodes"):
        stages.record(project / "work")


def test_switches_record(project, monkeypatch, capsys):
    (project / "build/netlist/metia_tia_core.spice").write_text(CORE)
    for cell in ["metia_bias", "metia_cmfb", "metia_postamp", "metia_outbuf", "metia_alr", "metia_clamp"]:
        (project / "build/netlist" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    levels = {"none": 66.0, "all": 66.0 - 20 * math.log10(2), "xmsfp": 66.0 + 20 * math.log10(1.5), "xmsl": 66.0}

    def figures(bench, corner, work):
        label = work.name
        if label == "extract":
            cells = work / "sim" / "spec" / bench / corner / "cells.spice"
            cells.parent.mkdir(parents=True, exist_ok=True)
            cells.write_text(core)
            return {}
        return {"z_core_over_dbohm": (levels[label], levels[label]), "ron_xmsfp_ohm": (80.0, 80.0),
                "ron_xmsl_ohm": (120.0, 120.0)}
    monkeypatch.setattr(sim, "simulate", fake_simulate(figures))
    core = EXTRACTED
    text, complete = switches.record(project / "work")
    assert complete, text
    assert "metia_tia_core extracted from its layout" in text
    written = (project / "work/netlists/xmsfp/metia_tia_core.spice").read_text()
    assert "rshort_xmsfp xp outp 1m" in written and "X4 probe_d_xmsl" in written
    assert netlist.find_instance(written, "metia_tia_core", "X0") is None
    core = CORE
    assert "XMsfn" in capsys.readouterr().out
    assert "not in metia_tia_core, skipped" in text
    table = text.split("shorted  ", 1)[1].split("\n\n", 1)[0]
    rows = {line.split()[0]: line.split() for line in table.splitlines()[1:]}
    assert rows["none"][1:] == ["66", "66"]
    assert rows["all"][2] == "-50.00" and rows["XMsfp"][2] == "+50.00" and rows["XMsl"][2] == "+0.00"
    assert rows["all"][4] == "-50.00"
    assert text.rstrip().splitlines()[-1].split() == ["XMsl", "120", "120"]
    assert "rshort_xmsfp" in (project / "work/netlists/xmsfp/metia_tia_core.spice").read_text()

    def partial(bench, corner, work):
        return {name: value for name, value in figures(bench, corner, work).items()
                if not (work.name == "xmsl" and name == "ron_xmsfp_ohm")}
    monkeypatch.setattr(sim, "simulate", fake_simulate(partial))
    text, complete = switches.record(project / "work")
    assert not complete and "FAILED with XMsl shorted at slow: no ron_xmsfp_ohm" in text

    core = CORE.replace("XMs", "XMx").replace("rangeb", "rangex")
    text, complete = switches.record(project / "work")
    assert not complete and "FAILED: none of the switches" in text

    (project / "work/extract/sim/spec/rec_switches/tt/cells.spice").unlink()
    monkeypatch.setattr(sim, "simulate", fake_simulate(lambda *_: {}))
    with pytest.raises(sim.SimError, match="left no"):
        switches.record(project / "work")


def test_target_writes_record_then_fails(project, monkeypatch, capsys):
    from metia.records import __main__ as target
    monkeypatch.setattr(sim, "simulate", fake_simulate(lambda *_: {}, errors={("ac", "slow_cold_high")}))
    output = project / "crossings.txt"
    assert target.main(["crossings", "--work", str(project / "work"), "--output", str(output)]) == 1
    assert "FAILED at slow_cold_high: ngspice stopped" in output.read_text()
    assert "a run failed" in capsys.readouterr().err
