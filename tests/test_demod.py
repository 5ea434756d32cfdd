# ============================================================================
# test_demod.py : known resistances through demod.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "demod_known.sp"
PARAMS = ".param rin=1.2k rout=1.5k rbad=2k vbad=2.0"


def test_known_inner_worst_and_its_level():
    fig = run_deck(DECK)
    assert fig["ron_inner_ohm"] == pytest.approx(2055, rel=1e-3)
    assert fig["ron_outer_ohm"] == pytest.approx(1500, rel=1e-3)
    assert fig["ron_level_v"] == pytest.approx(2.55, abs=1e-6)


def test_outer_worst_in_the_other_order():
    fig = run_deck(DECK, {PARAMS: ".param rin=1.2k rout=1.5k rbad=1.3k vbad=2.0",
                          ".param robad=1.5k vlow=0": ".param robad=2.5k vlow=1.0"})
    assert fig["ron_inner_ohm"] == pytest.approx(1355, rel=1e-3)
    assert fig["ron_outer_ohm"] == pytest.approx(2525, rel=1e-3)
    assert fig["ron_level_v"] == pytest.approx(0.75, abs=1e-6)


def test_outer_fault_at_the_crossed_state_only():
    fig = run_deck(DECK, {PARAMS: ".param rin=1.2k rout=1.5k rbad=2k vbad=9",
                          ".param robad=1.5k vlow=0": ".param robad=3k vlow=1.2"})
    assert fig["ron_inner_ohm"] == pytest.approx(1200, rel=1e-3)
    assert fig["ron_outer_ohm"] == pytest.approx(3045, rel=1e-3)


def test_gate_that_never_closes_reads_open():
    fig = run_deck(DECK, {"v(do2n) > 1.65 ? v(dn,outp)": "v(do2n) > 9 ? v(dn,outp)"})
    assert fig["ron_outer_ohm"] > 1e6


def test_missing_inner_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"b1b  zn   dn": "b1b  zn   dx", "b2a  zp   dn": "b2a  zp   dx",
                        "b3b  dn   outn": "b3b  dx   outn", "b4b  dn   outp": "b4b  dx   outp"})
