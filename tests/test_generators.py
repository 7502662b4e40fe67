"""Generator input checks."""

import pytest

from wilo_tools import CASES, run_magic

REFUSED = [
    ("pair_nokit.tcl", "unknown kit 'nokit'"),
    ("ring_nokit.tcl", "unknown kit 'nokit'"),
    ("pair_short_gate.tcl", "below the kit's minimum of 0.13 um (Gat.a1"),
    ("pair_narrow_activ.tcl", "below the kit's minimum Activ width of 0.15 um (Act.a"),
    ("pair_crowded.tcl", "leaves no room for the source and drain buses"),
    ("pair_odd_fingers.tcl", "fingers must be an even number"),
    ("pair_garbled.tcl", "l must be a number, not '0.l3'"),
    ("pair_too_long.tcl", "fits no guard ring size"),
    ("ring_bad_type.tcl", "unknown guard ring type 'x'"),
    ("ring_bad_size.tcl", "unknown guard ring size 'xl'"),
    ("caparray_nokit.tcl", "unknown kit 'nokit'"),
    ("caparray_bad_size.tcl", "unknown cap array size 'xl'"),
    ("caparray_narrow_cap.tcl", "cap 1.13 um is below the kit's minimum of 1.14 um (MIM.a"),
    ("caparray_thin_resistor.tcl", "resistor_w 0.495 um is below the kit's minimum of 0.50 um (Rhi.a"),
    ("caparray_short_switch.tcl", "switch_l 0.125 um is below the kit's minimum of 0.13 um (Gat.a1"),
    ("caparray_bad_grid.tcl", "a grid of 2 x 3 holds 6 units, not the 8 of 3 bits"),
    ("caparray_unknown_parameter.tcl", "unknown unit parameter 'spacing'"),
    ("caparray_garbled.tcl", "cap must be a number, not '2.2x'"),
    ("caparray_one_bit.tcl", "an array takes 2 to 7 bits, not 1"),
    ("npnpair_nokit.tcl", "unknown kit 'nokit'"),
    ("npnpair_bad_size.tcl", "unknown npn pair size 'xl'"),
    ("npnpair_no_emitter.tcl", "an npn13G2 takes 1 to 10 emitters in the kit's PCell, not 0"),
    ("npnpair_too_many.tcl", "an npn13G2 takes 1 to 10 emitters in the kit's PCell, not 11"),
    ("npnpair_garbled.tcl", "emitters must be a whole number, not '1x'"),
    ("mirror_short_gate.tcl", "gate length 0.125 um is below the kit's minimum of 0.13 um (Gat.a1"),
    ("mirror_nokit.tcl", "unknown kit 'nokit'"),
    ("mirror_bad_size.tcl", "unknown mirror size 'xl'"),
    ("mirror_thin_resistor.tcl", "resistor_w 0.495 um is below the kit's minimum rppd width of 0.50 um (Rppd.a"),
    ("mirror_long_resistor.tcl", "resistor_l 40.005 um is outside the 2.0 to 40.0 um that the mirror cell holds"),
    ("mirror_garbled_resistor.tcl", "resistor_l must be a number, not '13u'"),
    ("bankcell_unknown_weight.tcl", "weight 3 is not one of the bank's weights 1, 2, 4, 8, 16, 32"),
    ("bankcell_garbled.tcl", "weight must be a whole number, not '1u'"),
    ("bankcell_nokit.tcl", "unknown kit 'nokit'"),
    ("bankcell_bank_nokit.tcl", "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("script, message", REFUSED)
def test_refused_with_no_output(tmp_path, script, message):
    print(f"running {script}")
    result = run_magic(CASES / "generators" / script, tmp_path)
    assert result.returncode != 0, result.stdout[-2000:]
    assert message in result.stderr, result.stderr
    assert not list(tmp_path.iterdir()), "a refused build left a file"


def test_longest_mirror_resistor_builds(tmp_path):
    print("running mirror_longest_resistor.tcl")
    result = run_magic(CASES / "generators" / "mirror_longest_resistor.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "wilo_mirror_longest.gds").stat().st_size > 1000


def test_minimum_gate_builds(tmp_path):
    print("running pair_minimum_gate.tcl")
    result = run_magic(CASES / "generators" / "pair_minimum_gate.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "wilo_pair_minimum.gds").stat().st_size > 1000
