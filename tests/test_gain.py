# ============================================================================
# test_gain.py : known answers through gain.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "gain_known.sp"
OUTPUT = "pwl(0 -3   19.9u -3   20u 1.0)"


def test_known_gain():
    # 1.0 V out over 50 mV in; a window from 0 would read 0.2 V / 80 mV
    fig = run_deck(DECK)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(1.0 / 0.05), abs=0.01)


def test_gain_follows_the_output():
    fig = run_deck(DECK, {OUTPUT: "pwl(0 -3   19.9u -3   20u 0.45)"})
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.45 / 0.05), abs=0.01)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"gain_db"}


def test_reversed_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {OUTPUT: "pwl(0 -3   19.9u -3   20u -1.0)"})


def test_missing_sensor_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"bsenn  sensn": "bsenn  sensx"})
