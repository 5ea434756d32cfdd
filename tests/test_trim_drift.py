# ============================================================================
# test_trim_drift.py : a behavioural held channel through trim_drift.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "trim_drift_known.sp"
PARAMS = ".param vos0=3.3m lsb=0.5m drift=1u"


def test_known_code_cold_and_hot():
    fig = run_deck(DECK)
    assert fig["trim_code"] == 38
    assert fig["trim_cold_mv"] == pytest.approx(0.05, rel=1e-3)
    assert fig["trim_hot_mv"] == pytest.approx(0.215, rel=1e-3)


def test_negative_offset_searches_down():
    fig = run_deck(DECK, {PARAMS: ".param vos0=-3.3m lsb=0.5m drift=1u"})
    assert fig["trim_code"] == 25
    assert fig["trim_cold_mv"] == pytest.approx(0.05, rel=1e-3)
    assert fig["trim_hot_mv"] == pytest.approx(0.115, rel=1e-3)


def test_drift_the_other_way():
    fig = run_deck(DECK, {PARAMS: ".param vos0=3.3m lsb=0.5m drift=-1u"})
    assert fig["trim_code"] == 38
    assert fig["trim_hot_mv"] == pytest.approx(0.115, rel=1e-3)


def test_offset_outside_the_span_ends_on_the_end_code():
    fig = run_deck(DECK, {PARAMS: ".param vos0=40m lsb=0.5m drift=0"})
    assert fig["trim_code"] == 63
    assert fig["trim_cold_mv"] == pytest.approx(24.25, rel=1e-3)


def test_swapped_outputs_read_far_off():
    fig = run_deck(DECK, {"v = 1.65 + v(vod)/2": "v = 1.65 - v(vod)/2",
                          "v = 1.65 - v(vod)/2\nrcode": "v = 1.65 + v(vod)/2\nrcode"})
    assert fig["trim_code"] == 0
    assert fig["trim_cold_mv"] > 10


def test_missing_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"outn": "outx"})


def test_missing_logic_level_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".csparam trd_vddd = 1.2": ""})
