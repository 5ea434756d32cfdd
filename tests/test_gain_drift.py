# ============================================================================
# test_gain_drift.py : known answers through gain_drift.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "gain_drift_known.sp"
SLOPE = ".param drift_a=-2e-5"


def gains(a):
    return 20 * (1 + a * (-40 - 27)), 20 * (1 + a * (125 - 27))


def test_known_drift():
    # -0.3296%: a window from 0, a swapped pair of temperatures or a factor
    # of 2 lands far outside 1e-3 %
    cold, hot = gains(-2e-5)
    fig = run_deck(DECK)
    assert fig["gain_drift_pct"] == pytest.approx(100 * (hot / cold - 1), abs=1e-3)
    assert fig["gain_cold_db"] == pytest.approx(20 * math.log10(cold), abs=1e-4)
    assert fig["gain_hot_db"] == pytest.approx(20 * math.log10(hot), abs=1e-4)


def test_rising_gain_reads_positive():
    cold, hot = gains(3e-5)
    fig = run_deck(DECK, {SLOPE: ".param drift_a=3e-5"})
    assert fig["gain_drift_pct"] == pytest.approx(100 * (hot / cold - 1), abs=1e-3)
    assert fig["gain_drift_pct"] > 0.45


def test_flat_gain_reads_zero():
    fig = run_deck(DECK, {SLOPE: ".param drift_a=0"})
    assert fig["gain_drift_pct"] == pytest.approx(0, abs=1e-4)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"gain_cold_db", "gain_hot_db", "gain_drift_pct"}


def test_reversed_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"pwl(0 -3   19.9u -3   20u 0.05)": "pwl(0 -3   19.9u -3   20u -0.05)"})


def test_missing_sensor_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"bsenn  sensn": "bsenn  sensx"})
