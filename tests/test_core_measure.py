"""Waveform measurement of the core runs and the tail sweep's fit."""

import math
import random
import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "core"))
import corelib  # noqa: E402
import tail_sweep  # noqa: E402


def write_wave(path, amplitude=0.5, frequency=2.5e9, stop=4e-9, step=2e-12, current=-1e-3, tail=0.1, dsat=0.2):
    """OUTP and OUTN in antiphase around 0.6 V, as ngspice's wrdata writes five vectors."""
    lines = []
    for n in range(int(stop / step) + 1):
        t = n * step
        swing = amplitude * math.sin(2 * math.pi * frequency * t - 0.3)
        values = [0.6 + swing, 0.6 - swing, current, tail, dsat]
        lines.append(" ".join(f"{t:.6e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sine_against_hand(tmp_path):
    figures = corelib.measure(corelib.read_wave(write_wave(tmp_path / "wave.txt")))
    print(f"measured {figures}")
    assert figures["amplitude_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["frequency_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=1e-6)
    assert figures["v_tail"] == pytest.approx(0.1, rel=1e-6)
    assert figures["v_dsat"] == pytest.approx(0.2, rel=1e-6)


def test_dead_core_is_refused(tmp_path):
    with pytest.raises(corelib.CoreError, match="does not oscillate"):
        corelib.measure(corelib.read_wave(write_wave(tmp_path / "wave.txt", amplitude=0.0)))


def test_amplitude_just_past_the_limit(tmp_path):
    small = corelib.read_wave(write_wave(tmp_path / "small.txt", amplitude=0.0245))
    with pytest.raises(corelib.CoreError, match="amplitude of 0.049"):
        corelib.measure(small)
    large = corelib.read_wave(write_wave(tmp_path / "large.txt", amplitude=0.0255))
    assert corelib.measure(large)["amplitude_v"] == pytest.approx(0.051, rel=1e-3)


def test_periods_just_past_the_limit(tmp_path):
    # Five rising crossings hold four periods, six hold five
    short = corelib.read_wave(write_wave(tmp_path / "short.txt", stop=2.0e-9))
    with pytest.raises(corelib.CoreError, match="5 rising crossings"):
        corelib.measure(short)
    enough = corelib.read_wave(write_wave(tmp_path / "enough.txt", stop=2.4e-9))
    assert corelib.measure(enough)["frequency_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(corelib.CoreError, match="no waveform file"):
        corelib.read_wave(tmp_path / "none.txt")
    path = write_wave(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(corelib.CoreError, match="line 6"):
        corelib.read_wave(path)
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[6].split()[:8])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(corelib.CoreError, match="8 fields, not 10"):
        corelib.read_wave(path)


def test_deck_refuses_bad_inputs():
    with pytest.raises(corelib.CoreError, match="unknown corner 'nokit'"):
        corelib.deck("nokit", 27, 0)
    with pytest.raises(corelib.CoreError, match="code 256"):
        corelib.deck("tt", 27, 256)
    with pytest.raises(corelib.CoreError, match="ltol 0.06"):
        corelib.deck("tt", 27, 0, ltol=0.06)
    with pytest.raises(corelib.CoreError, match="reference current -1"):
        corelib.deck("tt", 27, 0, reference_ma=-1)


def test_onset_in_either_order():
    points = [(0.2, 0.2), (0.3, 0.3), (0.4, 0.4), (0.8, 0.78), (1.5, 1.2), (2.0, 1.25)]
    slope, found = tail_sweep.onset(points)
    assert slope == pytest.approx(1.0)
    assert found == pytest.approx(1.5)
    shuffled = points[:]
    random.Random(7).shuffle(shuffled)
    assert tail_sweep.onset(shuffled) == (slope, found)
    assert tail_sweep.onset(list(reversed(points))) == (slope, found)


def test_onset_just_past_the_drop():
    below = [(0.2, 0.2), (0.3, 0.3), (0.4, 0.4), (1.0, 0.899)]
    assert tail_sweep.onset(below)[1] == pytest.approx(1.0)
    above = [(0.2, 0.2), (0.3, 0.3), (0.4, 0.4), (1.0, 0.901)]
    assert tail_sweep.onset(above)[1] is None


def test_points_below_the_least_amplitude_are_left_out():
    points = [(0.1, 0.05), (0.2, 0.2), (0.3, 0.3), (0.4, 0.4), (1.0, 0.95)]
    assert tail_sweep.onset(points) == (pytest.approx(1.0), None)


def test_onset_refuses_bad_points():
    with pytest.raises(tail_sweep.SweepError, match="too few"):
        tail_sweep.onset([(0.2, 0.2), (0.3, 0.3), (0.4, 0.4)])
    with pytest.raises(tail_sweep.SweepError, match="amplitude 0"):
        tail_sweep.onset([(0.2, 0.2), (0.4, 0.0), (0.8, 0.8), (1.0, 1.0)])
    with pytest.raises(tail_sweep.SweepError, match="current nan"):
        tail_sweep.onset([(0.2, 0.2), (float("nan"), 0.4), (0.8, 0.8), (1.0, 1.0)])


CORE = """.subckt wilo_osc_core VDD VSS VBIAS D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
XCT TAIL VSS cap_cmim w=18.7u l=18.7u m=1
XB D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN VDD VSS wilo_bank
XCF1 OUTP OUTN cap_cmim w=9.95u l=9.95u m=1
XCF2 OUTN OUTP cap_cmim w=9.95u l=9.95u m=1
XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=18.5u l=0.13u ng=7 m=1
.ends"""


def test_fixed_caps_cross_the_tank_and_skip_the_tail():
    lines = corelib.fixed_caps(CORE)
    assert lines == ["XCF1F p n cap_cmim w=9.95u l=9.95u m=1", "XCF2F n p cap_cmim w=9.95u l=9.95u m=1"]


def test_core_without_fixed_cap_is_refused():
    bare = "\n".join(line for line in CORE.splitlines() if not line.startswith("XCF"))
    with pytest.raises(corelib.CoreError, match="no cap_cmim from OUTP to OUTN"):
        corelib.fixed_caps(bare)


def test_tail_sweep_step_is_checked():
    with pytest.raises(corelib.CoreError, match="time step"):
        corelib.deck("tt", 27, 255, step_ps=0)
    with pytest.raises(corelib.CoreError, match="time step"):
        corelib.deck("tt", 27, 255, step_ps="6")
    assert "tran 6p 60n 50n 6p" in corelib.deck("tt", 27, 255, stop_ns=60, step_ps=6)
