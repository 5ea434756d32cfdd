# ============================================================================
# test_lvlup.py : known answers through lvlup.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "lvlup_known.sp"


def test_known_edges_margin_and_current():
    fig = run_deck(DECK)
    assert fig["t_rise_ns"] == pytest.approx(10.0, abs=0.2)
    assert fig["t_fall_ns"] == pytest.approx(20.0, abs=0.2)
    assert fig["pulldown_margin"] == pytest.approx(4.0, rel=1e-3)
    assert fig["i_static_na"] == pytest.approx(9.0, rel=1e-2)


def test_static_current_takes_the_low_state_when_larger():
    fig = run_deck(DECK, {"pwl(0 5n  1.2u 5n  1.201u 7n)": "pwl(0 11n 1.2u 11n 1.201u 7n)"})
    assert fig["i_static_na"] == pytest.approx(12.0, rel=1e-2)


def test_inverted_output_moves_both_delays():
    fig = run_deck(DECK, {"pwl(0 0 1.010u 0 1.011u 3.3 2.020u 3.3 2.021u 0)":
                          "pwl(0 3.3 1.010u 3.3 1.011u 0 2.020u 0 2.021u 3.3)"})
    assert fig["t_rise_ns"] > 500
    assert fig["t_fall_ns"] < 0 or fig["t_fall_ns"] > 500


def test_missing_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vy     y ": "vy     yy "})


def test_missing_held_node_source_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vfna   nfa    0  0": "vfnx   nfa    0  0"})
