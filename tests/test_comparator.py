# ============================================================================
# test_comparator.py : known answers through comparator.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "comparator_known.sp"
THRESHOLD = "v(outp) - v(outn) > 1.3m"
DELAYS = "rise_delay=30n fall_delay=45n"


def test_known_offset_and_slower_fall():
    fig = run_deck(DECK)
    assert fig["offset_mv"] == pytest.approx(1.3, abs=0.02)
    assert fig["t_dec_ns"] == pytest.approx(45.5, abs=0.5)


def test_negative_offset_keeps_its_sign():
    fig = run_deck(DECK, {THRESHOLD: "v(outp) - v(outn) > -2.1m"})
    assert fig["offset_mv"] == pytest.approx(-2.1, abs=0.02)


def test_slower_rise_is_taken():
    fig = run_deck(DECK, {DELAYS: "rise_delay=52n fall_delay=31n"})
    assert fig["t_dec_ns"] == pytest.approx(52.5, abs=0.5)


def test_inverted_decision_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"? 1 : 0": "? 0 : 1"})


def test_missing_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"[dq]       [cmp_q]": "[dq]       [cmp_x]"})


def test_missing_strobe_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vstb   strobe_h 0": "vstb   strobe_x 0"})
