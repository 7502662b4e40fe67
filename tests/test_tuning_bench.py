"""The tuning benches' decks, sequencer and measurement, on sine waves of known frequency and on a recorded run."""

import math
import pathlib
import re
import sys

import numpy
import pytest

from wilo_tools import ROOT, assert_refused, figures, run_post

sys.path.insert(0, str(ROOT / "benches"))
import oscmeasure  # noqa: E402
import tuning_plan  # noqa: E402
from wrdata import BenchError  # noqa: E402

POST = ROOT / "benches" / "tuning_post.py"
FIXTURES = ROOT / "tests" / "fixtures" / "tuning"
SAMPLE_S = 10e-12
STEP_S = SAMPLE_S


def solver_reads(f_hz):
    """The frequency that a trapezoidal run at the samples' step prints for a linear tank at f_hz, which the post undoes."""
    return math.atan(math.pi * f_hz * STEP_S) / (math.pi * STEP_S)


def sequenced(path, frequencies, codes, amplitude=0.5, currents=None, drifts=None, dead=(), stop_after=None):
    """A run as the deck writes it: OUTP, OUTN, the supply, the driven code and DONE, one hold a code.

    frequencies maps each code to GHz. Each hold starts at a rising zero
    crossing and lasts its whole count of periods. drifts maps a code to MHz
    by which its hold runs higher until the WINDOW + 1 periods before its
    end, so that the window before the last reads that much higher and the
    last does not; dead lists codes whose hold does not oscillate;
    stop_after ends the run after that many holds.
    """
    currents, drifts = currents or {}, drifts or {}
    plan = oscmeasure_holds(codes)
    if stop_after is not None:
        plan = plan[:stop_after]
    # Segments of (start, periods, frequency, swing, code): a drifting hold has two
    segments, t = [], 0.0
    for code, periods in plan:
        f = solver_reads(frequencies[code] * 1e9)
        swing = 0.0 if code in dead else amplitude
        if drifts.get(code):
            high = solver_reads(frequencies[code] * 1e9 + drifts[code] * 1e6)
            early = periods - tuning_plan.WINDOW - 1
            segments.append((t, early, high, swing, code))
            t += early / high
            periods -= early
        segments.append((t, periods, f, swing, code))
        t += periods / f
    times = numpy.arange(0.0, t, SAMPLE_S)
    index = numpy.searchsorted([s[0] for s in segments], times, side="right") - 1
    starts = numpy.array([s[0] for s in segments])[index]
    freqs = numpy.array([s[2] for s in segments])[index]
    swings = numpy.array([s[3] for s in segments])[index]
    levels = numpy.array([float(s[4]) for s in segments])[index]
    differential = swings * numpy.sin(2 * math.pi * freqs * (times - starts))
    supply = numpy.array([-currents.get(s[4], 1.0) * 1e-3 for s in segments])[index]
    done = numpy.zeros(len(times))
    rows = list(zip(times, 0.6 + differential / 2, 0.6 - differential / 2, supply, levels, done))
    if stop_after is None or stop_after >= len(codes):
        rows.append((t, 0.6, 0.6, rows[-1][3], rows[-1][4], 1.0))
    lines = [" time v(outp) v(outn) i(vdd) code v(done)"]
    lines += [" " + " ".join(f"{v:.10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def oscmeasure_holds(codes):
    return [(code, clocks * tuning_plan.DIVIDE) for code, clocks in tuning_plan.holds(codes)]


def bank(f_zero, f_full, weights=None):
    """Frequencies of all 256 codes of a bank linear in 1/f^2, with optional bit weights in LSB."""
    weights = weights or [1 << k for k in range(8)]
    y0, y1 = f_zero ** -2, f_full ** -2
    lsb = (y1 - y0) / sum(weights)
    return [(y0 + lsb * sum(w for k, w in enumerate(weights) if code >> k & 1)) ** -0.5 for code in range(256)]


def post(folder, bench="tuning"):
    result = run_post(POST, folder, bench)
    assert result.returncode == 0, result.stderr
    return {name: values[0] for name, values in figures(result.stdout).items()}


def write_nominal(folder, frequencies, **options):
    sequenced(folder / tuning_plan.wave_name("nominal"), frequencies, tuning_plan.CODES, **options)
    return folder


def hand_step(frequencies, low=2.400, high=2.4835):
    """Largest step in MHz of the pairs of adjacent codes whose span meets the band, written out apart from the bench's."""
    best = None
    for a, b in zip(frequencies, frequencies[1:]):
        if b <= high and a >= low or a <= high and b >= low:
            step = abs(a - b) * 1e3
            best = step if best is None or step > best else best
    return best


def windows_of(frequencies, currents=None):
    currents = currents or {}
    return {code: {"f_ghz": frequencies[code], "idd_ma": currents.get(code, 1.0), "drift_mhz": 0.0}
            for code in tuning_plan.CODES}


def test_committed_decks_and_tables_match_the_plan():
    for bench in tuning_plan.RUNS:
        committed = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert committed == tuning_plan.deck(bench), f"benches/{bench}.sp differs; run tuning_plan.py benches"
        table = (ROOT / "benches" / tuning_plan.table_name(bench)).read_text()
        assert table == tuning_plan.table(bench), f"benches/{tuning_plan.table_name(bench)} differs"


def test_the_table_holds_each_code_its_count_of_clocks():
    lines = [line for line in tuning_plan.table("tuning").splitlines() if not line.startswith("*")]
    parsed = [re.fullmatch(r"(\d+) ((?:[01]s ){8})([01]s) 1 -> (\d+)", line) for line in lines]
    assert all(parsed), "a line of the table is not 'state bits done input -> next'"
    codes = [sum(1 << k for k, bit in enumerate(m.group(2).split()) if bit == "1s") for m in parsed]
    assert [int(m.group(1)) for m in parsed] == list(range(len(parsed)))
    assert [int(m.group(4)) for m in parsed[:-1]] == list(range(1, len(parsed)))
    assert int(parsed[-1].group(4)) == len(parsed) - 1 and parsed[-1].group(3) == "1s"
    assert all(m.group(3) == "0s" for m in parsed[:-1])
    counts = [(code, sum(1 for _ in group)) for code, group in __import__("itertools").groupby(codes[:-1])]
    # by hand: 1, 31, 63, 127 and 255 only turn bits on after the code before them, the rest turn some off
    on_only = {1, 31, 63, 127, 255}
    assert counts == [(code, tuning_plan.FIRST_CLOCKS if i == 0 else
                       tuning_plan.ON_CLOCKS if code in on_only else tuning_plan.HOLD_CLOCKS)
                      for i, code in enumerate(tuning_plan.CODES)]


def test_the_plan_refuses_bad_input():
    with pytest.raises(ValueError, match="no bench 'nokit'"):
        tuning_plan.deck("nokit")
    with pytest.raises(ValueError, match="no bench 'nokit'"):
        tuning_plan.table("nokit")
    with pytest.raises(ValueError, match="code 256"):
        tuning_plan.holds((0, 256))
    with pytest.raises(ValueError, match="at least one code"):
        tuning_plan.holds(())
    result = run_post(POST, None, "nokit")
    assert result.returncode == 2


def test_the_hold_covers_the_windows_it_measures():
    assert min(tuning_plan.HOLD_CLOCKS, tuning_plan.ON_CLOCKS) * tuning_plan.DIVIDE >= 2 * tuning_plan.WINDOW + tuning_plan.DIVIDE
    assert tuning_plan.clocks(31, 32) == tuning_plan.HOLD_CLOCKS and tuning_plan.clocks(32, 63) == tuning_plan.ON_CLOCKS
    assert all(a != b for a, b in zip(tuning_plan.CODES, tuning_plan.CODES[1:]))


def test_ideal_bank_against_hand(tmp_path):
    frequencies = bank(2.55, 2.35)
    found = post(write_nominal(tmp_path, frequencies))
    assert found["f_high_ghz"] == pytest.approx(2.55, abs=2e-5)
    assert found["f_low_ghz"] == pytest.approx(2.35, abs=2e-5)
    # 1/f^2 moves by the same amount per code; near 2.4835 GHz a step is f^3/2 of it
    lsb = (2.35 ** -2 - 2.55 ** -2) / 255
    assert found["step_mhz"] == pytest.approx(2.4835 ** 3 / 2 * lsb * 1e3, rel=0.01)
    assert found["step_mhz"] == pytest.approx(hand_step(frequencies), rel=5e-3)
    assert found["superposition_mhz"] < 0.05
    assert found["idd_ma"] == pytest.approx(1.0, rel=1e-6)
    assert found["drift_mhz"] < 0.01


def test_band_edges_just_past_their_limits():
    for f_zero, f_full, meets in ((2.4836, 2.3999, True), (2.4834, 2.4001, False)):
        found = oscmeasure.tuning_figures(windows_of(bank(f_zero, f_full)))
        assert (found["f_high_ghz"] >= 2.4835) is meets
        assert (found["f_low_ghz"] <= 2.400) is meets


def carry_bank(carry_mhz):
    """A bank of 0.5 MHz steps near the band's middle whose D7 is heavy enough for the given step from 127 to 128."""
    f_127 = 2.445
    lsb = 0.0005 * 2 / f_127 ** 3
    y0 = f_127 ** -2 - 127 * lsb
    heavy = ((f_127 - carry_mhz / 1e3) ** -2 - y0) / lsb
    return bank(y0 ** -0.5, (y0 + (127 + heavy) * lsb) ** -0.5, [1, 2, 4, 8, 16, 32, 64, heavy])


def test_step_just_past_its_limit():
    for carry, meets in ((3.98, True), (4.02, False)):
        frequencies = carry_bank(carry)
        assert 2.400 < frequencies[128] < frequencies[127] < 2.4835
        found = oscmeasure.tuning_figures(windows_of(frequencies))
        assert found["step_mhz"] == pytest.approx(carry, abs=0.005), found
        assert (found["step_mhz"] <= 4.0) is meets, found


def test_the_largest_of_unequal_steps_in_both_orders():
    for larger_first in (True, False):
        extra = {130: 0.005, 140: 0.003} if larger_first else {130: 0.003, 140: 0.005}
        frequencies = [2.48 - 0.0002 * code - sum(v for k, v in extra.items() if code > k) for code in range(256)]
        assert all(2.400 <= frequencies[code] <= 2.4835 for code in (130, 141))
        assert oscmeasure.largest_step(frequencies) == pytest.approx(5.2, rel=1e-9)


def test_the_largest_current_in_both_orders():
    for high in (0, 255):
        found = oscmeasure.tuning_figures(windows_of(bank(2.55, 2.35), currents={high: 1.7}))
        assert found["idd_ma"] == pytest.approx(1.7, rel=1e-9)


def test_a_heavy_carry_and_swapped_bits():
    weights = [1, 2, 4, 8, 16, 35.2, 64, 128]
    frequencies = bank(2.50, 2.35, weights)
    found = oscmeasure.tuning_figures(windows_of(frequencies))
    assert found["step_mhz"] == pytest.approx(hand_step(frequencies), rel=2e-3)
    # D0 and D1 wired to each other's cells: code 1 switches two units, code 2 one
    straight = oscmeasure.tuning_figures(windows_of(bank(2.55, 2.35)))
    swapped = oscmeasure.tuning_figures(windows_of(bank(2.55, 2.35, [2, 1, 4, 8, 16, 32, 64, 128])))
    assert swapped["step_mhz"] == pytest.approx(2 * straight["step_mhz"], rel=0.02)


def test_a_band_out_of_reach_fails_the_step():
    found = oscmeasure.tuning_figures(windows_of(bank(3.85, 2.61)))
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]


def test_a_drift_just_past_its_limit(tmp_path):
    for drift, meets in ((0.49, True), (0.51, False)):
        folder = tmp_path / f"{drift}"
        folder.mkdir()
        found = post(write_nominal(folder, bank(2.55, 2.35), drifts={128: drift}))
        assert found["drift_mhz"] == pytest.approx(drift, abs=0.01), found
        assert (found["drift_mhz"] <= 0.5) is meets


def test_the_larger_of_unequal_drifts_in_both_orders():
    for first, second in ((0.3, -0.6), (-0.6, 0.3)):
        windows = [{"drift_mhz": first}, {"drift_mhz": second}]
        assert oscmeasure.largest_drift(windows) == pytest.approx(0.6)


def test_a_hold_with_no_crossing_is_dead(tmp_path):
    found = post(write_nominal(tmp_path, bank(2.55, 2.35), dead=(16,)))
    assert found["drift_mhz"] == oscmeasure.EMPTY["drift_mhz"] and found["drift_mhz"] > 0.5
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]
    assert found["f_high_ghz"] == pytest.approx(2.55, abs=2e-5)


