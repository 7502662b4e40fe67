"""Core sizing code against hand calculations."""

import math
import os
import re
import subprocess

import pytest

from wilo_tools import CASES, ROOT

TABLE = ROOT / "build" / "models" / "pair_table.tcl"
COIL = ROOT / "layout" / "coil.json"


def size(tmp_path, *options, coil=COIL, table=TABLE):
    """Run the sizing report; return its exit code, output and figures."""
    out = tmp_path / "sizing.txt"
    environment = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"))
    result = subprocess.run(["tclsh", str(ROOT / "models" / "sizing.tcl"), str(coil), str(table), str(out), *options],
                            capture_output=True, text=True, env=environment, timeout=60)
    figures = {}
    if result.returncode == 0:
        figures = {key: float(value) for key, value in re.findall(r"^(\w+) (\S+)$", out.read_text(), re.M)}
    print(result.stdout + result.stderr)
    return result, figures


def table_row(corner):
    """Points of one corner of the pair table, read here without the sizing code."""
    text = TABLE.read_text()
    found = re.search(rf"^\s*{corner} \{{(.*)\}}\s*$", text, re.M)
    assert found, f"no corner {corner} in {TABLE}"
    return [tuple(float(value) for value in point.split()) for point in re.findall(r"\{([^{}]*)\}", found.group(1))]


def tail_rows(corner):
    """Points {reference drain current} of one corner of the tail table."""
    text = TABLE.read_text()
    tail = text[text.index("tail_table"):]
    found = re.search(rf"^\s*{corner} \{{(.*)\}}\s*$", tail, re.M)
    assert found, f"no tail corner {corner} in {TABLE}"
    return [tuple(float(value) for value in point.split()) for point in re.findall(r"\{([^{}]*)\}", found.group(1))]


def tail_ma(corner, reference_ma, drain):
    """Tail current by bilinear interpolation, zero at or below zero drain voltage."""
    if drain <= 0:
        return 0.0
    rows = tail_rows(corner)
    references = sorted({row[0] for row in rows})
    drains = sorted({row[1] for row in rows})
    drain = min(drain, drains[-1])
    grid = {(row[0], row[1]): row[2] for row in rows}
    i = max(0, min(len(references) - 2, sum(1 for r in references if r <= reference_ma) - 1))
    j = max(0, min(len(drains) - 2, sum(1 for d in drains if d <= drain) - 1))
    values = []
    for r in references[i:i + 2]:
        d1, d2 = drains[j], drains[j + 1]
        values.append(grid[(r, d1)] + (drain - d1) / (d2 - d1) * (grid[(r, d2)] - grid[(r, d1)]))
    r1, r2 = references[i], references[i + 1]
    return values[0] + (reference_ma - r1) / (r2 - r1) * (values[1] - values[0])


def start_current(corner, width, reference_ma):
    """Balanced-point current in mA, by bisection of I = I_T(V_tail(I / W))."""
    points = table_row(corner)
    low, high = points[0][0] * width, reference_ma
    for _ in range(60):
        middle = (low + high) / 2
        if middle / width > points[-1][0]:
            high = middle
        elif tail_ma(corner, reference_ma, interpolate(points, middle / width, 1)) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interpolate(points, density, column):
    for a, b in zip(points, points[1:]):
        if a[0] <= density <= b[0]:
            return a[column] + (density - a[0]) / (b[0] - a[0]) * (b[column] - a[column])
    raise AssertionError(f"density {density} is outside the table")


def test_sizing_against_hand(tmp_path):
    result, figures = size(tmp_path)
    assert result.returncode == 0

    # Bank resistance and R_eq, from the coil's figure and the bank's Q
    omega = 2 * math.pi * 2.400e9
    r_bank = 48.8 / (omega * 0.939e-12)
    r_eq = 1 / (1 / figures["r_coil"] + 1 / r_bank)
    current = 0.9 * (1.2 - 0.15) / r_eq
    print(f"R_eq {figures['r_eq']:.2f} ohm against {r_eq:.2f} by hand, tail {figures['i_tail'] * 1e3:.4f} mA "
          f"against {current * 1e3:.4f}")
    assert figures["r_bank"] == pytest.approx(r_bank, rel=1e-4)
    assert figures["r_eq"] == pytest.approx(r_eq, rel=1e-4)
    assert figures["i_tail"] == pytest.approx(current, rel=1e-4)

    # Loop gains at the tail current and at start-up, of the chosen pairs
    # and of one grid step narrower
    wn = figures["wn"]
    for width, expect_met in ((wn, True), (wn - 0.5, False)):
        met = True
        for corner in ("ss0", "ss85"):
            gain = -interpolate(table_row(corner), current * 1e3 / width, 2) * 1e-3 * width * r_eq
            start = start_current(corner, width, current * 1e3)
            start_gain = -interpolate(table_row(corner), start / width, 2) * 1e-3 * width * r_eq
            print(f"NMOS pair {width} um at {corner}: loop gain {gain:.3f}, at start-up {start:.4f} mA and {start_gain:.3f}")
            met = met and gain >= 2.5 and start_gain >= 1.5
            if width == wn:
                suffix = corner.replace("ss", "ss")
                assert figures[f"loop_gain_{suffix}"] == pytest.approx(gain, rel=1e-4)
                assert figures[f"start_gain_{suffix}"] == pytest.approx(start_gain, rel=1e-3)
                assert figures[f"i_start_{suffix}"] * 1e3 == pytest.approx(start, rel=1e-3)
        assert met == expect_met

    # Tail capacitor: a tenth of R_eq at twice the band's centre
    c_tail = 10 / (2 * math.pi * 2 * 2.44175e9 * r_eq)
    assert figures["c_tail"] == pytest.approx(c_tail, rel=1e-4)
    side = figures["c_tail_side"]
    assert 1.5e-15 * side ** 2 + 0.16e-15 * side >= c_tail


