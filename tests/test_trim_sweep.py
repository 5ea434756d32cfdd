# ============================================================================
# test_trim_sweep.py : trim transfer measurement on an ideal DAC
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "trim_sweep_known.sp"
PARAMS = ".param ua=0.25u bow=0.3 ri=2.4k"


def test_transfer_of_ideal_dac():
    figures = run_deck(DECK)
    # 63 units moved across, half of them each side, through 2.4 kohm
    assert figures["corr_mv_0"] == pytest.approx(18.9, rel=1e-3)
    assert figures["corr_mv_63"] == pytest.approx(-18.9, rel=1e-3)
    assert figures["corr_mv_1"] == pytest.approx(18.3, rel=1e-3)
    assert figures["lsb_end_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["inl_max_lsb"] == pytest.approx(-0.15, abs=1e-3)
    assert len([name for name in figures if name.startswith("corr_mv_")]) == 64


def test_bow_the_other_way_and_double_ri():
    figures = run_deck(DECK, {PARAMS: ".param ua=0.25u bow=-0.5 ri=4.8k"})
    assert figures["lsb_end_mv"] == pytest.approx(1.2, rel=1e-3)
    assert figures["inl_max_lsb"] == pytest.approx(0.25, abs=1e-3)
    # codes 16-31 carry the bow; code 15 does not
    assert figures["corr_mv_15"] == pytest.approx(1.2 * (63 - 30) / 2, rel=1e-3)
    assert figures["corr_mv_16"] == pytest.approx(1.2 * (63 - 32 + 0.5) / 2, rel=1e-3)


def test_missing_ri_probe_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"let vri = v(nvri)": "let vrx = v(nvri)"})
