"""The tuning benches' decks and measurement, on sine waves of known frequency and on a recorded run."""

import math
import pathlib
import sys

import pytest

from wilo_tools import ROOT, assert_refused, figures, run_post

sys.path.insert(0, str(ROOT / "benches"))
import oscmeasure  # noqa: E402
import tuning_plan  # noqa: E402
from wrdata import BenchError  # noqa: E402

POST = ROOT / "benches" / "tuning_post.py"
FIXTURES = ROOT / "tests" / "fixtures" / "tuning"


def write_code(folder, variant, code, f_ghz, amplitude=0.5, current_ma=1.0, step=5e-12):
    """OUTP and OUTN in antiphase around 0.6 V for one window, as the deck's wrdata writes them."""
    stop = tuning_plan.WINDOW_NS * 1e-9
    lines = [" time v(outp) v(outn) i(vdd)"]
    for n in range(int(round(stop / step)) + 1):
        t = n * step
        swing = amplitude * math.sin(2 * math.pi * f_ghz * 1e9 * t - 0.4)
        lines.append(f" {t:.10e} {0.6 + swing:.10e} {0.6 - swing:.10e} {-current_ma * 1e-3:.10e}")
    path = folder / tuning_plan.wave_name(variant, code)
    path.write_text("\n".join(lines) + "\n")
    return path


def bank(f_zero, f_full, weights=None):
    """Frequencies of all 256 codes of a bank linear in 1/f^2, with optional bit weights in LSB."""
    weights = weights or [1 << k for k in range(8)]
    y0, y1 = f_zero ** -2, f_full ** -2
    lsb = (y1 - y0) / sum(weights)
    return [(y0 + lsb * sum(w for k, w in enumerate(weights) if code >> k & 1)) ** -0.5 for code in range(256)]


def subfolder(base, name):
    folder = base / name
    folder.mkdir()
    return folder


def write_bench(folder, frequencies, currents=None, skip=()):
    for variant, code in tuning_plan.RUNS["tuning"]:
        if code not in skip:
            write_code(folder, variant, code, frequencies[code], current_ma=(currents or {}).get(code, 1.0))
    return folder


def post(folder, bench="tuning"):
    result = run_post(POST, folder, bench)
    assert result.returncode == 0, result.stderr
    return {name: values[0] for name, values in figures(result.stdout).items()}


def hand_step(frequencies, low=2.400, high=2.4835):
    """Largest step in MHz of the pairs of adjacent codes whose span meets the band, written out apart from the bench's."""
    best = None
    for a, b in zip(frequencies, frequencies[1:]):
        if b <= high and a >= low or a <= high and b >= low:
            step = abs(a - b) * 1e3
            best = step if best is None or step > best else best
    return best


def test_committed_decks_match_the_plan():
    for bench in tuning_plan.RUNS:
        committed = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert committed == tuning_plan.deck(bench), f"benches/{bench}.sp differs; run tuning_plan.py benches"


def test_unknown_bench_is_refused():
    with pytest.raises(ValueError, match="no bench 'nokit'"):
        tuning_plan.deck("nokit")
    result = run_post(POST, None, "nokit")
    assert result.returncode == 2


def test_ideal_bank_against_hand(tmp_path):
    frequencies = bank(2.55, 2.35)
    found = post(write_bench(tmp_path, frequencies))
    assert found["f_high_ghz"] == pytest.approx(2.55, abs=2e-5)
    assert found["f_low_ghz"] == pytest.approx(2.35, abs=2e-5)
    # 1/f^2 moves by the same amount per code; near 2.4835 GHz a step is f^3/2 of it
    lsb = (2.35 ** -2 - 2.55 ** -2) / 255
    assert found["step_mhz"] == pytest.approx(2.4835 ** 3 / 2 * lsb * 1e3, rel=0.01)
    assert found["step_mhz"] == pytest.approx(hand_step(frequencies), rel=2e-3)
    assert found["superposition_mhz"] < 0.05
    assert found["idd_ma"] == pytest.approx(1.0, rel=1e-6)


def test_band_edges_just_past_their_limits(tmp_path):
    for f_zero, f_full, meets in ((2.4836, 2.3999, True), (2.4834, 2.4001, False)):
        folder = subfolder(tmp_path, f"{f_zero}")
        found = post(write_bench(folder, bank(f_zero, f_full)))
        assert (found["f_high_ghz"] >= 2.4835) is meets
        assert (found["f_low_ghz"] <= 2.400) is meets


def carry_bank(carry_mhz):
    """A bank of 0.5 MHz steps near the band's middle whose D7 is heavy enough for the given step from 127 to 128."""
    f_127 = 2.445
    lsb = 0.0005 * 2 / f_127 ** 3
    y0 = f_127 ** -2 - 127 * lsb
    # The heavy weight that gives the carry, from f_128 = f_127 - carry
    heavy = ((f_127 - carry_mhz / 1e3) ** -2 - y0) / lsb
    return bank(y0 ** -0.5, (y0 + (127 + heavy) * lsb) ** -0.5, [1, 2, 4, 8, 16, 32, 64, heavy])


