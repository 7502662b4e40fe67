"""Bank and tank benches on ideal stand-ins, against hand figures."""

import math
import re

import pytest

from wilo_tools import ROOT, ngspice_models, run_ngspice

CAPACITORS = f".lib {ngspice_models() / 'models' / 'cornerCAP.lib'} cap_typ"

def stand_in_bank(steps_ff, fixed_ff, parallel_ohm):
    """A bank of ideal capacitors across P and N, one switched capacitor for each code bit.

    Each switch is a conductance of 1000 S times v(Dk) / 1.2 V, which the AC
    analysis linearises at the operating point, because ngspice's voltage
    switch read open in an AC analysis on this machine.
    """
    lines = [".subckt wilo_bank D0 D1 D2 D3 D4 D5 D6 D7 P N VDD VSS",
             f"CF P N {fixed_ff}f", f"RP P N {parallel_ohm}"]
    for k, step in enumerate(steps_ff):
        lines += [f"B{k} P X{k} I=v(P,X{k})*v(D{k})*1000/1.2", f"RX{k} X{k} VSS 1e12", f"C{k} X{k} N {step}f"]
    return lines + [".ends"]


def stand_in_coil(henry):
    return [".subckt inductor2 p m sub w=10u s=2.1u d=160u nr_r=4 m=1 ltol=0",
            f"L1 p m {{{henry}*(1 + ltol)}}", ".ends"]


def bench(name, extra):
    """The bench's own lines after its title, with the stand-ins ahead of them."""
    deck = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return extra + deck


def figures(log):
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_bank_bench_against_hand(tmp_path):
    steps = [1.3 * 2 ** k for k in range(8)]
    steps[7] *= 1.1
    print("bank bench on an ideal bank whose D7 is 10 percent heavy")
    log = run_ngspice("bank", bench("bank.sp", stand_in_bank(steps, 500, 20e3)), [], tmp_path)
    found = figures(log)

    # Sum the steps by hand
    full = 500 + sum(steps)
    mean = sum(steps) / 255
    carry = (steps[7] - sum(steps[:7])) / mean
    omega = 2 * math.pi * 2.48e9
    print(f"code 0 {found['c_zero_ff']:.3f} fF, all-ones {found['c_full_ff']:.3f} fF, carry {found['carry_lsb']:.4f} "
          f"against {full:.3f} fF and {carry:.4f} by hand")
    assert found["c_zero_ff"] == pytest.approx(500, rel=1e-3)
    assert found["c_full_ff"] == pytest.approx(full, rel=1e-3)
    assert found["lsb_ff"] == pytest.approx(mean, rel=1e-3)
    assert found["carry_lsb"] == pytest.approx(carry, rel=1e-3)
    assert found["q_zero"] == pytest.approx(omega * 500e-15 * 20e3, rel=1e-3)
    assert found["q_full"] == pytest.approx(omega * full * 1e-15 * 20e3, rel=1e-3)


def fixed_ff():
    """The deck's fixed capacitors across one tank, from the kit's 1.5 fF/um2 and 0.04 fF/um."""
    sides = {float(side) for side in re.findall(r"^XF0[AB] .* cap_cmim w=([0-9.]+)u", (ROOT / "benches" / "tank.sp").read_text(), re.M)}
    assert len(sides) == 1, f"the first tank's fixed capacitors have the sides {sides}"
    side = sides.pop()
    return 2 * (1.5 * side * side + 0.16 * side)


def test_tank_bench_against_hand(tmp_path):
    henry = 5.2e-9
    steps = [1.3 * 2 ** k for k in range(8)]
    bank = stand_in_bank(steps, 500, 2000)
    fixed = fixed_ff()
    print(f"tank bench on an ideal 5.2 nH coil, an ideal bank of 2000 ohms and {fixed:.2f} fF of fixed capacitor")
    log = run_ngspice("tank", bench("tank.sp", [CAPACITORS] + bank + stand_in_coil(henry)), [], tmp_path)
    found = figures(log)

    # Resonate code 0 with the load, and the all-ones code without
    zero = (500 + fixed + 25) * 1e-15
    full = (500 + fixed + sum(steps)) * 1e-15
    high = henry * 1.05
    low = henry * 0.95
    f_zero = 1 / (2 * math.pi * math.sqrt(high * zero))
    f_full = 1 / (2 * math.pi * math.sqrt(low * full))
    room = (1 / ((2 * math.pi * 2.4835e9) ** 2 * high) - zero) * 1e15
    need = (1 / ((2 * math.pi * 2.400e9) ** 2 * low) - full) * 1e15
    print(f"f {found['f_zero_ghz']:.4f} and {found['f_full_ghz']:.4f} GHz against {f_zero / 1e9:.4f} and "
          f"{f_full / 1e9:.4f}; room {found['room_ff']:.2f} fF against {room:.2f}, need {found['need_ff']:.2f} "
          f"against {need:.2f}")
    assert found["f_zero_ghz"] == pytest.approx(f_zero / 1e9, rel=1e-3)
    assert found["f_full_ghz"] == pytest.approx(f_full / 1e9, rel=1e-3)
    assert found["req_zero_ohm"] == pytest.approx(2000, rel=5e-3)
    assert found["req_full_ohm"] == pytest.approx(2000, rel=5e-3)
    assert found["l_zero_nh"] == pytest.approx(high * 1e9, rel=5e-3)
    assert found["l_full_nh"] == pytest.approx(low * 1e9, rel=5e-3)
    assert found["room_ff"] == pytest.approx(room, abs=2.0)
    assert found["need_ff"] == pytest.approx(need, abs=2.0)


def test_tank_bench_fails_without_a_resonance(tmp_path):
    print("tank bench on a tank that resonates below its sweep")
    bank = stand_in_bank([1.3 * 2 ** k for k in range(8)], 5000, 2000)
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_ngspice("tank", bench("tank.sp", [CAPACITORS] + bank + stand_in_coil(5.2e-9)), [], tmp_path)


def test_tank_bench_holds_the_fixed_capacitor_of_the_schematic():
    drawn = re.search(r'^FIXED_CAP = "([0-9.]+)u"', (ROOT / "xschem" / "draw.py").read_text(), re.M)
    assert drawn, "xschem/draw.py states no FIXED_CAP"
    deck = (ROOT / "benches" / "tank.sp").read_text()
    sides = re.findall(r"^XF\d[AB] .* cap_cmim w=([0-9.]+)u l=([0-9.]+)u", deck, re.M)
    print(f"{len(sides)} fixed capacitors in the tank bench against {drawn.group(1)} um in the schematic")
    assert len(sides) == 8
    assert all(float(w) == float(drawn.group(1)) == float(l) for w, l in sides)
