"""Model bench: block runs at one corner, the model built from them, and its error.

signoff runs this as a command bench. The core (with its photodiode, dummy, bias, CMFB and
the post amplifier as load), the post amplifier (driven through the core's output
impedance, followers as load) and the followers (0.5 pF loads) are simulated through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the extracted one once it is drawn.
The channel's AC bench runs beside them and is used for nothing but the error.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from metia import model
from metia.loop_break import open_alr_loop
from metia.measure import MeasureError, print_figures
from metia.post.alr_fhp import corner as high_pass_corner
from metia.rawfile import RawFileError, read_raw
from metia.records.netlist import NetlistError, instance_nodes, subckt_body

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CHANNEL = ROOT / "spice" / "metia_channel.spice"
CHECK_HZ = (1e6, 50e6)
TIMEOUT_S = 900

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
MOS_MISMATCH = "sg13g2_moslv_mismatch.lib"
RESISTOR_MISMATCH = "resistors_mod_mismatch.lib"


class BenchError(Exception):
    pass


# DEVICES OF THE SIGNAL PATH
# role: cell, instance in the decks, device model, gate nodes, a channel node of the p side

ROLES = {
    "core_pair": ("metia_tia_core", "xcore", "sg13_lv_nmos", {"inp", "inn"}, "outp"),
    "core_load": ("metia_tia_core", "xcore", "sg13_lv_pmos", {"vcmfb"}, "outp"),
    "core_tail": ("metia_tia_core", "xcore", "sg13_lv_nmos", {"ib"}, "sp"),
    "postamp_pair": ("metia_postamp", "xpa", "sg13_lv_nmos", {"inp", "inn"}, "outn"),
    "postamp_tail": ("metia_postamp", "xpa", "sg13_lv_nmos", {"ib"}, "sp"),
    "postamp_bleed": ("metia_postamp", "xpa", "sg13_lv_pmos", {"pb"}, "outp"),
    "follower": ("metia_outbuf", "xbuf", "sg13_lv_nmos", {"inp", "inn"}, "outp"),
    "sink": ("metia_outbuf", "xbuf", "sg13_lv_nmos", {"ib"}, "outp"),
}
DECK_OF_CELL = {"metia_tia_core": "core", "metia_postamp": "postamp", "metia_outbuf": "outbuf"}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def parameters(line):
    found = {}
    for word in line.split():
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def role_fingers(text, role):
    """Instances of one role on the p side: [(name, width, length)], fingers of an extracted cell included."""
    cell, _, device_model, gates, node = ROLES[role]
    try:
        _, body = subckt_body(text, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    fingers = []
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        terminals = instance_nodes(line)
        positional = [word for word in words[1:] if "=" not in word]
        if positional[-1] != device_model or len(terminals) != 4:
            continue
        drain, gate, source, _ = terminals
        if gate in gates and node in (drain, source):
            values = parameters(line)
            fingers.append((words[0].lower(), spice_number(values["w"]), spice_number(values["l"])))
    if not fingers:
        raise BenchError(f"no {device_model} with gate on {'/'.join(sorted(gates))} at {node} in {cell}")
    lengths = {length for _, _, length in fingers}
    if len(lengths) != 1:
        raise BenchError(f"{role}: fingers of unequal length {sorted(lengths)}")
    return fingers


def resistor_size(text, cell, ends):
    """Width and length of the rppd between two nodes of a cell."""
    _, body = subckt_body(text, cell)
    for line in body:
        words = line.split()
        if words[0].upper().startswith("X") and "rppd" in words and set(instance_nodes(line)[:2]) == set(ends):
            values = parameters(line)
            return spice_number(values["w"]), spice_number(values["l"])
    raise BenchError(f"no rppd between {' and '.join(ends)} in {cell}")


def probe_names(path, finger, device_model):
    stem = f"@n.{path}.{finger}.n{device_model}"
    return f"{stem}[gm]", f"{stem}[ids]"


def probes(text):
    """Op-point vectors of every role's fingers, by deck."""
    found = {deck: [] for deck in DECK_OF_CELL.values()}
    for role, (cell, path, device_model, _, _) in ROLES.items():
        for finger, _, _ in role_fingers(text, role):
            found[DECK_OF_CELL[cell]].extend(probe_names(path, finger, device_model))
    return found


