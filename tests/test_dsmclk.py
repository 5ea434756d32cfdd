# ============================================================================
# test_dsmclk.py : ideal phase and bit waveforms through dsmclk.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "dsmclk_known.sp"
GAP_RISE = 20.1 - 8.9   # p1e leaves off, p2 reached off, ns after the edge
GAP_FALL = 14.1 - 6.9   # p2e leaves off, p1 reached off
LEAD_P1 = 6.1 - 2.9
LEAD_P2 = 8.1 - 3.9
REF_FALL = 15.1 - 2.9   # ry or rn leaves off, p1e reached off
CHOP = 9.1 - 5.9


def param(name, old, new):
    """Replace one value of the deck's timing parameters."""
    return {f"{name}={old}": f"{name}={new}"}


def test_known_figures():
    fig = run_deck(DECK)
    assert fig["gap_rise_ns"] == pytest.approx(GAP_RISE, abs=1e-3)
    assert fig["gap_fall_ns"] == pytest.approx(GAP_FALL, abs=1e-3)
    assert fig["nonoverlap_ns"] == pytest.approx(GAP_FALL, abs=1e-3)
    assert fig["early_lead_ns"] == pytest.approx(LEAD_P1, abs=1e-3)
    assert fig["ref_overlap_ns"] == pytest.approx(REF_FALL, abs=1e-3)
    assert fig["chop_gap_ns"] == pytest.approx(CHOP, abs=1e-3)
    assert fig["bit_clear_errors"] == 0
    assert fig["decision_errors"] == 0
    assert fig["state_errors"] == 0
    assert fig["lvldown_fall_ns"] == pytest.approx(1.5, abs=0.01)
    assert fig["lvldown_rise_ns"] == pytest.approx(3.5, abs=0.01)
    assert fig["lvldown_delay_ns"] == pytest.approx(3.5, abs=0.01)
    assert fig["lvldown_static_na"] == pytest.approx(9.0, rel=1e-3)


def test_timeline_read_from_t0():
    fig = run_deck(DECK, {"tr=1n t0=2u": "tr=1n t0=2.5u", "tran 0.1n 12u": "tran 0.1n 12.5u"})
    assert fig["nonoverlap_ns"] == pytest.approx(GAP_FALL, abs=1e-3)
    assert fig["state_errors"] == 0


def test_least_gap_at_the_rising_edge():
    # p1e rises 5 ns earlier: the rising edges now hold the least gap
    fig = run_deck(DECK, param("r_p1e", "20n", "15n"))
    assert fig["gap_rise_ns"] == pytest.approx(GAP_RISE - 5, abs=1e-3)
    assert fig["nonoverlap_ns"] == pytest.approx(GAP_RISE - 5, abs=1e-3)


def test_late_complement_sets_the_gap():
    # p1b reaches off 3 ns after p1
    fig = run_deck(DECK, param("s_p1b", "0", "3n"))
    assert fig["gap_fall_ns"] == pytest.approx(GAP_FALL - 3, abs=1e-3)
    assert fig["early_lead_ns"] == pytest.approx(LEAD_P1, abs=1e-3)


def test_early_complement_of_the_other_family_sets_the_gap():
    # p2eb falls 4 ns before p2e rises, so it leaves off first
    fig = run_deck(DECK, param("s_p2eb", "0", "-4n"))
    assert fig["gap_fall_ns"] == pytest.approx(GAP_FALL - 4, abs=1e-3)


def test_swapped_edge_reads_negative_gap():
    # p2e rises 1 ns before p1 starts to fall
    fig = run_deck(DECK, param("r_p2e", "14n", "5n"))
    assert fig["gap_fall_ns"] == pytest.approx(5.1 - 6.9, abs=1e-3)
    assert fig["nonoverlap_ns"] == pytest.approx(5.1 - 6.9, abs=1e-3)


def test_lead_at_p2_when_less():
    fig = run_deck(DECK, param("f_p1", "6n", "8n"))
    assert fig["early_lead_ns"] == pytest.approx(LEAD_P2, abs=1e-3)


def test_early_copy_falling_late_reads_negative_lead():
    fig = run_deck(DECK, param("f_p1e", "2n", "7n"))
    assert fig["early_lead_ns"] == pytest.approx(6.1 - 7.9, abs=1e-3)


def test_reference_closing_before_p1e_opens():
    fig = run_deck(DECK, param("r_ref", "15n", "1n"))
    assert fig["ref_overlap_ns"] == pytest.approx(1.1 - 2.9, abs=1e-3)


def test_reference_opening_after_p1e_closes():
    # ry or rn reach off 21.9 ns after the rising edge, p1e leaves off at 20.1
    fig = run_deck(DECK, param("f_ref", "2.5n", "21n"))
    assert fig["ref_overlap_ns"] == pytest.approx(20.1 - 21.9, abs=1e-3)


