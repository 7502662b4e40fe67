"""Lumped view of the extracted bank for transient runs."""

import re
import sys
import pathlib

PORTS = "D0 D1 D2 D3 D4 D5 D6 D7 P N VDD VSS"
CELL_PORTS = "P N G VDD VSS"
WEIGHTS = (1, 2, 4, 8, 16, 32)

# Cells of the bank as placed, each with its weight and code line
PLACED = [("XC0", 1, "D0"), ("XC1", 2, "D1"), ("XC2", 4, "D2"), ("XC3", 8, "D3"), ("XC4", 16, "D4"),
          ("XC5", 32, "D5"), ("XC6A", 32, "D6"), ("XC6B", 32, "D6"),
          ("XC7A", 32, "D7"), ("XC7B", 32, "D7"), ("XC7C", 32, "D7"), ("XC7D", 32, "D7")]

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}
STATIC = re.compile(r"^(VSS|VDD|G|D\d)$")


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
    """Return the text of one subcircuit, .subckt to .ends, and its element lines, checking its ports."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ViewError(f"no extracted netlist at {path}") from None
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.strip().lower().startswith(f".subckt {name.lower()} ")]
    if len(heads) != 1:
        raise ViewError(f"{path} holds {len(heads)} subcircuits named {name}, not one")
    head = lines[heads[0]].split()
    if " ".join(head[2:]) != ports:
        raise ViewError(f"{path}: {name} has the ports '{' '.join(head[2:])}', not '{ports}'")
    body = []
    for i in range(heads[0] + 1, len(lines)):
        line = lines[i].strip()
        if line.lower().startswith(".ends"):
            return lines[heads[0]:i + 1], body
        if line and not line.startswith("*"):
            body.append(line)
    raise ViewError(f"{path}: {name} has no .ends")


def net(node):
    """The net of an extracted node, whose name Magic extends after '__'."""
    return node.split("__")[0]


def capacitance(body, first, second):
    """Total capacitance between two nets, where VSS stands for every net held still."""
    def wanted(there):
        return there == second or (second == "VSS" and STATIC.match(there) is not None)
    value = 0.0
    for line in body:
        fields = line.split()
        if fields[0][0].upper() != "C" or len(fields) != 4:
            continue
        ends = (net(fields[1]), net(fields[2]))
        if (ends[0] == first and wanted(ends[1])) or (ends[1] == first and wanted(ends[0])):
            value += number(fields[3], fields[0])
    return value


def view(folder):
    cells = {}
    for weight in WEIGHTS:
        name = f"wilo_bank_w{weight}"
        cells[weight] = subcircuit(folder / f"{name}.spice", name, CELL_PORTS)
    bank_path = folder / "wilo_bank.spice"
    _, bank = subcircuit(bank_path, "wilo_bank", PORTS)

    # Take the bank's wiring between P, N and VSS less its cells' own
    wiring = {}
    for first, second in (("P", "N"), ("P", "VSS"), ("N", "VSS")):
        own = sum(capacitance(cells[weight][1], first, second) for _, weight, _ in PLACED)
        total = capacitance(bank, first, second)
        if total <= own:
            raise ViewError(f"{bank_path} holds {total * 1e15:.2f} fF between {first} and {second}, "
                            f"no more than its {len(PLACED)} cells' own {own * 1e15:.2f} fF")
        wiring[(first, second)] = total - own

    lines = ["* wilo_bank, lumped: written by models/bank_view.py, which is edited in place of this file.",
             "* The extracted cells wilo_bank_w1 to wilo_bank_w32 are copied unchanged and wired as the bank",
             "* is, one cell each of weight 1 to 16 on D0 to D4, and one, two and four cells of weight 32 on",
             "* D5, D6 and D7. The bank's wiring outside its cells is three capacitors, P to N, P to VSS and",
             "* N to VSS, each the extracted bank's capacitance less its cells' own, with every net held",
             "* still (VDD, the code lines) taken as VSS. The wiring's resistance outside the cells is left out.",
             "* A view for transient runs, not for sign-off."]
    for weight in WEIGHTS:
        lines += cells[weight][0]
    lines.append(f".subckt wilo_bank {PORTS}")
    for instance, weight, code in PLACED:
        lines.append(f"{instance} P N {code} VDD VSS wilo_bank_w{weight}")
    for (first, second), value in wiring.items():
        lines.append(f"CW{first}{second} {first} {second} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", wiring


def main(argv):
    if len(argv) != 2:
        print("usage: python3 models/bank_view.py EXTRACTED_FOLDER PATH", file=sys.stderr)
        return 2
    try:
        text, wiring = view(pathlib.Path(argv[0]))
    except ViewError as problem:
        print(f"bank view: {problem}", file=sys.stderr)
        return 1
    path = pathlib.Path(argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for (first, second), value in wiring.items():
        print(f"bank view: wiring between {first} and {second} {value * 1e15:.2f} fF")
    print(f"bank view: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