def role_device(text, role, op_values):
    cell, path, device_model, _, _ = ROLES[role]
    fingers = role_fingers(text, role)
    g_m = i_d = 0.0
    for finger, _, _ in fingers:
        gm_name, id_name = probe_names(path, finger, device_model)
        g_m += op_values[gm_name]
        i_d += abs(op_values[id_name])
    return model.Device(width=sum(width for _, width, _ in fingers), length=fingers[0][2], g_m=g_m, i_d=i_d)


# KIT MISMATCH FIGURES

def kit_parameter(text, name):
    match = re.search(rf"^\s*[.+]?\s*(?:param\s+)?{re.escape(name)}\s*=\s*([-+\d.eE]+)", text, re.M | re.I)
    if not match:
        raise BenchError(f"the kit's mismatch file has no {name}")
    return float(match.group(1))


def kit_mismatch(pdk_root):
    """nmos and pmos Pelgrom figures and rppd's relative sheet resistance figure.

    The kit gives rppd's sigma as a percentage. It is read here as the figure at 1 um^2
    and scaled with the square root of the area, as for the MOS devices.
    """
    models = Path(pdk_root) / KIT_MODELS
    try:
        mos = (models / MOS_MISMATCH).read_text()
        resistors = (models / RESISTOR_MISMATCH).read_text()
    except OSError as error:
        raise BenchError(f"kit mismatch figures: {error}") from error
    rppd = re.search(r"\.subckt\s+rppd\b(.*?)\.ends\s+rppd", resistors, re.S | re.I)
    if not rppd:
        raise BenchError("the kit's resistor mismatch file has no rppd")
    return (
        model.Mismatch(vt=kit_parameter(mos, "sg13g2_lv_nmos_delvto_mm"),
                       beta=kit_parameter(mos, "sg13g2_lv_nmos_factuo_mm")),
        model.Mismatch(vt=kit_parameter(mos, "sg13g2_lv_pmos_delvto_mm"),
                       beta=kit_parameter(mos, "sg13g2_lv_pmos_factuo_mm")),
        kit_parameter(rppd.group(1), "smm_rsh") / 100,
    )


# DECKS

def compose(deck, header, cells, values=None, probe_list=(), extra=()):
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {cells}", *[f".include {path}" for path in extra]]
    if values:
        lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items()))
    body = body.replace("{probes}", " ".join(probe_list))
    return "\n".join(lines + [body])


def channel_deck(header, cells, deck="ac.sp"):
    """A bench of the whole channel, on the same header and cells."""
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    return "\n".join([title, f".include {header}", f".include {cells}", f".include {CHANNEL}", body])


def start(work, name, text):
    (work / f"{name}.sp").write_text(text)
    log = open(work / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(work, name, job):
    process, log = job
    try:
        code = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"{name}: ngspice ran over {TIMEOUT_S} s")
    finally:
        log.close()
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {work / (name + '.log')}")
    check_log(work / f"{name}.log")


# ngspice goes on after a failed alter, write or setplot and still exits 0, and a later run
# would then repeat an earlier drive, so its log must be clean.
# Its progress output has no newline, so a message can sit in the middle of a line.
LOG_ERROR = re.compile(r"(?<![A-Za-z])Error\b|Warning from checkvalid")


def check_log(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    errors = [line.strip() for line in lines if LOG_ERROR.search(line)]
    if errors:
        raise BenchError(f"{path}: ngspice reported {errors[0]!r}" + (f" and {len(errors) - 1} more" if len(errors) > 1 else ""))


def simulate(work, name, text):
    finish(work, name, start(work, name, text))


# RESULTS

OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I)