def test_ry_and_rn_on_together_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"brn    rn     0  v = v(rp)*(1 - v(bitv))": "brn    rn     0  v = v(rp)"})


def test_chop_overlap_reads_negative():
    fig = run_deck(DECK, {"{t0+3u+9n} 0 {t0+3u+9n+tr}": "{t0+3u+4n} 0 {t0+3u+4n+tr}"})
    assert fig["chop_gap_ns"] == pytest.approx(4.1 - 5.9, abs=1e-3)


def test_second_chop_edge_when_less():
    fig = run_deck(DECK, {"{t0+8u+11n} 0 {t0+8u+11n+tr}": "{t0+8u+7n} 0 {t0+8u+7n+tr}"})
    assert fig["chop_gap_ns"] == pytest.approx(7.1 - 5.9, abs=1e-3)


def test_bit_not_cleared_in_conv_cycle():
    # the bit follows the decision (1) through conv cycle 1
    fig = run_deck(DECK, {"{t0+1u+50n} 1 {t0+1u+50n+tr} 0": "{t0+2u+50n} 1 {t0+2u+50n+tr} 0"})
    assert fig["bit_clear_errors"] == 1
    assert fig["state_errors"] > 0


def test_bit_copy_at_vddd_stuck_low():
    # cycles 0, 3, 6 and 9 carry a 1
    fig = run_deck(DECK, {"bbitl  bitl   0  v = {vdl}*v(bitv)": "bbitl  bitl   0  v = 0"})
    assert fig["bit_clear_errors"] == 4
    assert fig["state_errors"] == 0


def test_bit_late_against_the_comparator():
    # the bit of cycle 3 arrives at 0.2 us, after the 0.1 us check
    fig = run_deck(DECK, {"{t0+3u+50n} 0 {t0+3u+50n+tr} 1": "{t0+3u+200n} 0 {t0+3u+200n+tr} 1"})
    assert fig["bit_clear_errors"] == 1


def test_wrong_decision_counted():
    fig = run_deck(DECK, {"{t0+2u+30n} {vd} {t0+2u+30n+tr} 0": "{t0+2u+30n} {vd} {t0+2u+30n+tr} {vd}"})
    assert fig["decision_errors"] == 1


def test_clr_pulse_after_a_late_conv_edge():
    # conv falls 30 ns after the edge, after p1 has risen at 24 ns
    fig = run_deck(DECK, {"{t0+2u+5n} 1 {t0+2u+5n+tr} 0": "{t0+2u+30n} 1 {t0+2u+30n+tr} 0"})
    assert fig["state_errors"] == 1


def test_strobe_stuck_high_is_a_state_error_in_every_p2():
    fig = run_deck(DECK, {"vstb   strobe 0  pulse(": "vstb   strobe 0  3.3\nvstz   stz    0  pulse("})
    assert fig["state_errors"] == 10


def test_complement_equal_to_its_net_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"bchab  chab   0  v = {vd} - v(cha)": "bchab  chab   0  v = v(cha)"})


@pytest.mark.parametrize("high, low", [("4n", "9n"), ("9n", "4n")])
def test_static_current_takes_the_larger(high, low):
    fig = run_deck(DECK, {"4n {t0+1.5u} 4n {t0+1.501u} 9n": f"{high} {{t0+1.5u}} {high} {{t0+1.501u}} {low}"})
    assert fig["lvldown_static_na"] == pytest.approx(9.0, rel=1e-3)


def test_lvldown_rising_edge_when_slower():
    fig = run_deck(DECK, {"{t0+1.302u+4n} 0": "{t0+1.302u+0.5n} 0", "{t0+1.302u+5n} {vdl}": "{t0+1.302u+1.5n} {vdl}"})
    assert fig["lvldown_delay_ns"] == pytest.approx(1.5, abs=0.01)
    assert fig["lvldown_rise_ns"] == pytest.approx(0.0, abs=0.01)


def test_lvldown_output_ahead_of_its_input_reads_negative():
    fig = run_deck(DECK, {"{t0+0.3u+2n} {vdl} {t0+0.3u+3n} 0": "{t0+0.3u} {vdl} {t0+0.3u+1n} 0"})
    assert fig["lvldown_fall_ns"] == pytest.approx(-0.5, abs=0.01)
    assert fig["lvldown_delay_ns"] == pytest.approx(3.5, abs=0.01)


def test_lvldown_not_inverting_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let l_y    = v(phy)": "let l_y    = 1.2 - v(phy)"})


def test_gate_that_never_moves_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vp2e   p2e    0  pulse(": "vp2e   p2e    0  3.3\nvp2z   p2z    0  pulse("})


def test_missing_complement_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let g_{$n}b = v({$n}b)": "let g_{$n}b = v({$n}x)"})


def test_missing_t0_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".csparam t0={t0}": ""})


def test_missing_supply_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let vdd_v  = v(vdd)": ""})