def test_step_just_past_its_limit(tmp_path):
    for carry, meets in ((3.98, True), (4.02, False)):
        frequencies = carry_bank(carry)
        assert 2.400 < frequencies[128] < frequencies[127] < 2.4835
        found = post(write_bench(subfolder(tmp_path, f"{carry}"), frequencies))
        assert found["step_mhz"] == pytest.approx(carry, abs=0.005), found
        assert (found["step_mhz"] <= 4.0) is meets, found


def test_the_largest_of_unequal_steps_in_both_orders():
    for larger_first in (True, False):
        # Steps of 0.2 MHz, with 3 and 5 MHz more at two codes in the band, the larger one first or second
        extra = {130: 0.005, 140: 0.003} if larger_first else {130: 0.003, 140: 0.005}
        frequencies = [2.48 - 0.0002 * code - sum(v for k, v in extra.items() if code > k) for code in range(256)]
        assert all(2.400 <= frequencies[code] <= 2.4835 for code in (130, 141))
        assert oscmeasure.largest_step(frequencies) == pytest.approx(5.2, rel=1e-9)


def test_the_largest_current_in_both_orders(tmp_path):
    for high in (0, 255):
        folder = subfolder(tmp_path, f"{high}")
        found = post(write_bench(folder, bank(2.55, 2.35), currents={high: 1.7}))
        assert found["idd_ma"] == pytest.approx(1.7, rel=1e-6)


def test_a_heavy_carry_is_measured_directly(tmp_path):
    # D5 ten percent heavy: the superposition of single bits and the direct carry agree, and its step counts
    weights = [1, 2, 4, 8, 16, 35.2, 64, 128]
    frequencies = bank(2.50, 2.35, weights)
    assert 2.400 < frequencies[32] < frequencies[31] < 2.4835
    found = post(write_bench(tmp_path, frequencies))
    assert found["step_mhz"] == pytest.approx(hand_step(frequencies), rel=2e-3)
    assert found["superposition_mhz"] < 0.05


def test_swapped_bits_double_the_step(tmp_path):
    # D0 and D1 wired to each other's unit groups: code 1 switches two units, code 2 one
    weights = [2, 1, 4, 8, 16, 32, 64, 128]
    straight = post(write_bench(subfolder(tmp_path, "straight"), bank(2.55, 2.35)))
    swapped = post(write_bench(subfolder(tmp_path, "swapped"), bank(2.55, 2.35, weights)))
    assert swapped["step_mhz"] == pytest.approx(2 * straight["step_mhz"], rel=0.02)


def test_a_band_out_of_reach_fails_the_step(tmp_path):
    # The schematic's own case: every code above 2.4835 GHz
    found = post(write_bench(tmp_path, bank(3.85, 2.61)))
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]
    assert found["f_low_ghz"] > 2.400


def test_a_dead_oscillator_fails_every_row(tmp_path):
    for variant, code in tuning_plan.RUNS["tuning"]:
        write_code(tmp_path, variant, code, 2.5, amplitude=0.0)
    found = post(tmp_path)
    assert found["f_low_ghz"] == oscmeasure.EMPTY["f_low_ghz"] and found["f_low_ghz"] > 2.400
    assert found["f_high_ghz"] == 0.0
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"] and found["step_mhz"] > 4.0
    assert found["idd_ma"] == oscmeasure.EMPTY["idd_ma"] and found["idd_ma"] > 2.0


def test_a_dead_first_run_ends_the_bench(tmp_path):
    write_code(tmp_path, "nominal", 0, 2.5, amplitude=0.0)
    (tmp_path / tuning_plan.DEAD_MARK).write_text(" dead\n 1\n")
    found = post(tmp_path)
    assert found["f_high_ghz"] == 0.0 and found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]


def test_one_dead_code_leaves_no_superposition(tmp_path):
    folder = write_bench(tmp_path, bank(2.55, 2.35))
    write_code(folder, "nominal", 16, 2.5, amplitude=0.02)
    found = post(folder)
    assert found["step_mhz"] == oscmeasure.EMPTY["step_mhz"]
    assert found["f_high_ghz"] == pytest.approx(2.55, abs=2e-5)


def test_missing_and_garbled_files_fail(tmp_path):
    folder = write_bench(subfolder(tmp_path, "missing"), bank(2.55, 2.35), skip=(64,))
    assert_refused(run_post(POST, folder, "tuning"), "no waveform at")
    folder = write_bench(subfolder(tmp_path, "garbled"), bank(2.55, 2.35))
    path = folder / tuning_plan.wave_name("nominal", 8)
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert_refused(run_post(POST, folder, "tuning"), "which is not a number")
    assert_refused(run_post(POST, None, "tuning"), "SIGNOFF_DIR is not set")


