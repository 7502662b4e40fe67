"""Schematics and symbols of the primitives and the coil."""

import json
import pathlib
import sys

out = sys.argv[1] if len(sys.argv) > 1 else "xschem"
NOTE = "Written by xschem/draw.py, which is edited in place of this file"
VER = "v {xschem version=3.4.7 file_version=1.2}\n"
HEAD = VER + "G {}\nK {}\nV {}\nS {}\nE {}\n"

SIZES = {
    "s": dict(l="0.5u", units=2, width="20u", fingers=4),
    "m": dict(l="0.13u", units=4, width="40u", fingers=8),
    "l": dict(l="0.13u", units=8, width="80u", fingers=16),
}
SIZE_WORD = {"s": "small", "m": "medium", "l": "large"}
MIRROR_SIZES = {
    "s": dict(reference=2, output=2, resistor_l="13u"),
    "m": dict(reference=2, output=8, resistor_l="13u"),
    "l": dict(reference=1, output=16, resistor_l="10u"),
}
CAPARRAY_BITS = {"s": 3, "m": 5, "l": 7}
NPN_EMITTERS = {"s": 1, "m": 2, "l": 4}
CAPARRAY_GRID = {"s": (2, 4), "m": (2, 16), "l": (2, 64)}
UNIT_CAP = "2.2u"
SWITCH_W = "3u"
SWITCH_L = "0.13u"
BIAS_W = "0.5u"
BIAS_L = "17u"
INVERTER_N_W = "1u"
INVERTER_P_W = "2u"
INVERTER_L = "0.13u"
MIRROR_L = "1u"
CASCODE_L = "0.5u"
MIRROR_RESISTOR_W = "1u"
BANK_BITS = 8
BANK_SEGMENT = 32

# Bank cells by weight, each with its plate side, switch width and switch fingers
BANK_CELLS = {
    1: ("1.76u", "1.4u", 1),
    2: ("2.50u", "2.8u", 1),
    4: ("3.51u", "5.6u", 1),
    8: ("4.88u", "11.2u", 2),
    16: ("6.89u", "22.4u", 4),
    32: ("9.72u", "44.8u", 8),
}
# Bias devices: width in um for each unit of weight and the least width,
# and the lengths of the pmos pull-up and the nmos pull-down
BANK_BIAS_W = 0.15
BANK_BIAS_LEAST = 0.3
BANK_PULLUP_L = "1.5u"
BANK_PULLDOWN_L = "0.8u"

# Core sizes, as models/sizing.tcl prints them (build/models/core_sizing.txt)
CORE_WN = "18.5u"
CORE_NF_N = 7
CORE_WP = "55.5u"
CORE_NF_P = 22
CORE_TAIL_CAP = "18.7u"

# Fixed capacitor across the tank: two cap_cmim of 150 fF in antiparallel,
# so that OUTP and OUTN each see one top and one bottom plate
FIXED_CAP = "9.95u"
CORE_L = "0.13u"

# Tail transistor, sized by hand for about 0.15 V of saturation voltage
CORE_TAIL_W = "40u"
CORE_TAIL_NF = 8
CORE_TAIL_L = "0.5u"

# Enable, bias and start-up boost of the block: the footer below the tail
# and the boost switch, the bias switch, the bank's supply header, and the
# boost's delay, a weak inverter into a MOS capacitor
FOOTER_W = "80u"
FOOTER_NF = 16
BOOST_SWITCH_W = "20u"
BOOST_SWITCH_NF = 4
BIAS_SWITCH_W = "20u"
BIAS_SWITCH_NF = 4
HEADER_W = "10u"
HEADER_NF = 2
DELAY_W = "0.3u"
DELAY_L = "4u"
DELAY_CAP_W = "5u"
DELAY_CAP_L = "10u"
COIL = json.loads((pathlib.Path(__file__).resolve().parent.parent / "layout" / "coil.json").read_text())
count = [0]

def text(s, x, y, size):
    return f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}\n"

def wire(x1, y1, x2, y2, lab):
    return f"N {x1} {y1} {x2} {y2} {{lab={lab}}}\n"

def label(x, y, lab, flip):
    count[0] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count[0]} sig_type=std_logic lab={lab}}}\n"

def sheet(cell, top, lines):
    """A schematic's header: the cell's name at top, its lines of description below, and the note."""
    count[0] = 0
    body = HEAD + text(cell, -480, top, 0.6)
    for i, line in enumerate(lines + [NOTE]):
        body += text(line, -480, top + 50 + 30 * i, 0.3)
    return body

def port_pins(ports, y0):
    """Port symbols down the left edge, inputs indented, from y0 in steps of 40."""
    body = ""
    for i, (kind, lab) in enumerate(ports):
        x = -460 if kind == "iopin" else -420
        body += f"C {{{kind}.sym}} {x} {y0 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}\n"
    return body

def device(model, name, x, y, l, m, d, g, s, b, w="10u", ng=2):
    body = (f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm={m}\n"
            f"model={model}\nspiceprefix=X\n}}\n")
    top, bottom = (d, s) if "nmos" in model else (s, d)
    body += wire(x + 20, y - 30, x + 20, y - 70, top) + label(x + 20, y - 70, top, 1)
    body += wire(x + 20, y + 30, x + 20, y + 70, bottom) + label(x + 20, y + 70, bottom, 1)
    body += wire(x - 20, y, x - 60, y, g) + label(x - 60, y, g, 0)
    body += wire(x + 20, y, x + 100, y, b) + label(x + 100, y, b, 1)
    return body

