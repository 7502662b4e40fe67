"""The bank weights study's reduction, on banks whose capacitance is written here."""

import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "bank_unit"))
import weights  # noqa: E402


def bank(weights_lsb, step_ff=1.5, base_ff=100.0):
    return {code: base_ff + step_ff * sum(w for k, w in enumerate(weights_lsb) if code >> k & 1)
            for code in weights.CODES}


def test_an_exact_bank_has_carries_of_one_step():
    lsb, bits, carries = weights.reduce(bank([1, 2, 4, 8, 16, 32, 64, 128]))
    assert lsb == pytest.approx(1.5)
    assert bits == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128])
    assert carries == pytest.approx([1] * 7)


def test_a_heavy_d4_shows_at_its_carry_alone():
    # D4 of 16.75 and the rest exact: the mean step is 255.75/255 of the unit, and the carry into
    # D4 is (16.75 - 15) units, 1.743 mean steps, by hand
    lsb, bits, carries = weights.reduce(bank([1, 2, 4, 8, 16.75, 32, 64, 128], step_ff=1.0))
    assert lsb == pytest.approx(255.75 / 255)
    assert carries[3] == pytest.approx(1.75 * 255 / 255.75, rel=1e-9)
    assert carries[4] == pytest.approx((32 - 31.75) * 255 / 255.75, rel=1e-9)


def test_a_bank_that_falls_is_refused():
    found = bank([1, 2, 4, 8, 16, 32, 64, 128])
    found[255] = found[0] - 1
    with pytest.raises(ValueError, match="all-ones code"):
        weights.reduce(found)


def test_the_deck_holds_each_code():
    deck = weights.deck("schematic", "tt", 27) if (ROOT / "build" / "netlist" / "wilo_bank.spice").is_file() else None
    if deck is None:
        pytest.fail("no schematic netlist of wilo_bank; run make")
    for code in weights.CODES:
        assert f"echo c{code}_ff = $&c{code}" in deck
    assert deck.count(" wilo_bank\n") == len(weights.CODES)
