# ============================================================================
# test_loop.py : synthetic two-pole loops through loop.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "loop_known.sp"
LOOPS = (".param a0p=1000  p1p=10k  p2p=10meg\n"
         ".param a0n=300   p1n=10k  p2n=10meg\n"
         ".param kc=-0.5")
SWAPPED = (".param a0p=300   p1p=10k  p2p=10meg\n"
           ".param a0n=1000  p1n=10k  p2n=10meg\n"
           ".param kc=-0.5")
CM_WORST = (".param a0p=1000  p1p=10k  p2p=10meg\n"
            ".param a0n=300   p1n=10k  p2n=10meg\n"
            ".param kc=1")
CM_LOOP = (200, 20e3, 5e6)


def margin(a0, p1, p2):
    """Phase margin of a0/((1 + jf/p1)(1 + jf/p2)), by bisection for |L| = 1."""
    lo, hi = 1.0, 1e10
    for _ in range(200):
        f = math.sqrt(lo * hi)
        if a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) > 1:
            lo = f
        else:
            hi = f
    return 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))


def gain_db(a0, p1, p2, f=1):
    return 20 * math.log10(a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)))


@pytest.mark.parametrize("loops, plus, minus, kc", [
    (LOOPS, 1000, 300, -0.5),
    (SWAPPED, 300, 1000, -0.5),
    (CM_WORST, 1000, 300, 1.0),
])
def test_worst_of_three_margins(loops, plus, minus, kc):
    fig = run_deck(DECK, {LOOPS: loops})
    pm_p = margin(plus, 10e3, 10e6)
    pm_n = margin(minus, 10e3, 10e6)
    pm_c = margin((1 + kc) * plus, 10e3, 10e6)
    assert fig["pm_x_deg"] == pytest.approx(min(pm_p, pm_n, pm_c), abs=0.1)
    assert fig["x_loop_gain_db"] == pytest.approx(
        min(gain_db(plus, 10e3, 10e6), gain_db(minus, 10e3, 10e6)), abs=0.01)
    assert fig["pm_cm_deg"] == pytest.approx(margin(*CM_LOOP), abs=0.1)


def test_cm_loop_margin_follows_its_poles():
    fig = run_deck(DECK, {".param a0c=200   p1c=20k  p2c=5meg": ".param a0c=50    p1c=20k  p2c=2meg"})
    assert fig["pm_cm_deg"] == pytest.approx(margin(50, 20e3, 2e6), abs=0.1)


TRACK = ".param a0tp=500  p1tp=30k p2tp=20meg\n.param a0tn=100  p1tn=30k p2tn=5meg"
TRACK_SWAPPED = ".param a0tp=100  p1tp=30k p2tp=5meg\n.param a0tn=500  p1tn=30k p2tn=20meg"


@pytest.mark.parametrize("params", [TRACK, TRACK_SWAPPED])
def test_worse_of_two_tracking_margins(params):
    fig = run_deck(DECK, {TRACK: params})
    expected = min(margin(500, 30e3, 20e6), margin(100, 30e3, 5e6))
    assert fig["pm_track_deg"] == pytest.approx(expected, abs=0.1)


def test_tracking_positive_feedback_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"ertn   tan    0    ntn3 0    -1": "ertn   tan    0    ntn3 0    1"})


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"pm_x_deg", "pm_cm_deg", "x_loop_gain_db", "pm_track_deg"}


def test_positive_feedback_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"erp    xp     0    np3  0    -1": "erp    xp     0    np3  0    1"})


def test_loop_without_crossing_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".param a0n=300 ": ".param a0n=0.5 "})


def test_break_carrying_current_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"ileak  xpg    0    0": "ileak  xpg    0    2m"})


def test_missing_cm_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"zcm": "zcx"})