def read_op(path, wanted):
    """The 'name = value' lines that ngspice printed, each wanted name exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    values = {}
    for line in lines:
        match = OP_LINE.match(line)
        if not match:
            raise BenchError(f"{path}: unparsed line {line!r}")
        name = match.group(1).lower()
        if name in values:
            raise BenchError(f"{path}: {name} printed twice")
        values[name] = float(match.group(2))
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return values


def vectors(path, wanted):
    scale, found = read_raw(path)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{path}: missing vector(s) {', '.join(missing)}")
    return scale, found


def difference(found, positive, negative):
    return found[f"v({positive})"] - found[f"v({negative})"]


def port_matrix(work, name):
    """Two-port impedance matrix from the input and output drive runs."""
    names = ["v(inp)", "v(inn)", "v(cop)", "v(con)"]
    frequency, driven_in = vectors(work / f"model_core_in_{name}.raw", names)
    frequency_out, driven_out = vectors(work / f"model_core_out_{name}.raw", names)
    if frequency.shape != frequency_out.shape or np.any(frequency != frequency_out):
        raise BenchError(f"{name}: input and output runs on different sweeps")
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = difference(driven_in, "inp", "inn")
    matrix[:, 1, 0] = difference(driven_in, "cop", "con")
    matrix[:, 0, 1] = difference(driven_out, "inp", "inn")
    matrix[:, 1, 1] = difference(driven_out, "cop", "con")
    return frequency, matrix


def spectrum(path):
    frequency, found = vectors(path, ["inoise_spectrum"])
    return frequency, found["inoise_spectrum"]


def transfer(path, inputs, outputs):
    frequency, found = vectors(path, [f"v({node})" for node in inputs + outputs])
    return frequency, difference(found, *outputs) / difference(found, *inputs)


def half_sweep(x, y, sign):
    """The branch of a symmetric DC sweep from 0 towards sign, as positive x."""
    keep = (sign * x) >= -1e-12
    x, y = sign * x[keep], y[keep]
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size == 0 or abs(x[0]) > 1e-9:
        raise BenchError("DC sweep does not pass through 0")
    return np.concatenate(([0.0], x[1:])), sign * y


# THE BENCH

def simulate_blocks(work, header, cells, netlist):
    """The block decks in order, each set from the one before, with the channel's AC beside them."""
    probe_lists = probes(netlist)
    channel = start(work, "model_channel", channel_deck(header, cells))
    high_pass = start(work, "model_alr_fhp", channel_deck(header, cells, "alr_fhp.sp"))
    try:
        simulate(work, "model_core", compose("model_core.sp", header, cells, probe_list=probe_lists["core"]))
        core_op = read_op(work / "model_core_op_sens.txt", ["v(cop)", "v(con)"])
        frequency, matrix = port_matrix(work, "sens")
        core_output = float(model.at_point(frequency, matrix, 100e3)[1, 1].real)
        simulate(work, "model_postamp", compose(
            "model_postamp.sp", header, cells,
            {"vcm": (core_op["v(cop)"] + core_op["v(con)"]) / 2, "zsource": core_output}, probe_lists["postamp"]))

        postamp_op = read_op(work / "model_postamp_op.txt", ["v(pop)", "v(pon)"])
        frequency, found = vectors(work / "model_postamp_out.raw", ["v(pop)", "v(pon)"])
        postamp_output = float(model.at_point(frequency, difference(found, "pop", "pon"), 100e3).real)
        simulate(work, "model_outbuf", compose(
            "model_outbuf.sp", header, cells,
            {"vcm": (postamp_op["v(pop)"] + postamp_op["v(pon)"]) / 2, "zsource": postamp_output},
            probe_lists["outbuf"]))
        outbuf_op = read_op(work / "model_outbuf_op.txt", ["v(outp)", "v(outn)"])
        simulate_ambient(work, header, cells, netlist, vdd=vdd_of(header),
                         levels={"vout": (outbuf_op["v(outp)"] + outbuf_op["v(outn)"]) / 2,
                                 "vin": (core_op["v(cop)"] + core_op["v(con)"]) / 2})
    finally:
        finish(work, "model_channel", channel)
        finish(work, "model_alr_fhp", high_pass)


