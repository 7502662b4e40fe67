"""The virtual damping converter against the paper's figures and hand values."""

import math
import subprocess
import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "virtual_damping"))
import converter  # noqa: E402

SCRIPT = ROOT / "studies" / "virtual_damping" / "converter.py"


def run(*arguments):
    print("converter.py " + " ".join(arguments))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def refused(result, name):
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert name in result.stderr, result.stderr


def test_damping_rate_of_the_paper():
    damping = converter.damping_rate(-121, 600e3)
    print(f"D = {damping:.6f} 1/s at -121 dBc/Hz and 600 kHz")
    assert abs(damping - 5.645) < 5e-4
    assert float(run("convert", "600e3", "--dbc", "-121").stdout.split(" = ")[1]) == pytest.approx(damping)


def test_narrowing_of_the_paper():
    ratio = converter.narrowing(1e-12, 1.0, 10, 5, 290)
    print(f"S = {ratio:.4e} at 1 pF, 1 V, Q of 10 and 5, 290 K")
    assert round(ratio, 9) == 1.6e-8
    assert ratio == pytest.approx(2 / 1.0 ** 2 * 1.380649e-23 * 290 / 1e-12 * 10 / 5, rel=1e-12)
    assert converter.narrowing(1e-12, 1.0, 10, 5, 300) == pytest.approx(1.657e-8, rel=1e-3)

    # Command line at its default temperature
    assert converter.default_kelvin() == 290
    lines = run("narrowing", "1e-12", "1", "10", "5").stdout.splitlines()
    assert lines == ["kelvin = 290", f"narrowing = {ratio:.10g}"]


def test_narrowing_against_hand():
    # 2 pF, 0.5 V, Q of 12 and 8 at 350 K
    hand = 2 / 0.5 ** 2 * (1.380649e-23 * 350 / 2e-12) * (12 / 8)
    print(f"hand S = {hand:.6e}")
    assert converter.narrowing("2e-12", 0.5, 12, 8, "350") == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("offset", [1e3, 600e3, 1e6, 1e8])
def test_round_trips(offset):
    for level in (-160.0, -121.0, -80.5, -40.0):
        back = converter.phase_noise(converter.damping_rate(level, offset), offset)
        print(f"{level} dBc/Hz at {offset:g} Hz returns {back!r}")
        assert back == pytest.approx(level, rel=1e-9)
    for damping in (1e-6, 5.645, 1e3, 1e6):
        back = converter.damping_rate(converter.phase_noise(damping, offset), offset)
        print(f"{damping} 1/s at {offset:g} Hz returns {back!r}")
        assert back == pytest.approx(damping, rel=1e-9)


def test_factors_of_two():
    base = converter.phase_noise(5.645, 600e3)
    assert converter.phase_noise(2 * 5.645, 600e3) - base == pytest.approx(3.0103, abs=5e-5)
    assert converter.phase_noise(5.645, 1.2e6) - base == pytest.approx(-6.0206, abs=5e-5)


def test_bad_input_is_refused():
    cases = [
        (converter.damping_rate, (-121, -600e3), "offset_hz"),
        (converter.damping_rate, (-121, 0), "offset_hz"),
        (converter.damping_rate, ("12x", 600e3), "pn_dbc"),
        (converter.damping_rate, (-121, ""), "offset_hz"),
        (converter.damping_rate, (None, 600e3), "pn_dbc"),
        (converter.damping_rate, (-121, "nan"), "offset_hz"),
        (converter.damping_rate, (-121, math.inf), "offset_hz"),
        (converter.damping_rate, (True, 600e3), "pn_dbc"),
        (converter.phase_noise, (0, 600e3), "damping"),
        (converter.phase_noise, (-1, 600e3), "damping"),
        (converter.narrowing, (0, 1, 10, 5, 290), "capacitance"),
        (converter.narrowing, (1e-12, -1, 10, 5, 290), "amplitude"),
        (converter.narrowing, (1e-12, 1, 0, 5, 290), "q_unloaded"),
        (converter.narrowing, (1e-12, 1, 10, 0, 290), "q_loaded"),
        (converter.narrowing, (1e-12, 1, 10, 5, 0), "kelvin"),
    ]
    for function, arguments, name in cases:
        print(f"{function.__name__}{arguments!r} is refused")
        with pytest.raises(ValueError, match=name):
            function(*arguments)


def test_command_line_refuses_bad_input():
    refused(run("convert", "-600000", "--dbc", "-121"), "offset_hz")
    refused(run("convert", "0", "--dbc", "-121"), "offset_hz")
    refused(run("convert", "12x", "--dbc", "-121"), "offset_hz")
    refused(run("convert", "", "--dbc", "-121"), "offset_hz")
    refused(run("convert", "600e3", "--damping", "nan"), "damping")
    refused(run("narrowing", "0", "1", "10", "5"), "capacitance")
    refused(run("narrowing", "1e-12", "1", "10"), "Q_LOADED")


def test_offset_just_past_zero():
    with pytest.raises(ValueError, match="offset_hz"):
        converter.damping_rate(-121, -1e-12)
    assert converter.damping_rate(-121, 1e-12) > 0
    refused(run("convert", "--dbc", "-121", "--", "-1e-12"), "offset_hz")
    assert run("convert", "--dbc", "-121", "--", "1e-12").returncode == 0
