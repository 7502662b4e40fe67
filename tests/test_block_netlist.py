"""Enable, bias and code gating of the block's netlist."""

import re

from wilo_tools import ROOT

NETLIST = ROOT / "build" / "netlist" / "wilo_osc.spice"


def devices():
    text = NETLIST.read_text()
    block = re.search(r"^\.subckt wilo_osc .*?^\.ends", text, re.M | re.S).group(0)
    found = {}
    for line in block.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields[1:]
    return block, found


def test_port_order():
    block, _ = devices()
    assert block.splitlines()[0] == ".subckt wilo_osc VDD VSS EN IBIAS D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN"


def test_enable_reaches_every_switch():
    _, found = devices()
    print("enable devices:", {name: found[name][:4] for name in ("XMS", "XMG", "XMGP", "XMPD", "XMF", "XMH", "XMBS")})
    assert found["XMS"][:3] == ["BSRC", "EN", "VSS"]
    assert found["XMB"][:3] == ["IBIAS", "IBIAS", "BSRC"]
    assert found["XMG"][:3] == ["IBIAS", "EN", "BIAS"]
    # the pass device is a transmission gate, whose pmos conducts while EN is high
    assert found["XMGP"][:4] == ["BIAS", "ENB", "IBIAS", "VDD"]
    assert found["XMPD"][:3] == ["BIAS", "ENB", "VSS"]
    assert found["XMF"][:3] == ["FOOT", "EN", "VSS"]
    assert found["XMT"][:3] == ["TAIL", "BIAS", "FOOT"]
    assert found["XMH"][:3] == ["VDDB", "ENB", "VDD"]
    assert found["XMBS"][:3] == ["BST", "BOOST", "FOOT"]


def test_code_bits_are_gated_by_enable():
    _, found = devices()
    for k in range(8):
        assert found[f"XXG{k}NA"][:3] == [f"DN{k}", f"D{k}", f"XG{k}_M"]
        assert found[f"XXG{k}NB"][:3] == [f"XG{k}_M", "EN", "VSS"]
        assert found[f"XXG{k}PA"][:3] == [f"DN{k}", f"D{k}", "VDD"]
        assert found[f"XXG{k}PB"][:3] == [f"DN{k}", "EN", "VDD"]
        assert found[f"XXH{k}N"][:2] == [f"DG{k}", f"DN{k}"]
    bank = found["XB"]
    assert bank[:8] == [f"DG{k}" for k in range(8)]
    assert bank[8:12] == ["OUTP", "OUTN", "VDDB", "VSS"]