def pair_sch(cell, polarity, size):
    model = f"sg13_lv_{polarity}mos"
    p = SIZES[size]
    body = sheet(cell, -260, [
        f"Matched {polarity}mos pair, {SIZE_WORD[size]}: W={p['width']} ({p['fingers']} fingers of 5u) and L={p['l']} for each device",
        "Built of units with ng=2 and w=10u, in the row MD1 A B B A ... MD2",
        "The dummies MD1 and MD2 have every terminal on B",
    ])
    ports = [("iopin", "DA"), ("iopin", "DB"), ("ipin", "GA"), ("ipin", "GB"), ("iopin", "S"), ("iopin", "B")]
    body += port_pins(ports, -40)
    body += device(model, "MD1", -160, 60, p["l"], 1, "B", "B", "B", "B")
    body += device(model, "MA", 100, 60, p["l"], p["units"], "DA", "GA", "S", "B")
    body += device(model, "MB", 360, 60, p["l"], p["units"], "DB", "GB", "S", "B")
    body += device(model, "MD2", 620, 60, p["l"], 1, "B", "B", "B", "B")
    return body

def mirror_sch(cell, size):
    model = "sg13_lv_nmos"
    p = MIRROR_SIZES[size]
    ratio = p["output"] // p["reference"]
    resistor = ["model=rppd", f"w={MIRROR_RESISTOR_W}", f"l={p['resistor_l']}", "body=VSS", "b=0", "m=1",
                "spiceprefix=X"]
    body = sheet(cell, -460, [
        f"Low-voltage nmos cascode mirror, {SIZE_WORD[size]}, ratio 1:{ratio}: "
        f"M1 and M3 of {p['reference']} units, M2 and M4 of {p['output']} units",
        f"Units of ng=2 and w=10u, the mirror row at L={MIRROR_L} and the cascode row at L={CASCODE_L}",
        f"IREF biases the cascode gates, and the rppd R1 of {MIRROR_RESISTOR_W} x {p['resistor_l']} "
        "drops it to G, the mirror gates and the drain of M3",
        "The dummies MD1 to MD4 end the two rows and have every terminal on VSS",
    ])
    ports = [("iopin", "IREF"), ("iopin", "IOUT"), ("iopin", "VSS")]
    body += port_pins(ports, -240)

    # Cascode bias
    body += part("sg13g2_pr/rppd.sym", "R1", 880, -100, resistor, "IREF", "G")

    # Cascode row
    body += device(model, "MD3", -160, -100, CASCODE_L, 1, "VSS", "VSS", "VSS", "VSS")
    body += device(model, "M3", 100, -100, CASCODE_L, p["reference"], "G", "IREF", "X1", "VSS")
    body += device(model, "M4", 360, -100, CASCODE_L, p["output"], "IOUT", "IREF", "X2", "VSS")
    body += device(model, "MD4", 620, -100, CASCODE_L, 1, "VSS", "VSS", "VSS", "VSS")

    # Mirror row
    body += device(model, "MD1", -160, 160, MIRROR_L, 1, "VSS", "VSS", "VSS", "VSS")
    body += device(model, "M1", 100, 160, MIRROR_L, p["reference"], "X1", "G", "VSS", "VSS")
    body += device(model, "M2", 360, 160, MIRROR_L, p["output"], "X2", "G", "VSS", "VSS")
    body += device(model, "MD2", 620, 160, MIRROR_L, 1, "VSS", "VSS", "VSS", "VSS")
    return body

def ring_sch(cell, polarity, size):
    tap = "ptap" if polarity == "p" else "ntap in NWell"
    body = HEAD
    body += text(cell, -200, -160, 0.6)
    body += text(f"Guard ring, {SIZE_WORD[size]}, of {tap}", -200, -110, 0.3)
    body += text("The ring is a wire on B and holds no device", -200, -80, 0.3)
    body += text(NOTE, -200, -50, 0.3)
    body += "C {iopin.sym} -180 0 0 0 {name=p1 lab=B}\n"
    return body

def npn(name, x, y, emitters, c, b, e, substrate):
    body = (f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name}\nmodel=npn13G2\nspiceprefix=X\n"
            f"Nx={emitters}\n}}\n")
    body += wire(x + 20, y - 30, x + 20, y - 70, c) + label(x + 20, y - 70, c, 1)
    body += wire(x - 20, y, x - 60, y, b) + label(x - 60, y, b, 0)
    body += wire(x + 20, y + 30, x + 20, y + 70, e) + label(x + 20, y + 70, e, 1)
    body += wire(x + 20, y, x + 100, y, substrate) + label(x + 100, y, substrate, 1)
    return body

def npnpair_sch(cell, size):
    emitters = NPN_EMITTERS[size]
    body = sheet(cell, -260, [
        f"Emitter-coupled npn13G2 pair, {SIZE_WORD[size]}: {emitters} emitter{'s' if emitters > 1 else ''} "
        "of 0.9 x 0.07 um in each device",
        "QA and QB share the emitter node E, and their substrate is VSS",
    ])
    ports = [("iopin", "CA"), ("iopin", "CB"), ("ipin", "BA"), ("ipin", "BB"), ("iopin", "E"), ("iopin", "VSS")]
    body += port_pins(ports, -40)
    body += npn("QA", 0, 60, emitters, "CA", "BA", "E", "VSS")
    body += npn("QB", 300, 60, emitters, "CB", "BB", "E", "VSS")
    return body

def part(symbol, name, x, y, attributes, top, bottom):
    lines = "".join(f"{a}\n" for a in attributes)
    body = f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{lines}}}\n"
    body += wire(x, y - 30, x, y - 70, top) + label(x, y - 70, top, 1)
    body += wire(x, y + 30, x, y + 70, bottom) + label(x, y + 70, bottom, 1)
    return body