def test_a_dead_oscillator_fails_every_row(tmp_path):
    found = post(write_nominal(tmp_path, bank(2.55, 2.35), amplitude=0.0))
    assert found["f_low_ghz"] == oscmeasure.EMPTY["f_low_ghz"] and found["f_low_ghz"] > 2.400
    assert found["f_high_ghz"] == 0.0
    assert found["step_mhz"] > 4.0 and found["idd_ma"] > 2.0 and found["drift_mhz"] > 0.5


def test_a_run_that_stops_early_leaves_its_last_codes_dead(tmp_path):
    found = post(write_nominal(tmp_path, bank(2.55, 2.35), stop_after=10))
    assert found["drift_mhz"] == oscmeasure.EMPTY["drift_mhz"]
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]


def test_codes_out_of_the_plans_order_fail():
    times = [i * 1e-9 for i in range(6)]
    with pytest.raises(BenchError, match="do not follow the plan"):
        oscmeasure.holds(times, [0, 0, 2, 2, 1, 1], [0] * 6, (0, 1, 2))
    with pytest.raises(BenchError, match="unequal length"):
        oscmeasure.holds(times, [0] * 5, [0] * 6, (0,))


def test_missing_and_garbled_files_fail(tmp_path):
    assert_refused(run_post(POST, tmp_path, "tuning"), "no waveform at")
    path = sequenced(tmp_path / tuning_plan.wave_name("nominal"), bank(2.55, 2.35), tuning_plan.CODES)
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert_refused(run_post(POST, tmp_path, "tuning"), "which is not a number")
    lines = path.read_text().replace("e-0x", "e-01").splitlines()
    path.write_text("\n".join(lines[:200] + [lines[100]] + lines[200:]) + "\n")
    assert_refused(run_post(POST, tmp_path, "tuning"), "does not rise")
    assert_refused(run_post(POST, None, "tuning"), "SIGNOFF_DIR is not set")


