"""The phase-noise bench's finder of noise sources, on small netlists and on the schematic."""

import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import phase_noise  # noqa: E402
import pnsources  # noqa: E402
from wrdata import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "phase_noise"


def small():
    elements = pnsources.flatten(pnsources.read(CASES / "small.spice"), "wilo_osc", "xosc",
                                 phase_noise.BENCH_NETS, phase_noise.SUPPLIES)
    return elements, dict(pnsources.sites(elements))


def test_fingers_are_one_source():
    print("two fingers on the same four nets make one source of two elements")
    _, found = small()
    pair = found[("outp", "xosc.tail")]
    assert list(pair) == ["xosc.xmn1a"]
    assert [element.path for element in pair["xosc.xmn1a"]] == ["xosc.xmn1a", "xosc.xmn1b"]


def test_twin_instances_join_the_first():
    print("the switch of a twin cell joins the source of the first cell's switch")
    elements, found = small()
    switch = found[("outn", "xosc.xc1.a")]
    assert list(switch) == ["xosc.xc1.xm"]
    assert [element.path for element in switch["xosc.xc1.xm"]] == ["xosc.xc1.xm", "xosc.xc2.xm"]
    assert ("outn", "xosc.xc2.a") not in found


def test_supplies_are_ground_and_shorted_channels_are_left_out():
    print("the tail's source on VSS injects from ground; a MOS capacitor injects nothing")
    elements, found = small()
    assert list(found[("0", "xosc.tail")]) == ["xosc.xmt"]
    assert not any("xosc.xmc" in sources for sources in found.values())
    assert list(found[("outp", "xosc.mid")]) == ["xosc.r1"]
    assert found[("outp", "xosc.mid")]["xosc.r1"][0].params == {"tc1": "0.003"}


def test_operating_point_names():
    print("ngspice's names of the model device and of a resistor")
    elements, found = small()
    pair = found[("outp", "xosc.tail")]["xosc.xmn1a"][0]
    assert pnsources.operating_name(pair) == "n.xosc.xmn1a.nsg13_lv_nmos"
    assert pnsources.operating_name(found[("outp", "xosc.mid")]["xosc.r1"][0]) == "r.xosc.r1"


def test_rough_capacitance():
    print("a net's capacitance from its MIM plates and MOS widths")
    elements, _ = small()
    # two plates of 4 um2 and the drains and gates of the pair: 9 + 9 + 18 um
    assert pnsources.capacitance(elements, "outp") == pytest.approx(2 * 6e-15 + 36e-15)


@pytest.mark.parametrize("case, message", [("no_ends", "no .ends"), ("short_instance", "3 nets"),
                                           ("unknown_cell", "does not define"), ("missing", "cannot read")])
def test_garbled_netlists_fail(case, message):
    print(f"the garbled netlist {case} fails")
    with pytest.raises(BenchError, match=message):
        pnsources.flatten(pnsources.read(CASES / f"{case}.spice"), "wilo_osc", "xosc",
                          phase_noise.BENCH_NETS, phase_noise.SUPPLIES)


def test_netlist_without_the_tail_fails():
    print("a netlist whose pair does not reach the labelled tail node fails")
    with pytest.raises(BenchError, match="tail"):
        phase_noise.find_sources(CASES / "no_tail.spice")


def test_schematic_sources():
    print("the schematic of wilo_osc: pairs, tail, bias diode, bank and coil are found by their nets")
    _, found = phase_noise.find_sources(ROOT / "build" / "netlist" / "wilo_osc.spice")
    found = dict(found)
    assert list(found[("outp", "xosc.tail")]) == ["xosc.xmn1"]
    assert list(found[("0", "outp")]) == ["xosc.xmp1"]
    assert list(found[("xosc.foot", "xosc.tail")]) == ["xosc.xmt"]
    assert list(found[("ibias", "xosc.bsrc")]) == ["xosc.xmb"]
    assert list(found[("outn", "xosc.xl.xl1.mid")]) == ["xosc.xl.xl1.r1"]
    assert len(found[("xosc.xb.xs7_1.a", "xosc.xb.xs7_1.b")]["xosc.xb.xs7_1.xm"]) == 4
    assert phase_noise.counted(("outp", "xosc.tail"))
    assert phase_noise.counted(("0", "xosc.dg3"))
    assert not phase_noise.counted(("0", "xosc.dn3"))
