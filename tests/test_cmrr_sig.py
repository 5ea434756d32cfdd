# ============================================================================
# test_cmrr_sig.py : known answers through cmrr_sig.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "cmrr_sig_known.sp"
MEANS = ".param va = 1.2\n.param vb = {va + 50u*18.84}"
STEP = "pwl(0 0 60u 0 61u 0.5)"


def test_known_shift_reads_80_db():
    fig = run_deck(DECK)
    assert set(fig) == {"cmrr_sig_db"}
    assert fig["cmrr_sig_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("means, db", [
    # the shift's sign does not matter; its size does, 20 dB a decade
    (".param va = 1.2\n.param vb = {va - 50u*18.84}", 80.0),
    (".param va = -1.2\n.param vb = {va + 5u*18.84}", 100.0),
    (".param va = 0.9\n.param vb = {va + 100u*18.84}", 80.0 - 20.0 * 0.30103),
])
def test_shift_size_and_sign(means, db):
    fig = run_deck(DECK, {MEANS: means})
    assert fig["cmrr_sig_db"] == pytest.approx(db, abs=0.05)


def test_windows_exclude_the_step():
    # values between the windows (-0.4 V) must not enter either mean
    fig = run_deck(DECK, {"69.99u -0.4": "69.99u 0.8", "60.01u -0.4": "60.01u 0.8"})
    assert fig["cmrr_sig_db"] == pytest.approx(80.0, abs=0.01)


def test_no_cm_step_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {STEP: "0"})


def test_missing_output_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"boutn  outn": "boutn  outx"})