def test_a_repeated_time_point_is_the_last_of_its_time():
    # tests/cases/repeated_time.txt: twelve points, the fourth at the time of the third, as the
    # sequencer's events write them; its OUTP column counts the rows from 1
    path = ROOT / "tests" / "cases" / "repeated_time.txt"
    columns = oscmeasure.read_wave(path, ("time", "v(outp)", "code"), repeats=True)
    assert columns["v(outp)"] == [1.0, 2.0] + [float(k) for k in range(4, 13)]
    with pytest.raises(BenchError, match="does not rise"):
        oscmeasure.read_wave(path, ("time", "v(outp)", "code"))


def test_ends_loaded_and_at_the_tolerance_ends(tmp_path):
    frequencies = {"loaded": (2.50, 2.33), "l_high": (2.49, 2.31), "l_low": (2.62, 2.43)}
    for variant, codes in tuning_plan.RUNS["tuning_ends"]:
        sequenced(tmp_path / tuning_plan.wave_name(variant), dict(zip(codes, frequencies[variant])), codes)
    found = post(tmp_path, "tuning_ends")
    assert found["f_high_loaded_ghz"] == pytest.approx(2.50, abs=2e-5)
    assert found["f_low_loaded_ghz"] == pytest.approx(2.33, abs=2e-5)
    # The low end of the tolerance leaves 2.400 GHz out of reach of the all-ones code
    assert found["step_ltol_mhz"] == oscmeasure.EMPTY["step_mhz"]
    frequencies["l_low"] = (2.62, 2.39)
    sequenced(tmp_path / tuning_plan.wave_name("l_low"), dict(zip(tuning_plan.ENDS, frequencies["l_low"])),
              tuning_plan.ENDS)
    found = post(tmp_path, "tuning_ends")
    expected = max(hand_step(bank(*frequencies[end])) for end in ("l_high", "l_low"))
    assert found["step_ltol_mhz"] == pytest.approx(expected, rel=2e-3)
    assert found["drift_ends_mhz"] < 0.01


