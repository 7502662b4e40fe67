"""Pair benches against hand calculations."""

import math
import re

import numpy as np

from wilo_tools import CASES, ROOT, netlist, ngspice_models, printed, run_ngspice, run_post

BENCHES = ROOT / "benches"
SAMPLES = 20

# Smallest nmos pair, per device
WIDTH_UM = 20.0
LENGTH_UM = 0.5
BIAS_A = 200e-6


def run_deck(deck, cells, folder, library="mos_tt", seed=1):
    """Run a bench deck in folder with the kit's models at 27 C and 1.2 V."""
    return run_ngspice(deck.stem, deck.read_text().splitlines()[1:], cells, folder, library, 27, seed)


def test_source_resistor_offset(tmp_path):
    case = CASES / "pair" / "source_resistor.spice"
    resistance = float(re.search(r"^RA\s+\S+\s+\S+\s+(\S+)", case.read_text(), re.M).group(1))
    others = [netlist(f"wilo_pair_{cell}") for cell in ("n_m", "n_l", "p_s", "p_m", "p_l")]

    # Run the offset bench and its post script
    print(f"pair bench with {resistance} ohm in the source of device A")
    run_deck(BENCHES / "pair.sp", [case, *others], tmp_path)
    post = run_post(BENCHES / "pair_post.py", tmp_path)
    assert post.returncode == 0

    # Compare with the drop across the resistor
    offset_uv = printed(post.stdout, "offset_n_s_uv")[0]
    drop_uv = BIAS_A * resistance * 1e6
    ratio = offset_uv / drop_uv
    print(f"offset {offset_uv:.2f} uV, I*R {drop_uv:.2f} uV, ratio {ratio:.3f}")

    # At fixed current the gate follows the source by 1 + gmb/gm, so the body effect lifts the ratio above 1
    # but leaves it well short of 2.
    assert 1.0 < ratio < 1.6

    # Check that the unchanged pairs stay balanced
    for cell in ("n_m", "n_l", "p_s", "p_m", "p_l"):
        assert abs(printed(post.stdout, f"offset_{cell}_uv")[0]) < 1.0


def test_mismatch_sigma_against_pelgrom(tmp_path):
    tech = ngspice_models()
    mismatch = (tech / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    coefficient = float(re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", mismatch).group(1))

    # Hand value from the threshold term alone
    hand_mv = math.sqrt(2) * coefficient / math.sqrt(WIDTH_UM * LENGTH_UM) * 1e3
    print(f"Pelgrom sigma {hand_mv:.3f} mV from A_VT {coefficient * 1e3} mV um")

    # Draw the samples
    samples = []
    for seed in range(1, SAMPLES + 1):
        log = run_deck(BENCHES / "pair_mismatch.sp", [netlist("wilo_pair_n_s")],
                       tmp_path / f"sample_{seed}", library="mos_tt_mismatch", seed=seed)
        samples.append(printed(log, "sigma_mv")[0])
        print(f"sample {seed}: {samples[-1]:.4f} mV")

    # Compare the spread with the hand value
    sigma_mv = float(np.std(samples, ddof=1))
    ratio = sigma_mv / hand_mv
    print(f"sigma {sigma_mv:.3f} mV over {SAMPLES} samples, ratio {ratio:.3f}")
    assert 0.7 < ratio < 1.4
