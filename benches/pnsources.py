"""Noise sources of the oscillator, found by their nets"""

import collections
import re

from wrdata import BenchError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
LEAVES = ("cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh")
GROUND = "0"

Element = collections.namedtuple("Element", "kind path twin model nets params")


def logical_lines(text):
    """Lines of a netlist in lower case, continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a netlist by name: their ports and the lines of their bodies."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current}")
            if len(words) < 2:
                raise BenchError("a .subckt line names no subcircuit")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without a .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def split_instance(line, subckts):
    """Name, nets, subcircuit and parameters of an X line."""
    words = line.replace(" = ", "=").split()
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not positional:
        raise BenchError(f"instance line '{line}' names no subcircuit")
    model = positional[-1]
    nets = positional[:-1]
    expected = len(subckts[model][0]) if model in subckts else (4 if model in MOS else None)
    if expected is not None and len(nets) != expected:
        raise BenchError(f"instance {words[0]} of {model} gives {len(nets)} nets where it has {expected} ports")
    return words[0], nets, model, params


def flatten(subckts, top, name, nets, supplies):
    """MOS devices and resistors below an instance of top, with ngspice's flat names.

    Nets of the bench named in supplies are ideal sources and read as
    ground. An instance whose subcircuit, nets and parameters are those of
    an earlier instance of the same body is its twin: each element below
    it names the element of the first as its twin.
    """
    if top not in subckts:
        raise BenchError(f"the netlist holds no subcircuit {top}")
    elements = []

    def net_of(local, mapping, prefix):
        if local in mapping:
            return mapping[local]
        return GROUND if local == GROUND else f"{prefix}.{local}"

    def walk(cell, path, twin, mapping, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest deeper than 20 levels below {path}")
        ports, body = subckts[cell]
        seen = {}
        for line in body:
            kind = line[0]
            if kind == "x":
                instance, local_nets, model, params = split_instance(line, subckts)
                flat = [net_of(net, mapping, path) for net in local_nets]
                key = (model, tuple(flat), tuple(sorted(params.items())))
                own = f"{path}.{instance}"
                first = seen.setdefault(key, own)
                own_twin = f"{twin}.{first.rsplit('.', 1)[1]}"
                if model in MOS:
                    elements.append(Element("mos", own, own_twin, model, flat, params))
                elif model in subckts:
                    walk(model, own, own_twin, dict(zip(subckts[model][0], flat)), depth + 1)
                elif model in LEAVES:
                    elements.append(Element("leaf", own, own_twin, model, flat, params))
                else:
                    raise BenchError(f"instance {instance} in {cell} calls {model}, which the netlist does not define")
            elif kind == "r":
                words = line.replace(" = ", "=").split()
                if len(words) < 4:
                    raise BenchError(f"resistor line '{line}' is short")
                flat = [net_of(net, mapping, path) for net in words[1:3]]
                element = f"{path}.{words[0]}"
                params = dict(word.split("=", 1) for word in words[3:] if "=" in word)
                elements.append(Element("res", element, f"{twin}.{words[0]}", "r", flat, params))
            elif kind == "c":
                words = line.split()
                value = spice_number(words[3]) if len(words) > 3 else None
                if value is not None:
                    flat = [net_of(net, mapping, path) for net in words[1:3]]
                    elements.append(Element("leaf", f"{path}.{words[0]}", f"{twin}.{words[0]}", "c", flat, {"farad": value}))
            elif kind in "lvi.":
                continue
            elif kind in "mdqb":
                raise BenchError(f"line '{line}' in {cell} is a device that the phase-noise bench does not model")
            else:
                raise BenchError(f"line '{line}' in {cell} is not understood")

    ports = subckts[top][0]
    if len(nets) != len(ports):
        raise BenchError(f"{top} has {len(ports)} ports where {len(nets)} nets were given")
    mapping = {port: (GROUND if net in supplies else net) for port, net in zip(ports, nets)}
    walk(top, name, name, mapping, 0)
    return elements


def channel(element):
    """The two nets between which an element's noise current flows."""
    if element.kind == "mos":
        return element.nets[0], element.nets[2]
    return element.nets[0], element.nets[1]


def sites(elements):
    """Sources grouped by the pair of nets at which they inject.

    Returns a sorted list of (nets, sources), where sources maps each
    source's name to its elements. The fingers of one device share all of
    its nets and are one source; an element below a twin instance joins the
    source of the element that it copies, whose waveforms it shares.
    Elements whose channel ends on one net inject nothing and are left out.
    """
    by_path = {element.path: element for element in elements}
    grouped = {}
    names = {}
    for element in elements:
        if element.kind == "leaf":
            continue
        twin = twin_of(element, by_path)
        first, second = sorted(channel(twin))
        if first == second:
            continue
        key = (twin.kind, twin.model, tuple(twin.nets))
        name = names.setdefault(key, twin.path)
        grouped.setdefault((first, second), {}).setdefault(name, []).append(element)
    return sorted(grouped.items())


def twin_of(element, by_path):
    """The element whose waveforms an element shares: itself, or its copy in the first of its twin instances."""
    try:
        return by_path[element.twin]
    except KeyError:
        raise BenchError(f"{element.path} names {element.twin} as its twin, which is not among the elements") from None


def operating_name(element):
    """ngspice's name of the model device inside a kit MOS, for its operating-point outputs."""
    if element.kind != "mos":
        return f"r.{element.path}"
    return f"n.{element.path}.n{element.model}"


def read(path):
    """Subcircuits of a netlist file."""
    try:
        text = open(path).read()
    except OSError as problem:
        raise BenchError(f"cannot read the netlist {path}: {problem.strerror}") from None
    return parse(text)


def micrometres(text):
    """A length such as 18.5u or 1.3e-07 in micrometres."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except (ValueError, IndexError):
        raise BenchError(f"a length of {text!r} is not a number") from None


def spice_number(text):
    """A SPICE number such as 10f or 1.5e-12, or None for an expression."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        return None


def capacitance(elements, net):
    """A rough capacitance of a net in farads: capacitors of a number, MIM plates at 1.5 fF/um2 and 1 fF for each micrometre of MOS width at a terminal."""
    total = 0.0
    for element in elements:
        if element.kind == "leaf" and element.model == "c" and net in element.nets:
            total += element.params["farad"]
        elif element.kind == "leaf" and element.model.startswith("cap_") and net in element.nets:
            total += 1.5e-15 * micrometres(element.params.get("w", "0u")) * micrometres(element.params.get("l", "0u"))
        elif element.kind == "mos":
            total += 1e-15 * micrometres(element.params.get("w", "0u")) * element.nets[:3].count(net)
    return total