def test_the_trapezoid_correction_against_hand_and_a_second_run():
    # By hand: at 2.45 GHz and 10 ps, x = pi f h = 0.076969, and tan(x)/x = 1 + x^2/3 + 2x^4/15 = 1.001979
    assert oscmeasure.trapezoid(2.45e9, 10e-12) / 2.45e9 == pytest.approx(1.001979, abs=2e-6)
    assert oscmeasure.trapezoid(2.45e9, 0.0) == 2.45e9
    with pytest.raises(BenchError):
        oscmeasure.trapezoid(2.45e9, -1e-12)
    # Code 0 of the schematic at tt and 27 C, 200 ns after EN (studies/core/step_check.md): 2.96051 GHz
    # at a step of 6 ps and 2.95100 GHz at 12.5 ps, 9.5 MHz apart; corrected, 2.96359 and 2.96429 GHz
    six, long = oscmeasure.trapezoid(2.96051e9, 6e-12), oscmeasure.trapezoid(2.95100e9, 12.5e-12)
    assert six == pytest.approx(2.96359e9, abs=0.01e6) and long == pytest.approx(2.96429e9, abs=0.01e6)
    assert abs(six - long) < 1e6


def test_a_window_of_the_recorded_run_against_a_count_by_hand():
    """The last window of code 0 in a schematic run at tt and 0 C, against rising crossings counted apart from the bench.

    tests/fixtures/tuning/code0_end.txt holds OUTP and OUTN of the last 70
    periods of code 0's hold in the run of `signoff sim signoff/oscillator.toml
    tuning --corner tt --schematic --samples 0` (build/signoff/.../tt_temp_0/nominal.txt),
    cut by tests/fixtures/tuning/README.md's command. Counted by
    reading each record of OUTP - OUTN and interpolating the two samples
    around each rising zero crossing (the listing in that README), the 32
    periods of the last window run from the crossing given there as first to
    the one given as last.
    """
    hand = (FIXTURES / "README.md").read_text()
    first = float(re.search(r"^first rising crossing of the last window: (\S+) s$", hand, re.M).group(1))
    last = float(re.search(r"^last rising crossing of the last window: (\S+) s$", hand, re.M).group(1))
    columns = oscmeasure.read_wave(FIXTURES / "code0_end.txt", ("time", "v(outp)", "v(outn)"))
    times = columns["time"]
    differential = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    found = oscmeasure.settled_window(times, differential, [0.0] * len(times), times[0], times[-1],
                                      tuning_plan.WINDOW)
    # the bench corrects for the trapezoidal rule at the window's own steps, and averages the rising and
    # the falling count, so the two agree within 0.01 % once the hand count is corrected the same way
    step = oscmeasure.effective_step(times, first, last)
    hand_f = oscmeasure.trapezoid(tuning_plan.WINDOW / (last - first), step)
    assert found["f_ghz"] * 1e9 == pytest.approx(hand_f, rel=1e-4)
    # the correction itself is a few tenths of a percent, not a factor
    assert 1.001 < hand_f * (last - first) / tuning_plan.WINDOW < 1.006


