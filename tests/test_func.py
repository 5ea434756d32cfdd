# ============================================================================
# test_func.py : known answers through func.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "func_known.sp"
OUTPUT = "pwl(0 0.3  59.9u 0.3  60u 1.17)"
DONE = "pwl(0 0 55u 0 57u 1.2)"
FIGURES = {"read_db", "power_mw", "t_cal_us"}


def test_known_read_power_and_time():
    fig = run_deck(DECK)
    # 1.17 V over 60 mV; before 60 us 0.3 V over 0.2 V
    assert fig["read_db"] == pytest.approx(20 * math.log10(1.17 / 0.06), abs=0.01)
    # 3.3 V x 200 uA + 1.2 V x 50 uA; crossed supplies would read 0.405 mW
    assert fig["power_mw"] == pytest.approx(3.3 * 0.2 + 1.2 * 0.05, rel=1e-3)
    # done at vddd/2 on a 55-57 us ramp, less the 12 us reset
    assert fig["t_cal_us"] == pytest.approx(56.0 - 12.0, abs=0.02)


def test_done_time_follows_the_edge():
    fig = run_deck(DECK, {DONE: "pwl(0 0 40u 0 42u 1.2)"})
    assert fig["t_cal_us"] == pytest.approx(41.0 - 12.0, abs=0.02)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == FIGURES


def test_reversed_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {OUTPUT: "pwl(0 0.3  59.9u 0.3  60u -1.17)"})


def test_no_done_edge_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {DONE: "0"})


def test_missing_sensor_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"bsenn  sensn": "bsenn  sensx"})


def test_missing_supply_source_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vvddd  vddd": "vvdx   vddd"})