def switched_plates(side, switch_w, switch_ng=1):
    """cmim plates C1 (P to A) and C2 (N to B) and the switch M between A and B."""
    capacitor = ["model=cap_cmim", f"w={side}", f"l={side}", "m=1", "spiceprefix=X"]
    body = part("sg13g2_pr/cap_cmim.sym", "C1", -100, 60, capacitor, "P", "A")
    body += part("sg13g2_pr/cap_cmim.sym", "C2", 100, 60, capacitor, "N", "B")
    return body + device("sg13_lv_nmos", "M", 300, 60, SWITCH_L, 1, "A", "G", "B", "VSS", w=switch_w, ng=switch_ng)

def caparray_unit_sch(cell):
    resistor = ["model=rhigh", f"w={BIAS_W}", f"l={BIAS_L}", "body=VSS", "b=0", "m=1", "spiceprefix=X"]
    body = sheet(cell, -260, [
        f"Switched capacitor unit of the cmim capacitors C1 and C2, {UNIT_CAP} x {UNIT_CAP} each, "
        f"in series through the nmos switch M of W={SWITCH_W} and L={SWITCH_L}",
        f"The switch nodes A and B are each biased to GB through two rhigh segments of "
        f"{BIAS_W} x {BIAS_L}, about 100 kOhm in all",
        "P and N take the top plates, and a high G turns the switch on",
    ])
    ports = [("iopin", "P"), ("iopin", "N"), ("ipin", "G"), ("ipin", "GB"), ("iopin", "VSS")]
    body += port_pins(ports, -40)

    # Capacitors and switch
    body += switched_plates(UNIT_CAP, SWITCH_W)

    # Bias resistors
    for side, y in (("A", 300), ("B", 500)):
        nets = [side, f"R{side}1", "GB"]
        for i in range(2):
            body += part("sg13g2_pr/rhigh.sym", f"R{side}{i + 1}", -100 + 200 * i, y, resistor, nets[i], nets[i + 1])
    return body

def unit_instance(name, x, y, p, n, g, gb, vss):
    body = f"C {{wilo_caparray_unit.sym}} {x} {y} 0 0 {{name={name}}}\n"
    body += wire(x - 20, y - 80, x - 20, y - 110, p) + label(x - 20, y - 110, p, 0)
    body += wire(x + 20, y - 80, x + 20, y - 110, n) + label(x + 20, y - 110, n, 1)
    body += wire(x - 100, y - 20, x - 130, y - 20, g) + label(x - 130, y - 20, g, 0)
    body += wire(x - 100, y + 20, x - 130, y + 20, gb) + label(x - 130, y + 20, gb, 0)
    body += wire(x, y + 80, x, y + 110, vss) + label(x, y + 110, vss, 1)
    return body

def bit_inverters(bits):
    """One inverter from Dk to DBk for every bit."""
    body = ""
    for k in range(bits):
        x = 300 * k
        body += device("sg13_lv_pmos", f"MP{k}", x, 0, INVERTER_L, 1, f"DB{k}", f"D{k}", "VDD", "VDD",
                       w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_nmos", f"MN{k}", x, 200, INVERTER_L, 1, f"DB{k}", f"D{k}", "VSS", "VSS",
                       w=INVERTER_N_W, ng=1)
    return body