def vdd_of(header):
    """The supply that the corner header sets."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([-+\d.eE]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return float(match.group(1))


def simulate_ambient(work, header, cells, netlist, vdd, levels):
    """The ALR block twice: a first run finds the inp source's gate at the ambient, the second holds
    the integrator node there for its drive and capacitance."""
    loop = work / "metia_alr_loop.spice"
    try:
        loop.write_text(open_alr_loop(netlist))
    except ValueError as error:
        raise BenchError(str(error)) from error
    simulate(work, "model_alr_first", compose("model_alr.sp", header, cells, {**levels, "vgate": vdd / 2}, extra=[loop]))
    gate, _ = ambient_source(work)
    simulate(work, "model_alr", compose("model_alr.sp", header, cells, {**levels, "vgate": gate}, extra=[loop]))


def ambient_source(work):
    gate, found = vectors(work / "model_alr_source.raw", ["v(gq)", "i(vinp)"])
    return model.source_at(found["v(gq)"], found["i(vinp)"], model.AMBIENT)


def ambient_loops(work):
    """The ALR of each range from the block runs."""
    _, g_src = ambient_source(work)
    frequency, cap = vectors(work / "model_alr_cap_sens.raw", ["i(vgp)"])
    loops = {}
    for name in model.RANGES:
        frequency_drive, drive = vectors(work / f"model_alr_drive_{name}.raw", ["i(vgp)"])
        if frequency_drive.shape != frequency.shape or np.any(frequency_drive != frequency):
            raise BenchError(f"{name}: ALR drive and capacitance runs on different sweeps")
        g_int, c_int = model.integrator_from_ac(frequency, drive["i(vgp)"], cap["i(vgp)"])
        loops[name] = model.AmbientLoop(g_int=g_int, c_int=c_int, g_src=g_src)
    return loops


def build(work, netlist, celsius, vdd, pdk_root):
    """The model from the block runs in work, and its figures against the channel's AC."""
    probe_lists = probes(netlist)
    core_op = {name: read_op(work / f"model_core_op_{name}.txt", ["v(cop)", "v(con)", *probe_lists["core"]])
               for name in model.RANGES}
    postamp_op = read_op(work / "model_postamp_op.txt", ["v(pop)", "v(pon)", *probe_lists["postamp"]])
    outbuf_op = read_op(work / "model_outbuf_op.txt", ["v(outp)", "v(outn)", *probe_lists["outbuf"]])
    ports = {name: port_matrix(work, name) for name in model.RANGES}

    # SMALL SIGNAL AND NOISE
    ranges = {}
    for name in model.RANGES:
        core = model.core_from_ports(*ports[name])
        noise = model.core_noise_from_spectrum(core, *spectrum(work / f"model_core_noise_{name}.raw"), celsius)
        ranges[name] = model.Range(core=core, noise=noise)
    channel_model = model.Channel(
        ranges=ranges,
        postamp=model.stage_from_transfer(*transfer(work / "model_postamp_in.raw", ["cop", "con"], ["pop", "pon"])),
        outbuf=model.stage_from_transfer(*transfer(work / "model_outbuf_in.raw", ["pop", "pon"], ["outp", "outn"])),
        postamp_noise=model.voltage_noise_from_spectrum(*spectrum(work / "model_postamp_noise.raw")),
        outbuf_noise=model.voltage_noise_from_spectrum(*spectrum(work / "model_outbuf_noise.raw")),
        celsius=celsius,
    )

    # LARGE SIGNAL
    # Each law is fitted on the branch that the unipolar photocurrent drives, made positive.
    large = {name: large_signal(work, name) for name in model.RANGES}

    # OFFSET
    nmos, pmos, resistor = kit_mismatch(pdk_root)
    op_values = {**{key.lower(): value for key, value in core_op["sens"].items()},
                 **{key.lower(): value for key, value in postamp_op.items()},
                 **{key.lower(): value for key, value in outbuf_op.items()}}
    devices = {role: role_device(netlist, role, op_values) for role in ROLES}
    load_size = resistor_size(netlist, "metia_postamp", ("vdd", "outp"))
    degeneration_size = resistor_size(netlist, "metia_postamp", ("sp", "sn"))
    load_drop = vdd - postamp_op["v(pop)"]
    load_resistance = load_drop / (devices["postamp_pair"].i_d - devices["postamp_bleed"].i_d)
    squares = (degeneration_size[1] / degeneration_size[0]) / (load_size[1] / load_size[0])
    budget = model.OffsetBudget(
        **{role: devices[role] for role in ROLES},
        postamp_load=load_size, postamp_load_drop=load_drop,
        postamp_degeneration=load_resistance * squares,
        nmos=nmos, pmos=pmos, resistor=resistor)

    # AGAINST THE TRANSISTORS
    errors = {}
    for name in model.RANGES:
        frequency, found = vectors(work / f"ac_{name}.raw", ["v(outp)", "v(outn)"])
        transistors = np.abs(difference(found, "outp", "outn"))
        for target in CHECK_HZ:
            reference = 10 ** (np.interp(math.log10(target), np.log10(frequency), np.log10(transistors)))
            errors[(name, target)] = 20 * math.log10(abs(complex(channel_model.z(name, target))) / reference)

    full_scale = {name: large[name].full_scale() for name in model.RANGES}
    noise = {name: channel_model.noise_rms(name) for name in model.RANGES}
    figures = {"zt_err_db": worst_error(errors)}
    for (name, target), error in errors.items():
        figures[f"err_{name}_{target / 1e6:g}mhz_db"] = error
    for name in model.RANGES:
        figures[f"zt_{name}_db"] = 20 * math.log10(channel_model.z_reference(name))
        figures[f"bw_{name}_mhz"] = channel_model.bandwidth_hz(name) / 1e6
        figures[f"offset_{name}_mv"] = 1e3 * model.offset_sigma(channel_model, name, budget)
        figures[f"noise_{name}_na"] = 1e9 * noise[name]
    figures["full_scale_ua"] = 1e6 * full_scale["over"]
    figures["full_scale_sens_ua"] = 1e6 * full_scale["sens"]
    figures["dr_db"] = model.dynamic_range_db(full_scale["over"], noise["sens"])

    # AMBIENT-LIGHT LOOP AGAINST THE TRANSISTORS
    loops = ambient_loops(work)
    high_pass_errors = []
    for name in model.RANGES:
        predicted = loops[name].high_pass_hz(complex(channel_model.z(name, model.HIGH_PASS_Z_HZ)))
        measured = high_pass_corner(work, f"alr_fhp_{name}_{model.AMBIENT * 1e6:g}.raw")
        figures[f"fhp_{name}_khz"] = predicted / 1e3
        figures[f"fhp_{name}_err_pct"] = 100 * (predicted / measured - 1)
        high_pass_errors.append(abs(predicted / measured - 1))
    figures["fhp_err_pct"] = 100 * max(high_pass_errors)

    saved = {"channel": {"ranges": {name: {"core": asdict(item.core), "noise": asdict(item.noise)}
                                    for name, item in ranges.items()},
                         "postamp": asdict(channel_model.postamp), "outbuf": asdict(channel_model.outbuf),
                         "postamp_noise": asdict(channel_model.postamp_noise),
                         "outbuf_noise": asdict(channel_model.outbuf_noise), "celsius": celsius},
             "large_signal": {name: asdict(item) for name, item in large.items()},
             "ambient": {name: asdict(item) for name, item in loops.items()}, "figures": figures}
    (work / "model.json").write_text(json.dumps(saved, indent=1))
    return figures


