"""The phase-noise bench's plan and its figures for a dead oscillator, without ngspice."""

import math
import sys

import numpy
import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import phase_noise  # noqa: E402
from wrdata import BenchError  # noqa: E402

PERIOD = 0.4e-9


def test_schedule_walks_a_period_per_site():
    print("each site's impulses step one period over PHASES, each clear of the last's recovery")
    plan, stop = phase_noise.schedule([(("xosc.xb.xc0.a", "xosc.xb.xc0.b"), 1e-15), (("0", "xosc.tail"), 2e-15)],
                                      PERIOD, 81.5e-9)
    assert [wait for *_, wait in plan] == [phase_noise.RECOVER_NS, phase_noise.SLOW_RECOVER_NS]
    times = [time for _, site_times, _, _ in plan for time in site_times]
    assert len(times) == 2 * phase_noise.PHASES
    for (_, site_times, _, wait), following in zip(plan, [plan[1][1][0], stop]):
        steps = numpy.diff(list(site_times) + [following])
        assert numpy.allclose(steps[:-1], steps[0])
        assert (steps[0] % PERIOD) == pytest.approx(PERIOD / phase_noise.PHASES, rel=1e-6)
        assert min(steps) >= (wait + phase_noise.WINDOW_NS) * 1e-9 + 4 * phase_noise.PULSE_PS * 1e-12


def test_core_and_bias_sites_wait_longer():
    print("sites of the pairs, tail and bias wait the long recovery; the bank's and the coil's the short")
    for nets in (("0", "outp"), ("outn", "xosc.tail"), ("xosc.foot", "xosc.tail"), ("ibias", "xosc.bsrc"), ("ibias", "xosc.bias")):
        assert phase_noise.recovery(nets) == phase_noise.SLOW_RECOVER_NS
    for nets in (("xosc.xb.xc0.a", "xosc.xb.xc0.b"), ("outn", "xosc.xl.xl1.mid"), ("outp", "outn")):
        assert phase_noise.recovery(nets) == phase_noise.RECOVER_NS


def test_logic_sites_are_not_injected():
    print("sites on the enable and code logic alone are listed, not injected")
    assert phase_noise.counted(("outp", "xosc.tail"))
    assert phase_noise.counted(("0", "xosc.xb.xc0.a"))
    assert not phase_noise.counted(("0", "xosc.dn5"))
    assert not phase_noise.counted(("xosc.dn0", "xosc.xg0_m"))


def test_dead_probe_window():
    print("a probe window with no swing is a dead oscillator")
    times = numpy.arange(0.0, 5e-9, 12.5e-12)
    with pytest.raises(phase_noise.Dead):
        phase_noise.frequency(times, numpy.zeros_like(times))
    with pytest.raises(phase_noise.Dead):
        phase_noise.frequency(times, 0.05 * numpy.sin(2 * math.pi * 2.4e9 * times))


def test_probe_frequency_undoes_the_trapezoid():
    print("the probe's frequency at a 12.5 ps step reads back the frequency before the trapezoid's loss")
    step = 12.5e-12
    times = numpy.arange(0.0, 5e-9, step)
    truth = 2.4e9
    reads = math.atan(math.pi * truth * step) / (math.pi * step)
    f_ghz, amplitude, _ = phase_noise.frequency(times, numpy.sin(2 * math.pi * reads * times))
    assert f_ghz == pytest.approx(truth * 1e-9, rel=1e-5)
    assert amplitude == pytest.approx(1.0, abs=0.01)


def test_no_oscillation_prints_zero(monkeypatch, tmp_path):
    print("a netlist that does not oscillate in band prints 0 dBc/Hz for both rows")

    def dead(*_):
        raise phase_noise.Dead("codes 0 and 255 run at 0 GHz")

    monkeypatch.setattr(phase_noise, "edge_codes", dead)
    figures, report = phase_noise.measure(tmp_path, "", ROOT / "build" / "netlist" / "wilo_osc.spice", 1.2, 27.0)
    assert figures == {"pn_1mhz_dbc": 0.0, "pn_sources_1mhz_dbc": 0.0}
    assert figures["pn_1mhz_dbc"] > -102.0


def test_missing_environment_fails(monkeypatch, capsys):
    print("outside the sign-off and without --corner the bench fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert phase_noise.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    print("a missing netlist fails")
    with pytest.raises(BenchError, match="cannot read"):
        phase_noise.find_sources(tmp_path / "none.spice")


def edge(inductance):
    probed = {"code": 136, "f_ghz": 2.48, "amplitude_v": 1.0, "inductance_h": inductance}
    q_max = 1.0 / ((2 * math.pi * 2.48e9) ** 2 * inductance) if inductance == inductance else 1e-12
    kelvin = 300.0
    series = 5.0
    coil_white = (4 * 1.380649e-23 * kelvin * series / (2 * math.pi * 2.48e9 * inductance) ** 2 * 0.5 / q_max ** 2
                  / (2 * (2 * math.pi * 1e6) ** 2)) if inductance == inductance else 1e-13
    parts = [{"source": "xosc.xl.xl1.r1", "nets": ["outn", "xosc.xl.xl1.mid"], "white": coil_white, "flicker": 0.0,
              "thermal_density": 4 * 1.380649e-23 * kelvin / series, "c0": 0.0, "c": [0.0, 0.0, 0.0]},
             {"source": "xosc.xmt", "nets": ["xosc.foot", "xosc.tail"], "white": 1e-14, "flicker": 1e-14,
              "thermal_density": 1e-22, "c0": 0.2 / q_max, "c": [0.01 / q_max, 0.3 / q_max, 0.0]}]
    checks = {"tank": (0.0, [1.0 / q_max, 0.0, 0.0]), "linearity_ratio": 2.0}
    return phase_noise.edge_figures("high_edge", probed, -117.0, parts, checks, kelvin - 273.15)


def test_edge_figures_against_the_hand_form():
    print("a coil whose part is 4kT/R_p on a sinusoidal ISF reads the same as the hand form; the tail's c on q_max")
    found = edge(5e-9)
    assert found["coil_high_edge_dbc"] == pytest.approx(found["coil_hand_high_edge_dbc"], abs=1e-9)
    assert found["tank_gamma_rms2_high_edge"] == pytest.approx(0.5)
    assert [found[f"tail_c{order}_high_edge"] for order in range(3)] == pytest.approx([0.2, 0.01, 0.3])


def test_edge_figures_without_the_coil_model():
    print("a netlist without the coil model's inductance prints no figure that needs q_max")
    found = edge(math.nan)
    assert set(found) == {"code_high_edge", "f_high_edge_ghz", "pn_high_edge_dbc", "linearity_high_edge"}
