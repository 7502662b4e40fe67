"""Noise densities of the operating point against .noise."""

import math
import subprocess
import sys

import pytest

from wilo_tools import ROOT

STUDY = ROOT / "studies" / "noise_densities"
sys.path.insert(0, str(STUDY))
import densities  # noqa: E402

DEVICE = "n.xm.nsg13_lv_nmos"
KELVIN = 300.15
FOUR_KT = 4 * densities.BOLTZMANN * KELVIN


def write_columns(path, columns):
    """A wrdata file with wr_vecnames: names, then one row per point."""
    rows = [" ".join(name for name, _ in columns)]
    for i in range(len(columns[0][1])):
        rows.append(" ".join(f"{values[i]:.10e}" for _, values in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def root(values):
    return [math.sqrt(value) for value in values]


def noise_columns(channel=3.8e-23, sfl=3.65e-16, gate=6.9e-25, shot=4e-33, extra=0.0):
    """The noise plot of one device at 100 kHz, 1 GHz and 10 GHz, in square roots of A^2/Hz."""
    frequencies = [1e5, 1e9, 1e10]
    flicker = [sfl / f for f in frequencies]
    idid, igig = 0.77 * channel, 0.23 * channel
    device = [idid + igig + gate + shot + part for part in flicker]
    return [("frequency", frequencies), ("frequency", frequencies), ("inoise_spectrum", [1e-8] * 3),
            (f"onoise_{DEVICE}", root(device)),
            (f"onoise_{DEVICE}_flicker", [0.0] * 3), (f"onoise_{DEVICE}_flicker", root(flicker)),
            (f"onoise_{DEVICE}_idid", root([idid] * 3)), (f"onoise_{DEVICE}_igig", root([igig] * 3)),
            (f"onoise_{DEVICE}_rgate", root([gate] * 3)), (f"onoise_{DEVICE}_ibd", root([shot] * 3)),
            ("onoise_n.xe.nsg13_lv_nmos", [0.0] * 3),
            ("onoise_spectrum", root([value + extra for value in device]))]


@pytest.mark.parametrize("difference_db, passes", [(1.01, False), (0.99, True), (-1.01, False), (-0.99, True)])
def test_a_difference_just_past_the_bound_fails_and_one_just_inside_passes(difference_db, passes):
    found = densities.decibels(3.8e-23 * 10 ** (difference_db / 10), 3.8e-23)
    print(f"{difference_db:+.2f} dB reads {found:+.4f} dB")
    assert found == pytest.approx(difference_db)
    assert densities.within(found) is passes


def test_a_ratio_of_nothing_raises():
    for found, expected in ((0.0, 1e-23), (1e-23, 0.0), (math.nan, 1e-23), (-1e-23, 1e-23)):
        with pytest.raises(densities.NoiseError, match="no ratio"):
            densities.decibels(found, expected)


def test_the_parts_of_the_noise_output(tmp_path):
    columns = densities.read_columns(write_columns(tmp_path / "noise.txt", noise_columns()))
    thermal = densities.noise_parts(columns, DEVICE, 1e9)
    flicker = densities.noise_parts(columns, DEVICE, 1e5)
    print(f"at 1 GHz {thermal}")
    assert thermal["channel"] == pytest.approx(3.8e-23, rel=1e-9)
    assert thermal["flicker"] == pytest.approx(3.65e-25, rel=1e-9)
    assert thermal["gate"] == pytest.approx(6.9e-25, rel=1e-9)
    assert thermal["other"] == pytest.approx(4e-33, rel=1e-6)
    assert flicker["total"] == pytest.approx(3.65e-21 + 3.8e-23 + 6.9e-25, rel=1e-9)


def test_an_output_that_is_not_the_devices_alone_raises(tmp_path):
    columns = densities.read_columns(write_columns(tmp_path / "noise.txt", noise_columns(extra=1e-24)))
    with pytest.raises(densities.NoiseError, match="of an output"):
        densities.noise_parts(columns, DEVICE, 1e9)
    with pytest.raises(densities.NoiseError, match="no single point at 2e"):
        densities.noise_parts(columns, DEVICE, 2e9)
    with pytest.raises(densities.NoiseError, match="no column onoise_n.xm.nsg13_lv_pmos"):
        densities.noise_parts(columns, "n.xm.nsg13_lv_pmos", 1e9)


def test_a_missing_output_file_raises(tmp_path):
    with pytest.raises(densities.NoiseError, match="no ngspice output"):
        densities.read_columns(tmp_path / "noise.txt")
    write_columns(tmp_path / "noise.txt", noise_columns())
    with pytest.raises(densities.NoiseError, match="no ngspice output"):
        densities.measure(tmp_path, "XMN1", "sg13_lv_nmos", 27)


@pytest.mark.parametrize("text, message", [
    ("", "no header and data"),
    (" frequency onoise_spectrum\n", "no header and data"),
    (" 1.0e5 2.0e-11\n 1.0e9 6.0e-12\n", "begins with numbers"),
    (" frequency onoise_spectrum\n 1.0e5 2.0e-11\n 1.0e9\n", "line 3: 1 fields under 2 names"),
    (" frequency onoise_spectrum\n 1.0e5 2.0e-1l\n", "'2.0e-1l' is not a number"),
    (" frequency onoise_spectrum\n 1.0e5 nan\n", "not a finite number"),
])
def test_a_garbled_output_file_raises(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(densities.NoiseError, match=message):
        densities.read_columns(path)


def test_an_operating_point_without_its_value_raises(tmp_path):
    write_columns(tmp_path / "op.txt", [("g", [0.69]), ("sid", [3.8e-23])])
    columns = densities.read_columns(tmp_path / "op.txt")
    assert densities.single(columns, "sid") == 3.8e-23
    with pytest.raises(densities.NoiseError, match="sfl is not one column"):
        densities.single(columns, "sfl")


def test_a_factor_of_two_in_the_hand_check_shows():
    gm = 2.77e-3
    gamma = densities.implied_gamma(FOUR_KT * 0.83 * gm, gm, KELVIN)
    print(f"gamma {gamma:.3f}, halved {gamma / 2:.3f}")
    assert gamma == pytest.approx(0.83)
    assert densities.gamma_in_band(gamma) and not densities.gamma_in_band(gamma / 2)
    assert not densities.gamma_in_band(2.1)
    gds = 2.56e-3
    assert densities.nyquist_holds(densities.nyquist_ratio(1.036 * FOUR_KT * gds, gds, KELVIN, 1.0))
    assert densities.nyquist_holds(densities.nyquist_ratio(1.85 * FOUR_KT * gds, gds, KELVIN, 1.85))
    assert not densities.nyquist_holds(densities.nyquist_ratio(2 * FOUR_KT * gds, gds, KELVIN, 1.0))
    assert not densities.nyquist_holds(densities.nyquist_ratio(FOUR_KT * gds / 2, gds, KELVIN, 1.0))
    assert not densities.nyquist_holds(densities.nyquist_ratio(FOUR_KT * gds, 0.0, KELVIN, 1.0))


def test_the_bias_at_the_crossings():
    # 2.5 GHz for 10 ns, common mode 0.69 V with a 2 mV second harmonic, tail 0.127 V with 5 mV of it
    times = [k * 5e-12 for k in range(2001)]
    phase = [2 * math.pi * 2.5e9 * t + 0.3 for t in times]
    outp = [0.69 + 0.55 * math.sin(p) + 0.002 * math.cos(2 * p) for p in phase]
    outn = [0.69 - 0.55 * math.sin(p) + 0.002 * math.cos(2 * p) for p in phase]
    tail = [0.127 + 0.005 * math.cos(2 * p) for p in phase]
    bias = densities.crossing_bias(times, outp, outn, tail)
    print(bias)
    assert (bias["rising"], bias["falling"]) == (25, 25)
    assert bias["common"] == pytest.approx(0.692, abs=1e-5)
    assert bias["tail"] == pytest.approx(0.132, abs=1e-5)
    assert bias["split"] == pytest.approx(0.0, abs=1e-6)


def test_a_dead_oscillator_raises():
    times = [k * 5e-12 for k in range(2001)]
    with pytest.raises(densities.NoiseError, match="does not oscillate"):
        densities.crossing_bias(times, [0.7] * 2001, [0.68] * 2001, [0.12] * 2001)


def test_the_pair_devices_of_the_netlist():
    text = ("* cell\n.subckt wilo_osc VDD VSS\nXMP1 OUTP OUTN VDD VDD sg13_lv_pmos w=55.5u l=0.13u ng=22 m=1\n"
            "XMN1 OUTP OUTN TAIL VSS sg13_lv_nmos w=18.5u l=0.13u ng=7 m=1\n.ends\n")
    assert densities.device_line(text, "XMN1") == ("sg13_lv_nmos", "w=18.5u l=0.13u ng=7 m=1")
    assert densities.device_line(text, "XMP1") == ("sg13_lv_pmos", "w=55.5u l=0.13u ng=22 m=1")
    with pytest.raises(densities.NoiseError, match="no low-voltage MOS device XMN3"):
        densities.device_line(text, "XMN3")


def failed_run(text, folder, timeout):
    raise densities.spicekit.KitError("ngspice failed")


def silent_run(text, folder, timeout):
    folder.mkdir(parents=True, exist_ok=True)


def garbled_run(text, folder, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.txt").write_text(" g sid sfl\n 0.69 3.8e-23\n")
    write_columns(folder / "noise.txt", noise_columns())


@pytest.mark.parametrize("runner", [failed_run, silent_run, garbled_run])
def test_a_failed_or_garbled_run_fails_the_study(tmp_path, monkeypatch, capsys, runner):
    if not (ROOT / "build" / "netlist" / "wilo_osc.spice").is_file():
        pytest.fail("no netlist of wilo_osc; run make")
    monkeypatch.setattr(densities.spicekit, "run", runner)
    status = densities.main(["--temperatures", "27", "--bias", "0.6910", "0.1268", "--folder", str(tmp_path)])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 2
    assert "noise densities:" in printed.err and "every row passes" not in printed.out


def test_the_study_at_27_c_with_a_given_bias(tmp_path):
    # Two static runs of a few seconds; the transient that finds the bias is left to the study itself
    if not (ROOT / "build" / "netlist" / "wilo_osc.spice").is_file():
        pytest.fail("no netlist of wilo_osc; run make")
    report = tmp_path / "densities.md"
    result = subprocess.run([sys.executable, str(STUDY / "densities.py"), "--temperatures", "27",
                             "--bias", "0.6910", "0.1268", "--folder", str(tmp_path / "runs"),
                             "--report", str(report)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout[-3000:], result.stderr[-2000:])
    assert result.returncode == 0
    rows = [line for line in report.read_text().splitlines() if line.startswith(("| XMN1 | 27 |", "| XMP1 | 27 |"))]
    judged = [row for row in rows if row.endswith(("| pass |", "| FAIL |"))]
    assert len(rows) == 6 and len(judged) == 4
    assert "FAIL" not in "".join(judged)
