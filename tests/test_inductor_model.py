"""Lumped inductor model."""

import math
import os
import re
import subprocess

import pytest

from wilo_tools import CASES, ROOT, require

FIGURES = CASES / "inductor" / "figures.tcl"
MU0 = 4e-7 * math.pi
COIL = ("10", "2.1", "160", "4")


def model(*arguments, kit="ihp-sg13g2", temperature="27", tolerance_end="0", path=""):
    require("tclsh")
    environment = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"))
    result = subprocess.run(["tclsh", str(FIGURES), *arguments, temperature, tolerance_end, kit, str(path)],
                            capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout + result.stderr)
    return result


def values(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("arguments, message", [
    (("1.99", "2.1", "160", "4"), "w 1.99 um is below the PCell's minimum width of 2.0 um"),
    (("10", "2.09", "160", "4"), "s 2.09 um is below the PCell's minimum space of 2.1 um"),
    (("10", "2.1", "150.11", "4"), "d 150.11 um is below the 150.12 um that the PCell needs"),
    (("10", "2.1", "160", "0"), "nr_r must be a whole number of turns of at least 1, not '0'"),
    (("10u", "2.1", "160", "4"), "w must be a number in um, not '10u'"),
    (("10", "2.1", "160", "2.5"), "nr_r must be a whole number of turns of at least 1, not '2.5'"),
])
def test_geometry_past_a_rule_is_refused(arguments, message):
    result = model(*arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_smallest_inner_diameter_is_accepted():
    assert values(model("10", "2.1", "150.12", "4"))["l"] > 0


def test_unknown_kit_is_refused():
    result = model(*COIL, kit="nokit")
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


def test_inductance_against_hand_calculation():
    # Modified Wheeler, octagon: K1 = 2.25, K2 = 3.55, n = 4 turns of 10 um at 2.1 um space
    d_in = 160e-6
    d_out = 160e-6 + 2 * 4 * 10e-6 + 2 * 3 * 2.1e-6
    assert d_out == pytest.approx(252.6e-6)
    d_avg = (d_in + d_out) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    hand = 2.25 * MU0 * 4 ** 2 * d_avg / (1 + 3.55 * fill)
    assert hand == pytest.approx(5.1943e-9, rel=1e-4)

    figures = values(model(*COIL))
    print(f"Wheeler {figures['l_wheeler'] * 1e9:.4f} nH, hand {hand * 1e9:.4f} nH, "
          f"current sheet {figures['l_sheet'] * 1e9:.4f} nH")
    assert figures["l_wheeler"] == pytest.approx(hand, rel=0.01)
    assert figures["l_sheet"] == pytest.approx(hand, rel=0.05)


def test_tolerance_end_moves_the_inductance():
    middle = values(model(*COIL))["l_wheeler"]
    high = values(model(*COIL, tolerance_end="0.05"))["l_wheeler"]
    assert high / middle == pytest.approx(1.05, rel=1e-9)


def ac_run(tmp_path, temperature, tolerance_end="0"):
    """Sweep the written subcircuit and return frequency and differential impedance."""
    require("ngspice")
    path = tmp_path / "inductor2.spice"
    values(model(*COIL, path=path))
    deck = [
        "* inductor2 model on its own",
        f'.include "{path}"',
        f".temp {temperature}",
        "X1 p m 0 inductor2 w=10u s=2.1u d=160u nr_r=4 ltol=" + tolerance_end,
        "RP p 0 1e12",
        "RM m 0 1e12",
        "I1 m p dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 2.44e9 2.44e9",
        "wrdata point.txt real(v(p,m)) imag(v(p,m))",
        "ac dec 400 1e9 1e11",
        "wrdata sweep.txt real(v(p,m)) imag(v(p,m))",
        ".endc",
        ".end",
    ]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), result.stdout

    def table(name):
        rows = (tmp_path / name).read_text().split("\n")[1:]
        return [tuple(float(value) for value in row.split()) for row in rows if row.strip()]
    return table("point.txt")[0], table("sweep.txt")


@pytest.mark.parametrize("temperature", ["27", "85"])
def test_ac_run_against_closed_form(tmp_path, temperature):
    figures = values(model(*COIL, temperature=temperature))
    (frequency, resistance, reactance), sweep = ac_run(tmp_path, temperature)
    omega = 2 * math.pi * frequency
    inductance = reactance / omega
    quality = reactance / resistance

    # Find where the reactance crosses zero
    crossing = next(f for (f, _, x), (_, _, x_next) in zip(sweep, sweep[1:]) if x > 0 >= x_next)
    print(f"{temperature} C: ngspice L {inductance * 1e9:.4f} nH, Q {quality:.3f}, SRF {crossing / 1e9:.2f} GHz; "
          f"closed form L {figures['l'] * 1e9:.4f} nH, Q {figures['q']:.3f}, SRF {figures['srf'] / 1e9:.2f} GHz")
    assert inductance == pytest.approx(figures["l"], rel=0.01)
    assert quality == pytest.approx(figures["q"], rel=0.02)
    assert crossing == pytest.approx(figures["srf"], rel=0.02)


def test_ac_run_follows_the_tolerance(tmp_path):
    (frequency, _, reactance), _ = ac_run(tmp_path, "27", tolerance_end="0.05")
    figures = values(model(*COIL, tolerance_end="0.05"))
    assert reactance / (2 * math.pi * frequency) == pytest.approx(figures["l"], rel=0.01)