def test_the_carry_step_against_the_bank_benchs_capacitance():
    """Code 127 to 128 of the recorded run against the schematic bank's capacitance step, f moving by half of C's.

    From the run of the fixture (tt, 0 C, README.md there): f(127) and f(128).
    From `signoff sim signoff/oscillator.toml bank --corner tt --schematic` at 0 C:
    carry_lsb 0.791055 and lsb_ff 1.71739, a step of 1.3585 fF. The tank's
    capacitance at code 127 is 1/(omega^2 L) with the coil's 5.259 nH at 0 C
    (wilo_osc datasheet, Figures of the chosen coil). The core's own
    capacitance moves with the swing, so the two agree only within 25 %,
    tight enough to show a factor of 2 or the wrong sense.
    """
    hand = (FIXTURES / "README.md").read_text()
    f127 = float(re.search(r"^f\(127\): (\S+) GHz$", hand, re.M).group(1))
    f128 = float(re.search(r"^f\(128\): (\S+) GHz$", hand, re.M).group(1))
    c_total = 1 / ((2 * math.pi * f127 * 1e9) ** 2 * 5.259e-9)
    step_c = 0.791055 * 1.71739e-15
    expected_mhz = f127 * 1e3 * step_c / (2 * c_total)
    measured_mhz = (f127 - f128) * 1e3
    assert measured_mhz > 0, "code 128 adds capacitance, so it must run lower than code 127"
    assert measured_mhz == pytest.approx(expected_mhz, rel=0.25)


def test_the_effective_step_of_unequal_steps():
    # steps of 10 and 20 ps in turn: sqrt((10^3 + 20^3) / (10 + 20)) = sqrt(300) = 17.32 ps, by hand
    times = [0.0]
    for k in range(20):
        times.append(times[-1] + (10e-12 if k % 2 == 0 else 20e-12))
    assert oscmeasure.effective_step(times, times[0], times[-1]) == pytest.approx(17.3205e-12, rel=1e-4)
    with pytest.raises(BenchError, match="no solver step"):
        oscmeasure.effective_step(times, 1.0, 2.0)