def test_refuses_the_tank_of_r1(tmp_path):
    result, _ = size(tmp_path, coil=CASES / "sizing" / "coil_2p5nh.json")
    assert result.returncode != 0
    assert re.search(r"the tank's R_eq of \d+\.\d ohm needs \d\.\d+ mA", result.stderr), result.stderr


def bank_q_for(tmp_path, milliamps):
    """The bank Q at which the default tank needs exactly this tail current, by hand."""
    _, figures = size(tmp_path)
    r_eq = 0.9 * (1.2 - 0.15) / (milliamps * 1e-3)
    r_bank = 1 / (1 / r_eq - 1 / figures["r_coil"])
    return r_bank * 2 * math.pi * 2.400e9 * 0.939e-12


def test_tank_just_inside_the_current_limit(tmp_path):
    q = bank_q_for(tmp_path, 1.8) * 1.002
    result, figures = size(tmp_path, "bank_q", f"{q:.6f}", "room", "200e-15")
    assert result.returncode == 0
    assert figures["i_tail"] < 1.8e-3


def test_tank_just_past_the_current_limit(tmp_path):
    q = bank_q_for(tmp_path, 1.8) * 0.998
    result, _ = size(tmp_path, "bank_q", f"{q:.6f}", "room", "200e-15")
    assert result.returncode != 0
    assert "above the 1.800 mA allowed" in result.stderr


@pytest.mark.parametrize("options, message", [
    (("bank_q", "48.8x"), "bank_q must be a number, not '48.8x'"),
    (("bank_quality", "48.8"), "unknown sizing option 'bank_quality'"),
    (("bank_q",), "usage: tclsh models/sizing.tcl"),
    (("room", "10e-15"), "need 19e-15 F is above room 10e-15 F"),
    (("room", "40e-15"), "above the 40.0 fF it leaves them"),
    (("start_gain", "9"), "and 9.00 at start-up"),
])
def test_refuses_bad_options(tmp_path, options, message):
    result, _ = size(tmp_path, *options)
    assert result.returncode != 0
    assert message in result.stderr


def test_refuses_missing_and_garbled_tables(tmp_path):
    result, _ = size(tmp_path, table=tmp_path / "none.tcl")
    assert result.returncode != 0 and "no pair table at" in result.stderr
    result, _ = size(tmp_path, table=CASES / "sizing" / "garbled_table.tcl")
    assert result.returncode != 0 and "holds '-0.1x' at tt27, not a number" in result.stderr


def test_schematic_takes_the_printed_sizes():
    figures = {key: float(value) for key, value in
               re.findall(r"^(\w+) (\S+)$", (ROOT / "build" / "models" / "core_sizing.txt").read_text(), re.M)}
    netlist = (ROOT / "build" / "netlist" / "wilo_osc_core.spice").read_text()
    print(f"sizing: NMOS {figures['wn']} um in {figures['fingers_n']:.0f}, PMOS {figures['wp']} um in "
          f"{figures['fingers_p']:.0f}, tail capacitor {figures['c_tail_side']} um")
    assert re.search(rf"^XMN1 .* w={figures['wn']:g}u l=0.13u ng={figures['fingers_n']:.0f} ", netlist, re.M)
    assert re.search(rf"^XMP1 .* w={figures['wp']:g}u l=0.13u ng={figures['fingers_p']:.0f} ", netlist, re.M)
    assert re.search(rf"^XCT .* w={figures['c_tail_side']:g}u l={figures['c_tail_side']:g}u ", netlist, re.M)