def large_signal(work, name):
    """Compression laws of the core in one range and of the stages after it."""
    current, found = vectors(work / f"model_core_dc_{name}.raw", ["v(cop)", "v(con)"])
    core_dc = difference(found, "cop", "con")
    sign = 1.0 if core_dc[1] >= core_dc[0] else -1.0
    laws = [model.compression_from_transfer(current, sign * (core_dc - core_dc[0]))]
    for stem, inputs, outputs in (("postamp", ("cop", "con"), ("pop", "pon")),
                                  ("outbuf", ("pop", "pon"), ("outp", "outn"))):
        _, found = vectors(work / f"model_{stem}_dc.raw", [f"v({node})" for node in inputs + outputs])
        x, y = half_sweep(difference(found, *inputs), difference(found, *outputs), sign)
        if y[1] < 0:
            sign, y = -sign, -y
        laws.append(model.compression_from_transfer(x, y))
    return model.LargeSignal(*laws)


def worst_error(errors):
    """The largest magnitude of the errors."""
    if not errors:
        raise BenchError("no point compared")
    return max(abs(error) for error in errors.values())


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"model_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    try:
        netlist = cells.read_text()
        simulate_blocks(work, header, cells, netlist)
        figures = build(work, netlist, celsius, vdd, pdk_root)
        print_figures(figures)
    except (BenchError, model.ModelError, RawFileError, MeasureError, NetlistError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
