# ============================================================================
# test_chan.py : known answers through chan.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "chan_known.sp"
DONE = "pwl(0 0 54u 0 58u 1.2)"
STEP = "pwl(0 0 152u 0 153u 0.5)"
OFFSETS = ".param va = -188.4u\n.param vb = {va + 50u*18.84}"
FIGURES = {"vos_pre_mv", "vos_cal_mv", "t_cal_us", "vos_res_uv", "vos_res_signed_uv",
           "vos_sampled_uv", "vos_sampled_signed_uv", "cmrr_db"}


def test_known_offsets_time_and_cmrr():
    fig = run_deck(DECK)
    # output means over 18.84: -188.4 mV, 9.42 mV, -188.4 uV
    assert fig["vos_pre_mv"] == pytest.approx(10.0, rel=1e-3)
    assert fig["vos_cal_mv"] == pytest.approx(0.5, rel=1e-3)
    assert fig["vos_res_uv"] == pytest.approx(10.0, rel=1e-3)
    assert fig["vos_res_signed_uv"] == pytest.approx(-10.0, rel=1e-3)
    # the 1 MHz pulse sits at +9.42 mV (500 uV at the input) at every sample
    assert fig["vos_sampled_signed_uv"] == pytest.approx(490.0, rel=1e-3)
    assert fig["vos_sampled_uv"] == pytest.approx(490.0, rel=1e-3)
    # 0.5 V step over 50 uV at the input
    assert fig["cmrr_db"] == pytest.approx(80.0, abs=0.01)
    # done at vddd/2 on a 54-58 us ramp, less the 12 us reset
    assert fig["t_cal_us"] == pytest.approx(56.0 - 12.0, abs=0.02)


@pytest.mark.parametrize("offsets, signed", [
    (".param va = 188.4u\n.param vb = {va + 50u*18.84}", 10.0),
    (".param va = -188.4u\n.param vb = {va - 50u*18.84}", -10.0),
    (".param va = 188.4u\n.param vb = {va - 50u*18.84}", 10.0),
])
def test_signs_of_offset_and_cm_shift(offsets, signed):
    fig = run_deck(DECK, {OFFSETS: offsets})
    assert fig["vos_res_uv"] == pytest.approx(10.0, rel=1e-3)
    assert fig["vos_res_signed_uv"] == pytest.approx(signed, rel=1e-3)
    assert fig["cmrr_db"] == pytest.approx(80.0, abs=0.01)


def test_residual_moves_with_input_offset():
    # +20 uV at the input moves the residual by 20 uV (DR5)
    fig = run_deck(DECK, {OFFSETS: ".param va = {-188.4u + 20u*18.84}\n.param vb = {va + 50u*18.84}"})
    assert fig["vos_res_signed_uv"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("fast, signed", [("9.42m", 490.0), ("-9.42m", -510.0), ("0", -10.0)])
def test_sampled_figure_follows_the_clock_locked_ripple(fast, signed):
    fig = run_deck(DECK, {".param vfast = 9.42m": f".param vfast = {fast}"})
    assert fig["vos_sampled_signed_uv"] == pytest.approx(signed, rel=1e-3)
    assert fig["vos_sampled_uv"] == pytest.approx(abs(signed), rel=1e-3)
    # the mean over the window does not see it
    assert fig["vos_res_signed_uv"] == pytest.approx(-10.0, rel=1e-3)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == FIGURES


def test_no_cm_step_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {STEP: "0"})


def test_no_done_edge_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {DONE: "0"})


def test_missing_cm_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vcms   cmstep": "vcms   cmstepx"})