def bit_units(bits, per_row, y, instance):
    """The 2^k units of every bit k, each bit from a new row; returns the drawing and the next free y."""
    body = ""
    for k in range(bits):
        body += text(f"Bit {k}", -480, y - 20, 0.4)
        for i in range(2 ** k):
            body += instance(f"XU{k}_{i + 1}", 100 + 300 * (i % per_row), y + 300 * (i // per_row), k)
        y += 300 * ((2 ** k - 1) // per_row + 1)
    return body, y

def coded_units(bits, per_row, instance):
    """Ports D0 and on, P, N, VDD and VSS, an inverter for each bit, and the units of every bit."""
    ports = [("ipin", f"D{k}") for k in range(bits)]
    ports += [("iopin", "P"), ("iopin", "N"), ("iopin", "VDD"), ("iopin", "VSS")]
    body = port_pins(ports, -120) + bit_inverters(bits)
    units, y = bit_units(bits, per_row, 600 + 40 * bits, instance)
    return body + units, y

def caparray_sch(cell, size):
    bits = CAPARRAY_BITS[size]
    rows, columns = CAPARRAY_GRID[size]
    active = 2 ** bits - 1
    dummies = (rows + 2) * (columns + 2) - active - 1
    per_row = columns + 2
    body = sheet(cell, -390, [
        f"Switched capacitor array, {SIZE_WORD[size]}, of {bits} bits. Bit k is the 2^k units "
        f"XUk_1 and on, with G on Dk and GB on DBk",
        f"{active} active units, the spare unit XS and the {dummies} dummy units XD1 to XD{dummies} "
        f"fill a grid of {rows + 2} x {columns + 2} in the layout",
        "Here the units are drawn in rows by bit, not in their places in the layout",
        f"Each bit has an inverter from Dk to DBk, nmos W={INVERTER_N_W} and pmos W={INVERTER_P_W} "
        f"at L={INVERTER_L}",
        f"XD1 to XD{2 * rows} end the active rows and, like the spare unit XS in the grid place that mirrors "
        "bit 0, have their top plates on P and N and their switches held off. The other dummies, above and "
        "below the grid, have every terminal on VSS",
    ])
    units, y = coded_units(bits, per_row, lambda name, x, row, k: unit_instance(
        name, x, row, "P", "N", f"D{k}", f"DB{k}", "VSS"))
    body += units

    # Spare and dummy units
    body += text("Spare", -480, y - 20, 0.4)
    body += unit_instance("XS", 100, y, "P", "N", "VSS", "VSS", "VSS")
    y += 300
    body += text("Dummies", -480, y - 20, 0.4)
    for i in range(dummies):
        x = 100 + 300 * (i % per_row)
        row = y + 300 * (i // per_row)
        p, n = ("P", "N") if i < 2 * rows else ("VSS", "VSS")
        body += unit_instance(f"XD{i + 1}", x, row, p, n, "VSS", "VSS", "VSS")
    return body

def sym_header():
    return (VER + "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
            "template=\"name=x1\"\n}\nV {}\nS {}\nE {}\n")

def box(x1, y1, x2, y2):
    return "".join(f"L 4 {a} {b} {c} {d} {{}}\n" for (a, b, c, d) in
                   [(x1, y1, x2, y1), (x2, y1, x2, y2), (x2, y2, x1, y2), (x1, y2, x1, y1)])

def pins(table):
    body = ""
    for (name, x, y, direction, ex, ey, tx, ty, flip) in table:
        body += f"L 4 {x} {y} {ex} {ey} {{}}\n"
        body += f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}\n"
    for (name, x, y, direction, ex, ey, tx, ty, flip) in table:
        body += f"T {{{name}}} {tx} {ty} 0 {flip} 0.15 0.15 {{layer=7}}\n"
    return body

def pair_sym(polarity):
    drain, source = (-80, 80) if polarity == "n" else (80, -80)
    drain_text, source_text = (-57.5, 42.5) if polarity == "n" else (42.5, -57.5)
    body = sym_header() + box(-60, -60, 60, 60)
    body += pins([
        ("DA", -20, drain, "inout", -20, drain * 3 // 4, -17.5, drain_text, 1),
        ("DB", 20, drain, "inout", 20, drain * 3 // 4, 17.5, drain_text, 0),
        ("GA", -80, -20, "in", -60, -20, -57.5, -27.5, 0),
        ("GB", -80, 20, "in", -60, 20, -57.5, 12.5, 0),
        ("S", 0, source, "inout", 0, source * 3 // 4, 2.5, source_text, 0),
        ("B", 80, 0, "inout", 60, 0, 57.5, -7.5, 1),
    ])
    body += "T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} 65 -75 0 0 0.2 0.2 {}\n"
    return body

def mirror_sym():
    body = sym_header() + box(-60, -60, 60, 60)
    body += pins([
        ("IREF", -20, -80, "inout", -20, -60, -17.5, -57.5, 1),
        ("IOUT", 20, -80, "inout", 20, -60, 17.5, -57.5, 0),
        ("VSS", 0, 80, "inout", 0, 60, 2.5, 42.5, 0),
    ])
    body += "T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} 65 -75 0 0 0.2 0.2 {}\n"
    return body

def ring_sym():
    body = sym_header() + box(-40, -20, 80, -20 + 40)
    body += pins([("B", -60, 0, "inout", -40, 0, -37.5, -7.5, 0)])
    body += "T {@symname} 20 -5 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} -40 -40 0 0 0.2 0.2 {}\n"
    return body

def npnpair_sym():
    body = sym_header() + box(-60, -60, 60, 60)
    body += pins([
        ("CA", -20, -80, "inout", -20, -60, -17.5, -57.5, 1),
        ("CB", 20, -80, "inout", 20, -60, 17.5, -57.5, 0),
        ("BA", -80, -20, "in", -60, -20, -57.5, -27.5, 0),
        ("BB", -80, 20, "in", -60, 20, -57.5, 12.5, 0),
        ("E", 0, 80, "inout", 0, 60, 2.5, 42.5, 0),
        ("VSS", 80, 0, "inout", 60, 0, 57.5, -7.5, 1),
    ])
    body += "T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} 65 -75 0 0 0.2 0.2 {}\n"
    return body

def unit_sym(inputs=("G", "GB"), supply=False):
    """Symbol of a switched capacitor cell: P, N, the inputs, the supply VDD if it has one, and VSS."""
    table = [
        ("P", -20, -80, "inout", -20, -60, -17.5, -57.5, 1),
        ("N", 20, -80, "inout", 20, -60, 17.5, -57.5, 0),
    ]
    for i, name in enumerate(inputs):
        y = 40 * i - 20 * (len(inputs) - 1)
        table.append((name, -100, y, "in", -80, y, -77.5, y - 7.5, 0))
    if supply:
        table.append(("VDD", 100, 0, "inout", 80, 0, 77.5, -7.5, 1))
    table.append(("VSS", 0, 80, "inout", 0, 60, 2.5, 42.5, 0))
    body = sym_header() + box(-80, -60, 80, 60) + pins(table)
    body += "T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} 85 -75 0 0 0.2 0.2 {}\n"
    return body

def caparray_sym(bits):
    half = 60 if bits <= 5 else 80
    body = sym_header() + box(-80, -half, 80, half)
    table = []
    for k in range(bits):
        y = -10 * (bits - 1) + 20 * k
        table.append((f"D{k}", -100, y, "in", -80, y, -77.5, y - 7.5, 0))
    table += [
        ("P", 100, -20, "inout", 80, -20, 77.5, -27.5, 1),
        ("N", 100, 20, "inout", 80, 20, 77.5, 12.5, 1),
        ("VDD", 0, -half - 20, "inout", 0, -half, 2.5, -half + 2.5, 0),
        ("VSS", 0, half + 20, "inout", 0, half, 2.5, half - 17.5, 0),
    ]
    body += pins(table)
    body += "T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}\n"
    body += f"T {{@name}} 85 {-half - 15} 0 0 0.2 0.2 {{}}\n"
    return body

def coil_sch(cell):
    body = sheet(cell, -260, [
        f"Octagonal coil of the kit's inductor2 PCell: w={COIL['w']}u, s={COIL['s']}u, d={COIL['d']}u and "
        f"{COIL['nr_r']} turns",
        "The kit has no inductor model: simulations use the closed-form model that tcl/wilo/inductor.tcl writes",
        "VSS is the substrate under the coil and the ptap ring around it",
    ])
    body += port_pins([("iopin", "LA"), ("iopin", "LB"), ("iopin", "VSS")], -40)
    body += (f"C {{sg13g2_pr/inductor.sym}} 100 60 0 0 {{name=L1\nm=1\nspiceprefix=X\ndevice=inductor2\n"
             f"w={COIL['w']}u\ns={COIL['s']}u\nd={COIL['d']}u\nnr_r={COIL['nr_r']}\n}}\n")
    body += wire(100, 30, 100, -10, "LA") + label(100, -10, "LA", 1)
    body += wire(100, 90, 100, 130, "LB") + label(100, 130, "LB", 1)
    body += wire(130, 90, 200, 90, "VSS") + label(200, 90, "VSS", 1)
    return body

def coil_sym():
    body = sym_header() + box(-40, -40, 40, 40)
    body += pins([
        ("LA", 0, -60, "inout", 0, -40, 2.5, -37.5, 0),
        ("LB", 0, 60, "inout", 0, 40, 2.5, 27.5, 0),
        ("VSS", 60, 0, "inout", 40, 0, 37.5, -7.5, 1),
    ])
    body += "T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}\n"
    body += "T {@name} 45 -55 0 0 0.2 0.2 {}\n"
    return body

def bank_cell_sch(cell, weight):
    side, switch_w, fingers = BANK_CELLS[weight]
    bias_w = f"{round(max(BANK_BIAS_LEAST, BANK_BIAS_W * weight), 3):g}u"
    switch = f"W={switch_w}" if fingers == 1 else f"W={switch_w} in {fingers} fingers"
    body = sheet(cell, -320, [
        f"Switched capacitor cell of the oscillator's bank, weight {weight}. The cmim capacitors C1 and C2, "
        f"{side} x {side} each, are in series through the nmos switch M of {switch} and L={SWITCH_L}",
        f"The side s solves 1.5 s^2 + 0.16 s = {weight} (1.5 x 1.7^2 + 0.16 x 1.7) in fF, from the kit's "
        "1.5 fF/um2 and 40 aF/um of cmim_core, so each plate scales with the weight, its edge included, and "
        "then takes the layout generator's trim, which brings the bit near its binary weight of the bank",
        f"While G is low, the hv pmos MPA and MPB ({bias_w}/{BANK_PULLUP_L}) sit in triode and hold A and B "
        "near VDD through a path that conducts both ways. They are off while G is high",
        f"While G is high, MNA and MNB ({bias_w}/{BANK_PULLDOWN_L}) pull A and B to VSS. Both bias devices are "
        f"{BANK_BIAS_W}u wide for each unit of weight and never narrower than {BANK_BIAS_LEAST}u",
        "P and N take the top plates, and a high G turns the cell on",
    ])
    ports = [("iopin", "P"), ("iopin", "N"), ("ipin", "G"), ("iopin", "VDD"), ("iopin", "VSS")]
    body += port_pins(ports, -40)

    # Capacitors and switch
    body += switched_plates(side, switch_w, fingers)

    # Bias devices
    for i, node in enumerate(("A", "B")):
        body += device("sg13_hv_pmos", f"MP{node}", -100 + 400 * i, 300, BANK_PULLUP_L, 1, node, "G", "VDD", "VDD",
                       w=bias_w, ng=1)
        body += device("sg13_lv_nmos", f"MN{node}", 100 + 400 * i, 300, BANK_PULLDOWN_L, 1, node, "G", "VSS", "VSS",
                       w=bias_w, ng=1)
    return body

def bank_cell_instance(weight, name, x, y, g):
    body = f"C {{wilo_bank_w{weight}.sym}} {x} {y} 0 0 {{name={name}}}\n"
    body += wire(x - 20, y - 80, x - 20, y - 110, "P") + label(x - 20, y - 110, "P", 0)
    body += wire(x + 20, y - 80, x + 20, y - 110, "N") + label(x + 20, y - 110, "N", 1)
    body += wire(x - 100, y, x - 130, y, g) + label(x - 130, y, g, 0)
    body += wire(x + 100, y, x + 130, y, "VDD") + label(x + 130, y, "VDD", 1)
    body += wire(x, y + 80, x, y + 110, "VSS") + label(x, y + 110, "VSS", 1)
    return body

def bank_sch(cell):
    low = BANK_SEGMENT.bit_length() - 1
    body = sheet(cell, -390, [
        f"Switched capacitor bank of the oscillator, {BANK_BITS} bits. The scaled cells XC0 to XC{low - 1}, "
        f"wilo_bank_w1 to wilo_bank_w{2 ** (low - 1)}, are bits D0 to D{low - 1}",
        f"Bits D{low} to D{BANK_BITS - 1} are one, two and four copies of the segment cell wilo_bank_w{BANK_SEGMENT}, "
        "XSk_1 and on for bit k",
        "Each bit's code line drives the G of its cells directly. A high bit turns their switches on and "
        "adds capacitance",
        "Here the cells are drawn in rows by bit, not in their places in the layout",
    ])
    ports = [("ipin", f"D{k}") for k in range(BANK_BITS)]
    ports += [("iopin", "P"), ("iopin", "N"), ("iopin", "VDD"), ("iopin", "VSS")]
    body += port_pins(ports, -120)

    # Cells of every bit
    for k in range(BANK_BITS):
        y = 600 + 300 * k
        body += text(f"Bit {k}", -480, y - 20, 0.4)
        if k < low:
            body += bank_cell_instance(2 ** k, f"XC{k}", 100, y, f"D{k}")
            continue
        for i in range(2 ** k // BANK_SEGMENT):
            body += bank_cell_instance(BANK_SEGMENT, f"XS{k}_{i + 1}", 100 + 300 * i, y, f"D{k}")
    return body

def instance(symbol, name, x, y, pins):
    """A project cell's instance, each pin wired a short way out to its net label."""
    body = f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}\n"
    for (px, py, net, flip) in pins:
        ox = px + (30 if px > 0 else -30 if px < 0 else 0)
        oy = py + (30 if (px == 0 and py > 0) else -30 if (px == 0 and py < 0) else 0)
        body += wire(x + px, y + py, x + ox, y + oy, net) + label(x + ox, y + oy, net, 1 if px >= 0 else 0)
    return body

def fixed_caps(x, y):
    """The tank's fixed capacitors CF1 (OUTP to OUTN) and CF2 (OUTN to OUTP), 200 apart."""
    capacitor = ["model=cap_cmim", f"w={FIXED_CAP}", f"l={FIXED_CAP}", "m=1", "spiceprefix=X"]
    body = part("sg13g2_pr/cap_cmim.sym", "CF1", x, y, capacitor, "OUTP", "OUTN")
    return body + part("sg13g2_pr/cap_cmim.sym", "CF2", x + 200, y, capacitor, "OUTN", "OUTP")

def core_sch(cell):
    body = sheet(cell, -390, [
        f"Core of the oscillator: NMOS pair {CORE_WN}/{CORE_L} and PMOS pair {CORE_WP}/{CORE_L} cross-coupled "
        "across the tank between OUTP and OUTN",
        f"The tail transistor {CORE_TAIL_W}/{CORE_TAIL_L} takes its gate from VBIAS, and a cap_cmim of "
        f"{CORE_TAIL_CAP} a side shunts the tail node",
        "The tank is the coil wilo_coil, the eight-bit bank wilo_bank and the fixed capacitors CF1 and CF2, "
        f"{FIXED_CAP} x {FIXED_CAP} each in antiparallel. The sizes of the pairs and the tail are those that "
        "models/sizing.tcl prints",
    ])
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBIAS")]
    ports += [("ipin", f"D{k}") for k in range(BANK_BITS)]
    ports += [("iopin", "OUTP"), ("iopin", "OUTN")]
    body += port_pins(ports, -200)

    # Cross-coupled pairs and the tail
    body += core_devices("VBIAS", "VSS")

    # Tank
    body += instance("wilo_coil", "XL", 800, 100, [(0, -60, "OUTP", 0), (0, 60, "OUTN", 0), (60, 0, "VSS", 1)])
    bank = [(-100, -10 * (BANK_BITS - 1) + 20 * k, f"D{k}", 0) for k in range(BANK_BITS)]
    bank += [(100, -20, "OUTP", 1), (100, 20, "OUTN", 1), (0, -100, "VDD", 0), (0, 100, "VSS", 0)]
    body += instance("wilo_bank", "XB", 800, 500, bank)
    body += fixed_caps(1100, 100)
    return body

def gate(kind, name, x, y, inputs, output, supply="VDD"):
    """A static CMOS inverter, NAND2 or NOR2 of minimum lv devices (nmos 1 um, pmos 2 um), 400 apart."""
    body = ""
    if kind == "inv":
        (a,) = inputs
        body += device("sg13_lv_pmos", f"{name}P", x, y, INVERTER_L, 1, output, a, supply, supply, w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_nmos", f"{name}N", x, y + 300, INVERTER_L, 1, output, a, "VSS", "VSS", w=INVERTER_N_W, ng=1)
        return body
    a, b = inputs
    middle = f"{name}_M"
    if kind == "nand":
        body += device("sg13_lv_pmos", f"{name}PA", x, y, INVERTER_L, 1, output, a, supply, supply, w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_pmos", f"{name}PB", x + 400, y, INVERTER_L, 1, output, b, supply, supply, w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_nmos", f"{name}NA", x, y + 300, INVERTER_L, 1, output, a, middle, "VSS", w=INVERTER_N_W, ng=1)
        body += device("sg13_lv_nmos", f"{name}NB", x + 400, y + 300, INVERTER_L, 1, middle, b, "VSS", "VSS", w=INVERTER_N_W, ng=1)
    elif kind == "nor":
        body += device("sg13_lv_pmos", f"{name}PA", x, y, INVERTER_L, 1, middle, a, supply, supply, w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_pmos", f"{name}PB", x + 400, y, INVERTER_L, 1, output, b, middle, supply, w=INVERTER_P_W, ng=1)
        body += device("sg13_lv_nmos", f"{name}NA", x, y + 300, INVERTER_L, 1, output, a, "VSS", "VSS", w=INVERTER_N_W, ng=1)
        body += device("sg13_lv_nmos", f"{name}NB", x + 400, y + 300, INVERTER_L, 1, output, b, "VSS", "VSS", w=INVERTER_N_W, ng=1)
    else:
        raise ValueError(f"unknown gate kind {kind!r}")
    return body

def core_devices(bias, foot):
    """Cross-coupled pairs, tail transistor and tail capacitor between OUTP, OUTN, VDD and the foot node."""
    body = device("sg13_lv_pmos", "MP1", 100, 0, CORE_L, 1, "OUTP", "OUTN", "VDD", "VDD", w=CORE_WP, ng=CORE_NF_P)
    body += device("sg13_lv_pmos", "MP2", 400, 0, CORE_L, 1, "OUTN", "OUTP", "VDD", "VDD", w=CORE_WP, ng=CORE_NF_P)
    body += device("sg13_lv_nmos", "MN1", 100, 250, CORE_L, 1, "OUTP", "OUTN", "TAIL", "VSS", w=CORE_WN, ng=CORE_NF_N)
    body += device("sg13_lv_nmos", "MN2", 400, 250, CORE_L, 1, "OUTN", "OUTP", "TAIL", "VSS", w=CORE_WN, ng=CORE_NF_N)
    body += device("sg13_lv_nmos", "MT", 250, 500, CORE_TAIL_L, 1, "TAIL", bias, foot, "VSS",
                   w=CORE_TAIL_W, ng=CORE_TAIL_NF)
    capacitor = ["model=cap_cmim", f"w={CORE_TAIL_CAP}", f"l={CORE_TAIL_CAP}", "m=1", "spiceprefix=X"]
    return body + part("sg13g2_pr/cap_cmim.sym", "CT", 550, 500, capacitor, "TAIL", "VSS")

def osc_sch(cell):
    body = sheet(cell, -390, [
        "LC oscillator: the core of wilo_osc_core with a footer MF below its tail, a start-up boost branch, "
        "an enabled bias diode and a gated bank",
        "EN low opens the bias switch MS below the diode MB and the transmission gate MG and MGP to the tail gate, pulls the tail "
        "gate to VSS, turns off the footer, the boost switch and the bank's supply header MH, and holds every "
        "code bit low",
        "The boost branch MTB conducts for the delay of the weak inverter XD1 into the MOS capacitor MC "
        "after EN rises",
        f"The tank's fixed capacitors CF1 and CF2, {FIXED_CAP} x {FIXED_CAP} each, stand in antiparallel across OUTP and OUTN",
    ])
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("iopin", "IBIAS")]
    ports += [("ipin", f"D{k}") for k in range(BANK_BITS)]
    ports += [("iopin", "OUTP"), ("iopin", "OUTN")]
    body += port_pins(ports, -200)

    # Core, footer and boost
    body += core_devices("BIAS", "FOOT")
    body += device("sg13_lv_nmos", "MF", 250, 800, CORE_L, 1, "FOOT", "EN", "VSS", "VSS", w=FOOTER_W, ng=FOOTER_NF)
    body += device("sg13_lv_nmos", "MTB", 800, 500, CORE_TAIL_L, 1, "TAIL", "BIAS", "BST", "VSS",
                   w=CORE_TAIL_W, ng=CORE_TAIL_NF)
    body += device("sg13_lv_nmos", "MBS", 800, 800, CORE_L, 1, "BST", "BOOST", "FOOT", "VSS",
                   w=BOOST_SWITCH_W, ng=BOOST_SWITCH_NF)

    # Bias diode, its switch and the pull-down of the tail gate
    #
    # The switch sits below the diode, as the footer sits below the tail,
    # so that the mirror sees the same drop on both sides and IBIAS keeps
    # its headroom.
    body += device("sg13_lv_nmos", "MB", 1200, 200, CORE_TAIL_L, 1, "IBIAS", "IBIAS", "BSRC", "VSS",
                   w=CORE_TAIL_W, ng=CORE_TAIL_NF)
    body += device("sg13_lv_nmos", "MS", 1200, 500, CORE_L, 1, "BSRC", "EN", "VSS", "VSS",
                   w=BIAS_SWITCH_W, ng=BIAS_SWITCH_NF)
    #
    # The pass device to the tail gate is a transmission gate: an nmos alone
    # passes the diode's 0.66 V with its source near its threshold, and its
    # channel then let the tail gate settle with a time constant of about
    # 20 ns after the boost ended, which moved the frequency for 100 ns.
    body += device("sg13_lv_nmos", "MG", 1600, 200, INVERTER_L, 1, "IBIAS", "EN", "BIAS", "VSS",
                   w=INVERTER_N_W, ng=1)
    body += device("sg13_lv_pmos", "MGP", 1600, 800, INVERTER_L, 1, "BIAS", "ENB", "IBIAS", "VDD",
                   w=INVERTER_P_W, ng=1)
    body += device("sg13_lv_nmos", "MPD", 1600, 500, INVERTER_L, 1, "BIAS", "ENB", "VSS", "VSS",
                   w=INVERTER_N_W, ng=1)

    # Enable, boost pulse and the bank's supply
    body += gate("inv", "XE", 2000, 0, ["EN"], "ENB")
    body += device("sg13_lv_pmos", "XD1P", 2400, 0, DELAY_L, 1, "DLY", "EN", "VDD", "VDD", w=DELAY_W, ng=1)
    body += device("sg13_lv_nmos", "XD1N", 2400, 300, DELAY_L, 1, "DLY", "EN", "VSS", "VSS", w=DELAY_W, ng=1)
    body += device("sg13_lv_nmos", "MC", 2800, 300, DELAY_CAP_L, 1, "VSS", "DLY", "VSS", "VSS", w=DELAY_CAP_W, ng=1)
    body += gate("inv", "XD2", 3200, 0, ["DLY"], "ENDEL")
    body += gate("nor", "XBO", 3600, 0, ["ENB", "ENDEL"], "BOOST")
    body += device("sg13_lv_pmos", "MH", 4400, 0, CORE_L, 1, "VDDB", "ENB", "VDD", "VDD", w=HEADER_W, ng=HEADER_NF)

    # Code gating
    for k in range(BANK_BITS):
        body += gate("nand", f"XG{k}", 1200 * k, 1200, [f"D{k}", "EN"], f"DN{k}")
        body += gate("inv", f"XH{k}", 1200 * k + 800, 1200, [f"DN{k}"], f"DG{k}")

    # Tank
    body += instance("wilo_coil", "XL", 4900, 100, [(0, -60, "OUTP", 0), (0, 60, "OUTN", 0), (60, 0, "VSS", 1)])
    bank = [(-100, -10 * (BANK_BITS - 1) + 20 * k, f"DG{k}", 0) for k in range(BANK_BITS)]
    bank += [(100, -20, "OUTP", 1), (100, 20, "OUTN", 1), (0, -100, "VDDB", 0), (0, 100, "VSS", 0)]
    body += instance("wilo_bank", "XB", 4900, 600, bank)
    body += fixed_caps(5200, 100)
    return body

def coded_sym(half, sides, order):
    """Symbol with the code bits D0 to D7 on the left, the given other pins, in the given port order."""
    body = sym_header() + box(-80, -half, 80, half)
    table = [(f"D{k}", -100, -10 * (BANK_BITS - 1) + 20 * k, "in", -80, -10 * (BANK_BITS - 1) + 20 * k,
              -77.5, -10 * (BANK_BITS - 1) + 20 * k - 7.5, 0) for k in range(BANK_BITS)]
    table += [
        ("VDD", 0, -half - 20, "inout", 0, -half, 2.5, -half + 2.5, 0),
        ("VSS", 0, half + 20, "inout", 0, half, 2.5, half - 17.5, 0),
        ("OUTP", 100, -20, "inout", 80, -20, 77.5, -27.5, 1),
        ("OUTN", 100, 20, "inout", 80, 20, 77.5, 12.5, 1),
    ] + sides
    table.sort(key=lambda row: order.index(row[0]))
    body += pins(table)
    body += "T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}\n"
    body += f"T {{@name}} 85 {-half - 15} 0 0 0.2 0.2 {{}}\n"
    return body

def osc_sym():
    order = ["VDD", "VSS", "EN", "IBIAS"] + [f"D{k}" for k in range(BANK_BITS)] + ["OUTP", "OUTN"]
    return coded_sym(110, [("EN", -100, -100, "in", -80, -100, -77.5, -107.5, 0),
                           ("IBIAS", -100, 100, "inout", -80, 100, -77.5, 92.5, 0)], order)

def core_sym():
    order = ["VDD", "VSS", "VBIAS"] + [f"D{k}" for k in range(BANK_BITS)] + ["OUTP", "OUTN"]
    return coded_sym(100, [("VBIAS", -100, 90, "in", -80, 90, -77.5, 82.5, 0)], order)

# Write every cell
for polarity in "np":
    for size in "sml":
        cell = f"wilo_pair_{polarity}_{size}"
        print(f"draw: {cell}")
        open(f"{out}/{cell}.sch", "w").write(pair_sch(cell, polarity, size))
        open(f"{out}/{cell}.sym", "w").write(pair_sym(polarity))
for size in "sml":
    cell = f"wilo_mirror_{size}"
    print(f"draw: {cell}")
    open(f"{out}/{cell}.sch", "w").write(mirror_sch(cell, size))
    open(f"{out}/{cell}.sym", "w").write(mirror_sym())
for polarity in "pn":
    for size in "sml":
        cell = f"wilo_ring_{polarity}_{size}"
        print(f"draw: {cell}")
        open(f"{out}/{cell}.sch", "w").write(ring_sch(cell, polarity, size))
        open(f"{out}/{cell}.sym", "w").write(ring_sym())
cell = "wilo_caparray_unit"
print(f"draw: {cell}")
open(f"{out}/{cell}.sch", "w").write(caparray_unit_sch(cell))
open(f"{out}/{cell}.sym", "w").write(unit_sym())
for size in "sml":
    cell = f"wilo_caparray_{size}"
    print(f"draw: {cell}")
    open(f"{out}/{cell}.sch", "w").write(caparray_sch(cell, size))
    open(f"{out}/{cell}.sym", "w").write(caparray_sym(CAPARRAY_BITS[size]))
for size in "sml":
    cell = f"wilo_npnpair_{size}"
    print(f"draw: {cell}")
    open(f"{out}/{cell}.sch", "w").write(npnpair_sch(cell, size))
    open(f"{out}/{cell}.sym", "w").write(npnpair_sym())
cell = "wilo_coil"
print(f"draw: {cell}")
open(f"{out}/{cell}.sch", "w").write(coil_sch(cell))
open(f"{out}/{cell}.sym", "w").write(coil_sym())
for weight in BANK_CELLS:
    cell = f"wilo_bank_w{weight}"
    print(f"draw: {cell}")
    open(f"{out}/{cell}.sch", "w").write(bank_cell_sch(cell, weight))
    open(f"{out}/{cell}.sym", "w").write(unit_sym(["G"], supply=True))
cell = "wilo_bank"
print(f"draw: {cell}")
open(f"{out}/{cell}.sch", "w").write(bank_sch(cell))
open(f"{out}/{cell}.sym", "w").write(caparray_sym(BANK_BITS))
cell = "wilo_osc_core"
print(f"draw: {cell}")
open(f"{out}/{cell}.sch", "w").write(core_sch(cell))
open(f"{out}/{cell}.sym", "w").write(core_sym())
cell = "wilo_osc"
print(f"draw: {cell}")
open(f"{out}/{cell}.sch", "w").write(osc_sch(cell))
open(f"{out}/{cell}.sym", "w").write(osc_sym())
