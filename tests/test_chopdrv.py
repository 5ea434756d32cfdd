# ============================================================================
# test_chopdrv.py : synthetic switch gates through chopdrv.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "chopdrv_known.sp"
RISE = 1.3 / 3.3        # ns into a rising ramp at the 1.3 V level
FALL = 2.0 / 3.3        # ns into a falling ramp
GAP = 20 + RISE - FALL  # chopping non-overlap at the gates, ns
CAL_GAP = 1 + RISE - FALL


def shifted(**skews):
    """Run the deck with every edge of the named legs moved (ngspice values)."""
    return run_deck(DECK, {f"s_{leg}=0": f"s_{leg}={value}" for leg, value in skews.items()})


def test_aligned_legs_read_no_skew_and_known_gaps():
    fig = run_deck(DECK)
    assert fig["outer_skew_ps"] == pytest.approx(0, abs=0.05)
    assert fig["inner_skew_ps"] == pytest.approx(0, abs=0.05)
    assert fig["demod_skew_ps"] == pytest.approx(0, abs=0.05)
    assert fig["outer_gap_ns"] == pytest.approx(GAP, abs=1e-3)
    assert fig["inner_gap_ns"] == pytest.approx(GAP, abs=1e-3)
    assert fig["cal_fall_gap_ns"] == pytest.approx(CAL_GAP, abs=1e-3)
    assert fig["cal_rise_gap_ns"] == pytest.approx(CAL_GAP, abs=1e-3)
    assert fig["cal_gap_ns"] == pytest.approx(CAL_GAP, abs=1e-3)
    assert fig["state_errors"] == 0
    assert fig["x_o12_o1p_ns"] == pytest.approx(-10 + FALL, abs=1e-3)
    assert fig["x_o12_o2n_ns"] == pytest.approx(10 + RISE, abs=1e-3)
    assert fig["x_cal1_scp_ns"] == pytest.approx(5 + FALL, abs=1e-3)


def test_timeline_read_from_t0():
    # the bench starts its timeline 20 us after the supply ramp
    fig = run_deck(DECK, {"tr=1n t0=0": "tr=1n t0=20u"})
    assert fig["outer_gap_ns"] == pytest.approx(GAP, abs=1e-3)
    assert fig["cal_gap_ns"] == pytest.approx(CAL_GAP, abs=1e-3)
    assert fig["state_errors"] == 0
    assert fig["x_o12_o1p_ns"] == pytest.approx(-10 + FALL, abs=1e-3)


def test_skew_read_after_t0():
    fig = run_deck(DECK, {"tr=1n t0=0": "tr=1n t0=20u", "s_o1n=0": "s_o1n=30p"})
    assert fig["outer_skew_ps"] == pytest.approx(30, abs=0.1)


def test_missing_t0_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".csparam t0={t0}": ""})


@pytest.mark.parametrize("leg", ["o1n", "o1p", "o2p", "o2n"])
def test_outer_skew_on_either_leg(leg):
    fig = shifted(**{leg: "30p"})
    assert fig["outer_skew_ps"] == pytest.approx(30, abs=0.1)
    assert fig["inner_skew_ps"] == pytest.approx(0, abs=0.05)


def test_outer_skew_doubles():
    assert shifted(o1n="60p")["outer_skew_ps"] == pytest.approx(60, abs=0.1)


def test_outer_skew_early_leg_reads_positive():
    assert shifted(o1n="-40p")["outer_skew_ps"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("first, second", [("30p", "50p"), ("50p", "30p")])
def test_outer_skew_takes_the_worst_edge(first, second):
    fig = shifted(o1n=first, o2p=second)
    assert fig["outer_skew_ps"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("first, second", [("20p", "45p"), ("45p", "20p")])
def test_inner_skew_takes_the_worst_leg(first, second):
    fig = shifted(i1n=first, i2p=second)
    assert fig["inner_skew_ps"] == pytest.approx(45, abs=0.1)
    assert fig["outer_skew_ps"] == pytest.approx(0, abs=0.05)


def test_demodulator_against_input_set():
    fig = shifted(d1p="100p", d1n="100p")
    assert fig["demod_skew_ps"] == pytest.approx(100, abs=0.1)
    assert fig["outer_skew_ps"] == pytest.approx(0, abs=0.05)


def test_overlap_reads_negative_gap():
    # o2p closes 20 ns early at 21 us: 0.212 ns before o1p has opened
    fig = shifted(o2p="-20n")
    assert fig["outer_gap_ns"] == pytest.approx(GAP - 20, abs=1e-3)
    assert fig["cal_fall_gap_ns"] == pytest.approx(CAL_GAP - 20, abs=1e-3)


def test_demodulator_overlap_counts_in_outer_gap():
    fig = shifted(d2n="-19n")
    assert fig["outer_gap_ns"] == pytest.approx(GAP - 19, abs=1e-3)


def test_inner_gap_follows_a_late_leg():
    fig = shifted(i1p="5n")
    assert fig["inner_gap_ns"] == pytest.approx(GAP - 5, abs=1e-3)


def test_late_short_reads_negative_cal_gap():
    fig = shifted(scn="1n")
    assert fig["cal_fall_gap_ns"] == pytest.approx(CAL_GAP - 1, abs=1e-3)
    assert fig["cal_rise_gap_ns"] == pytest.approx(CAL_GAP, abs=1e-3)
    assert fig["cal_gap_ns"] == pytest.approx(CAL_GAP - 1, abs=1e-3)


def test_late_outer_leg_reads_negative_rise_gap():
    fig = shifted(o2n="1.5n")
    assert fig["cal_rise_gap_ns"] == pytest.approx(CAL_GAP - 1.5, abs=1e-3)
    assert fig["cal_gap_ns"] == pytest.approx(CAL_GAP - 1.5, abs=1e-3)


def test_complement_equal_to_its_net_is_an_error_each_instant():
    fig = run_deck(DECK, {"bc_i1  c_i1   0 v = {vd} - v(g_i1p)": "bc_i1  c_i1   0 v = v(g_i1p)"})
    assert fig["state_errors"] == 8


def test_leg_on_the_wrong_phase_fails():
    # o1p carries the o2 waveform: no crossing of o1p where the o1 legs move
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vo1p   g_o1p": "vo1p   g_o2x", "vo2p   g_o2p": "vo2p   g_o1p",
                        "vo1p   g_o2x": "vo1p   g_o2p"})


def test_crossing_far_from_its_edge_fails():
    with pytest.raises(SpiceError):
        shifted(o1p="100n")


def test_missing_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let c_$net = v(c_$net)": "let c_$net = v(c_x$net)"})


def test_missing_level_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let lv_dm = v(lvdm)": "let lv_dm = v(lvdx)"})


def test_gate_that_never_moves_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vi2n   g_i2n 0 pwl(": "vi2n   g_i2n 0 0\nvi2z   g_i2z 0 pwl("})
