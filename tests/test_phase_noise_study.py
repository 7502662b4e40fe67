"""The phase-noise study's report and its pushing check, on made-up runs."""

import math
import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "phase_noise"))
import pushing  # noqa: E402
import run  # noqa: E402


def made_run(corner, value, code_parts=True):
    figures = {"pn_1mhz_dbc": value, "pn_sources_1mhz_dbc": value}
    table = {"codes": []}
    if code_parts:
        for edge in ("low_edge", "high_edge"):
            figures.update({f"code_{edge}": 100, f"f_{edge}_ghz": 2.44, f"pn_{edge}_dbc": value,
                            f"tank_gamma_rms2_{edge}": 0.5, f"linearity_{edge}": 2.0,
                            f"coil_{edge}_dbc": -130.0, f"coil_hand_{edge}_dbc": -130.2,
                            **{f"tail_c{order}_{edge}": 0.1 for order in range(3)}})
        table["codes"].append({"edge": "low_edge", "code": 100, "f_ghz": 2.44, "amplitude_v": 1.1, "q_max_c": 1e-12,
                               "pn_dbc": value, "parts": [{"source": f"xosc.x{corner}", "nets": ["0", "outp"], "count": 1,
                                                           "white": 1e-12, "flicker": 0.0, "c0": 0.0, "c": [1e12, 0, 0],
                                                           "thermal_density": 1e-22, "flicker_density_1mhz": 0.0}]})
    return {"corner": corner, "temperature": 0, "figures": figures, "table": table, "seconds": 1.0}


def test_report_takes_the_worst_in_either_order():
    print("the worse of two runs leads the report, whichever comes first")
    for runs in ([made_run("tt", -118.0), made_run("ss", -112.0)], [made_run("ss", -112.0), made_run("tt", -118.0)]):
        text = run.report(runs, "python3 run.py", "")
        assert "The worst run gives -112.00 dBc/Hz at 1 MHz (ss, 0 C)" in text
        assert "(met)" in text and "xosc.xss" in text


def test_report_of_a_dead_run_misses_the_row():
    print("a run with no oscillation in band reads 0 dBc/Hz and misses both bars")
    text = run.report([made_run("tt", -118.0), made_run("ff", 0.0, code_parts=False)], "python3 run.py", "halved_tail")
    assert "The worst run gives 0.00 dBc/Hz" in text
    assert "(missed) and its stretch goal of -108.0 dBc/Hz (missed)" in text
    assert "no oscillation in band" in text


def test_pushing_slope_by_hand():
    print("2.4 GHz plus and minus 100 kHz for plus and minus 20 uA is 2 pi 2e5 / 4e-5 rad/C")
    assert pushing.slope(2.4e9 + 1e5, 2.4e9 - 1e5, 20e-6) == pytest.approx(2 * math.pi * 5e9)
    assert pushing.slope(2.4e9 - 1e5, 2.4e9 + 1e5, 20e-6) == pytest.approx(-2 * math.pi * 5e9)


def test_pushing_refuses_garbled_input():
    print("no current, or a frequency that is not a number, is refused")
    with pytest.raises(ValueError):
        pushing.slope(2.4e9, 2.4e9, 0.0)
    with pytest.raises(ValueError):
        pushing.slope(math.nan, 2.4e9, 20e-6)
