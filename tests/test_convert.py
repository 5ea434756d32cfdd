# ============================================================================
# test_convert.py : known answers through convert.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "convert_known.sp"
DIV = 160 * 159 / 2
# weights 159 - m: 9560 on cycles 0-79, 3160 on cycles 80-159
X_REF = (9560 * 0.96 + 3160 * 1.0872) / DIV
MU_REF = X_REF / 1.92


def test_known_frame():
    fig = run_deck(DECK)
    assert fig["result"] == 6360
    assert fig["mu"] == pytest.approx(0.5, abs=1e-9)
    assert fig["mu_ref"] == pytest.approx(MU_REF, rel=1e-5)
    assert fig["convert_err_pct"] == pytest.approx(100 * (0.5 / MU_REF - 1), abs=1e-3)
    assert fig["mu_residue"] == pytest.approx((6360 + 0.1) / DIV, rel=1e-6)
    assert fig["adc_power_mw"] == pytest.approx(0.33, rel=1e-3)
    assert fig["adc_edge_gap_ns"] == pytest.approx(16.2, abs=1.0)
    kt = 20 * math.log(8) * 8.617333e-5
    assert fig["temp_read_c"] == pytest.approx(0.5 * 1.92 / kt - 273.15, abs=1e-3)
    assert fig["t_conv_us"] == pytest.approx(98.5004, abs=1e-3)


def test_step_down_reads_the_other_weighting():
    fig = run_deck(DECK, {".param xhi = 1.0872": ".param xhi = 0.8328"})
    x_ref = (9560 * 0.96 + 3160 * 0.8328) / DIV
    assert fig["mu_ref"] == pytest.approx(x_ref / 1.92, rel=1e-5)


def test_later_gates_give_the_normal_gap_except_the_early_edge():
    fig = run_deck(DECK, {".param tgate = 30n": ".param tgate = 40n"})
    assert fig["adc_edge_gap_ns"] == pytest.approx(16.2, abs=1.0)


def test_least_gap_is_kept_in_either_order():
    # the early edge moved to the frame's first chopping edge, 103 us
    fig = run_deck(DECK, {"{153u+22n} 3.3 {153u+23n}": "{103u+22n} 3.3 {103u+23n}"})
    assert fig["adc_edge_gap_ns"] == pytest.approx(16.2, abs=1.0)
    fig = run_deck(DECK, {"{153u+22n} 3.3 {153u+23n}": "{253u+12n} 3.3 {253u+13n}"})
    assert fig["adc_edge_gap_ns"] == pytest.approx(6.2, abs=1.0)


def test_without_the_early_edge_the_gap_is_the_common_one():
    fig = run_deck(DECK, {"vsi1   si1   0  pwl(0 3.3 {153u+22n} 3.3 {153u+23n} 0)":
                          "vsi1   si1   0  3.3"})
    assert fig["adc_edge_gap_ns"] == pytest.approx(24.2, abs=1.0)


def test_a_higher_result_reads_high():
    fig = run_deck(DECK, {"vr0    r0    0  0": "vr0    r0    0  pwl(0 0 258.5003u 0 258.5005u 1.2)"})
    assert fig["result"] == 6361
    assert fig["mu"] == pytest.approx(6361 / DIV, rel=1e-5)


def test_range_error_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vrange range_err 0 0": "vrange range_err 0 pwl(0 0 200u 0 200.001u 1.2)"})


def test_valid_missing_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vvalid valid 0  pwl(": "vvalid valid 0  0\n* pwl("})


def test_valid_at_the_wrong_cycle_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"258.5003u 0 258.5005u 1.2 259.5003u": "257.5003u 0 257.5005u 1.2 259.5003u"})


def test_conv_missing_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vconv  conv  0  pwl(": "vconv  conv  0  0\n* pwl("})


def test_missing_gate_net_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vdo2b  do2b  0  3.3": "vdo2c  do2c  0  3.3"})


def test_missing_frame_length_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".csparam frame_n = 160": "* no frame length"})
