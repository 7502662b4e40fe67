"""Lumped view of the extracted bank for transient runs."""

import re
import sys
import pathlib

BITS = 8
PORTS = "D0 D1 D2 D3 D4 D5 D6 D7 P N VDD VSS"
UNIT_PORTS = "P N G GB VDD VSS"
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}


class ViewError(Exception):
    pass


def number(text, where):
    found = VALUE.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise ViewError(f"{where}: '{text}' is not a value")
    try:
        return float(found.group(1)) * SCALE[found.group(2).lower()]
    except ValueError:
        raise ViewError(f"{where}: '{text}' is not a value") from None


def subcircuit(path, name, ports):
    """Return the element lines of one subcircuit, checking its ports."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ViewError(f"no extracted netlist at {path}") from None
    lines = [line.strip() for line in text.splitlines()]
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} ")]
    if len(heads) != 1:
        raise ViewError(f"{path} holds {len(heads)} subcircuits named {name}, not one")
    head = lines[heads[0]].split()
    if " ".join(head[2:]) != ports:
        raise ViewError(f"{path}: {name} has the ports '{' '.join(head[2:])}', not '{ports}'")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        if line and not line.startswith("*"):
            body.append(line)
    raise ViewError(f"{path}: {name} has no .ends")


def scaled(body, count, where):
    """The unit's elements for count units in parallel."""
    out = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            out.append(f"{line} m={count}")
        elif kind in "RC" and len(fields) == 4:
            value = number(fields[3], f"{where}, {fields[0]}")
            value = value / count if kind == "R" else value * count
            out.append(f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}")
        else:
            raise ViewError(f"{where}: cannot scale the line '{line}'")
    return out


STATIC = re.compile(r"^(VSS|VDD|G|GB|D\d|db\d)$")


def total(body, here_net, wanted):
    """Total capacitance from one net to every net that wanted accepts."""
    value = 0.0
    for line in body:
        fields = line.split()
        if fields[0][0].upper() != "C" or len(fields) != 4:
            continue
        for here, there in ((fields[1], fields[2]), (fields[2], fields[1])):
            if here == here_net and wanted(there):
                value += number(fields[3], fields[0])
    return value


def capacitance(body, first, second):
    """Total capacitance between two nets, where VSS stands for every net held still."""
    return total(body, first, lambda there: there == second or (second == "VSS" and STATIC.match(there)))


def internal(body, port, ports):
    """Capacitance from a port to nets that are neither ports nor held still."""
    return total(body, port, lambda there: there not in ports and not STATIC.match(there))


def plate_node(body, port, where):
    """The node under the top plate on a port."""
    found = [line.split()[2] for line in body
             if line.split()[0][0].upper() == "X" and "cap_cmim" in line.split() and line.split()[1] == port]
    if len(found) != 1:
        raise ViewError(f"{where}: {len(found)} cap_cmim plates on {port}, not one")
    return found[0]


def view(unit_path, bank_path):
    unit = subcircuit(unit_path, "wilo_bank_unit", UNIT_PORTS)
    bank = subcircuit(bank_path, "wilo_bank", PORTS)
    units = 2 ** BITS

    # Take the bank's wiring from P and N less the units' own
    wiring = {}
    for first, second in (("P", "N"), ("P", "VSS"), ("N", "VSS")):
        own = capacitance(unit, first, second) * units
        total = capacitance(bank, first, second)
        if total <= own:
            raise ViewError(f"{bank_path} holds {total * 1e15:.2f} fF between {first} and {second}, "
                            f"no more than its {units} units' own {own * 1e15:.2f} fF")
        wiring[(first, second)] = total - own

    # Spread the bank's wiring to the switch nodes over its units
    nodes = {}
    for port in ("P", "N"):
        extra = internal(bank, port, PORTS.split()) - internal(unit, port, UNIT_PORTS.split()) * units
        nodes[port] = (plate_node(unit, port, str(unit_path)), max(0.0, extra) / units)

    lines = ["* wilo_bank, lumped: written by models/bank_view.py, which is edited in place of this file.",
             "* Each bit k is the extracted wilo_bank_unit with its devices, capacitors and resistors",
             "* scaled for 2^k units in parallel, and the bank's wiring from P and N is the extracted",
             "* bank's less its units' own, with every net held still (VDD, the code lines) taken as VSS.",
             "* The wiring from P and N to the switch nodes, less the units' own, is spread over the units.",
             "* A view for transient runs, not for sign-off."]
    for k in range(BITS):
        count = 2 ** k
        lines.append(f".subckt wilo_bank_unit_x{count} {UNIT_PORTS}")
        lines += scaled(unit, count, str(unit_path))
        for port, (node, value) in nodes.items():
            lines.append(f"CX{port} {port} {node} {value * count:.6g}")
        lines.append(".ends")
    lines.append(f".subckt wilo_bank {PORTS}")
    for k in range(BITS):
        lines += [f"XU{k} P N D{k} DB{k} VDD VSS wilo_bank_unit_x{2 ** k}",
                  f"XMP{k} DB{k} D{k} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
                  f"XMN{k} DB{k} D{k} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]
    lines.append("XS P N VSS VDD VDD VSS wilo_bank_unit_x1")
    for (first, second), value in wiring.items():
        lines.append(f"CW{first}{second} {first} {second} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", wiring


def main(argv):
    if len(argv) != 3:
        print("usage: python3 models/bank_view.py UNIT_SPICE BANK_SPICE PATH", file=sys.stderr)
        return 2
    try:
        text, wiring = view(pathlib.Path(argv[0]), pathlib.Path(argv[1]))
    except ViewError as problem:
        print(f"bank view: {problem}", file=sys.stderr)
        return 1
    path = pathlib.Path(argv[2])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for (first, second), value in wiring.items():
        print(f"bank view: wiring between {first} and {second} {value * 1e15:.2f} fF")
    print(f"bank view: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
