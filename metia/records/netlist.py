import re


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, cell):
    """Return (port list, body lines) of one .subckt."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise NetlistError(f".subckt {cell} not found")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:end]


def instance_nodes(line):
    """Node names of one element line, by its leading letter."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "X":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"subcircuit instance without nodes: {line}")
        return positional[:-1]
    if kind == "M":
        return words[1:5]
    if kind == ".":
        return []
    return words[1:3]


def nodes(text, cell):
    ports, body = subckt_body(text, cell)
    found = set(ports)
    for line in body:
        found.update(instance_nodes(line))
    return found


def find_instance(text, cell, name):
    """The element line of instance name in cell, or None."""
    _, body = subckt_body(text, cell)
    for line in body:
        if line.split()[0].lower() == name.lower():
            return line
    return None


def subckt_text(text, cell):
    """The .subckt of cell alone, as logical lines."""
    ports, body = subckt_body(text, cell)
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *body, ".ends"]) + "\n"


def fingers(text, cell, line):
    """Instances of cell that make up the schematic device line: the same model and gate, and the
    same drain and source in either order. An extracted device comes in several fingers."""
    words = line.split()
    drain, gate, source = words[1], words[2], words[3]
    model = words[5] if len(words) > 5 else ""
    found = []
    for other in subckt_body(text, cell)[1]:
        parts = other.split()
        if parts[0][0].upper() not in "XM" or len(parts) < 6:
            continue
        if parts[5] == model and parts[2] == gate and {parts[1], parts[3]} == {drain, source}:
            found.append(parts[0])
    return found


def drain_source(line):
    """Drain and source of a four-terminal MOS instance (d g s b)."""
    terminals = instance_nodes(line)
    if len(terminals) != 4:
        raise NetlistError(f"not a four-terminal device: {line}")
    return terminals[0], terminals[2]


# SWITCH VARIANTS

def short_name(name):
    return f"rshort_{name.lower()}"


def probe_names(name):
    """Sources and nodes of a probed switch: (drain source, source source, drain node, source node)."""
    name = name.lower()
    return f"vprobe_d_{name}", f"vprobe_s_{name}", f"probe_d_{name}", f"probe_s_{name}"


def rewrite_switches(text, cell, shorted, probed, groups=None):
    """Short some switches and put 0 V probes at the ends of others.

    A shorted switch becomes a 1 mOhm resistor from drain to source and
    the device is removed. A probed switch keeps its device, whose drain
    and source move to new nodes of the cell behind 0 V sources, so that
    V_DS is read between two nodes of the cell even where the switch sits
    on a port, and I_D is the current of the drain's source. groups gives
    each switch as (drain, source, instance names) where it comes in
    fingers; by default a switch is the one instance of its name.
    """
    shorted = {name.lower() for name in shorted}
    probed = {name.lower() for name in probed}
    if shorted & probed:
        raise NetlistError(f"switch both shorted and probed: {', '.join(sorted(shorted & probed))}")
    owner = {}
    ends = {}
    for name, (drain, source, instances) in (groups or {}).items():
        ends[name.lower()] = (drain, source)
        for instance in instances:
            owner[instance.lower()] = name.lower()

    output = []
    inside = False
    done = set()
    for line in logical_lines(text):
        if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I):
            inside = True
        elif re.match(r"\.ends\b", line, re.I):
            inside = False
            for name in sorted(done & probed):
                drain, source = ends.get(name, ("", ""))
                if name in ends:
                    drain_probe, source_probe, drain_node, source_node = probe_names(name)
                    output.append(f"{drain_probe} {drain} {drain_node} 0")
                    output.append(f"{source_probe} {source_node} {source} 0")
        instance = line.split()[0].lower()
        name = owner.get(instance, instance)
        if inside and name in shorted:
            if name not in done:
                drain, source = ends[name] if name in ends else drain_source(line)
                output.append(f"{short_name(name)} {drain} {source} 1m")
            done.add(name)
        elif inside and name in probed:
            drain_probe, source_probe, drain_node, source_node = probe_names(name)
            words = line.split()
            if name in ends:
                drain, source = ends[name]
                words[1], words[3] = [drain_node if word == drain else source_node for word in (words[1], words[3])]
            else:
                drain, source = drain_source(line)
                words[1] = drain_node
                words[3] = source_node
                output.append(f"{drain_probe} {drain} {drain_node} 0")
                output.append(f"{source_probe} {source_node} {source} 0")
            output.append(" ".join(words))
            done.add(name)
        else:
            output.append(line)

    missing = (shorted | probed) - done
    if missing:
        raise NetlistError(f"not in {cell}: {', '.join(sorted(missing))}")
    return "\n".join(output) + "\n"