def test_ends_loaded_and_at_the_tolerance_ends(tmp_path):
    frequencies = {"loaded": (2.50, 2.33), "l_high": (2.49, 2.31), "l_low": (2.62, 2.43)}
    for (variant, code) in tuning_plan.RUNS["tuning_ends"]:
        write_code(tmp_path, variant, code, frequencies[variant][0 if code == 0 else 1])
    found = post(tmp_path, "tuning_ends")
    assert found["f_high_loaded_ghz"] == pytest.approx(2.50, abs=2e-5)
    assert found["f_low_loaded_ghz"] == pytest.approx(2.33, abs=2e-5)
    # The low end of the tolerance leaves 2.400 GHz out of reach of the all-ones code
    assert found["step_ltol_mhz"] == oscmeasure.EMPTY["step_mhz"]
    frequencies["l_low"] = (2.62, 2.39)
    for code in tuning_plan.ENDS:
        write_code(tmp_path, "l_low", code, frequencies["l_low"][0 if code == 0 else 1])
    found = post(tmp_path, "tuning_ends")
    expected = max(hand_step(bank(*frequencies[end])) for end in ("l_high", "l_low"))
    assert found["step_ltol_mhz"] == pytest.approx(expected, rel=2e-3)


def test_window_refuses_an_empty_span():
    with pytest.raises(BenchError, match="is empty"):
        oscmeasure.window([0.0, 1.0], [0.0, 0.0], [0.0, 0.0], 1.0, 1.0)


def test_recorded_run_against_a_count_by_hand():
    """Two codes of a schematic run at tt and 0 C, against crossings counted apart from the bench.

    The count: OUTP - OUTN of nominal_0.txt and nominal_1.txt in
    tests/fixtures/tuning (from `signoff sim signoff/oscillator.toml tuning
    --corner tt --schematic --samples 0` on the tree of the commit that adds
    them) was listed over the measured 0.6 to 1.6 ns, and each rising zero
    crossing was interpolated from the two samples around it: code 0 rises at
    0.7732, 1.0349, 1.2972 and 1.5598 ns, three periods in 0.7866 ns, and
    code 1 at 0.7749, 1.0370, 1.2998 and 1.5630 ns, three periods in
    0.7881 ns. The bench also counts the falling crossings, and the swing is
    not quite symmetric, so the two agree within 0.1 %.
    """
    import tuning_post  # noqa: E402
    f0 = tuning_post.measure_file(FIXTURES / "nominal_0.txt")["f_ghz"]
    f1 = tuning_post.measure_file(FIXTURES / "nominal_1.txt")["f_ghz"]
    hand_f0, hand_f1 = 3 / 0.7866, 3 / 0.7881
    assert f0 == pytest.approx(hand_f0, rel=1e-3)
    assert f1 == pytest.approx(hand_f1, rel=1e-3)
    # A factor of 2, or the sign of the step, would show here
    assert (f0 - f1) * 1e3 == pytest.approx((hand_f0 - hand_f1) * 1e3, rel=0.1)
    assert f0 > f1


def sampled(frequency_ghz, amplitude, phase_ns=0.1, stop_ns=1.0, step_ps=1.0):
    """OUTP - OUTN of a sine rising through zero at phase_ns, and a supply of 1 mA, over [0, stop_ns]."""
    times = [n * step_ps * 1e-12 for n in range(int(round(stop_ns * 1e3 / step_ps)) + 1)]
    differential = [amplitude * math.sin(2 * math.pi * frequency_ghz * (t * 1e9 - phase_ns)) for t in times]
    return times, differential, [1e-3] * len(times)


def test_a_window_just_past_its_least_periods():
    # 2.0 GHz rises at 0.1 and 0.6 ns and falls at 0.35 and 0.85 ns: one whole period each way
    live = oscmeasure.window(*sampled(2.0, 0.5), 0.0, 1.0e-9)
    assert live["f_ghz"] == pytest.approx(2.0, rel=1e-4)
    # 1.2 GHz rises at 0.1 and 0.933 ns but falls only at 0.517 ns
    assert oscmeasure.window(*sampled(1.2, 0.5), 0.0, 1.0e-9) is None


def test_a_window_just_past_its_least_swing():
    assert oscmeasure.window(*sampled(3.0, 0.101), 0.0, 1.0e-9)["amplitude_v"] == pytest.approx(0.101, rel=1e-3)
    assert oscmeasure.window(*sampled(3.0, 0.099), 0.0, 1.0e-9) is None
    # A run that ends before the window does counts as dead
    times, differential, supply = sampled(3.0, 0.5, stop_ns=0.9)
    assert oscmeasure.window(times, differential, supply, 0.0, 1.0e-9) is None
