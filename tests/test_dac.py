# ============================================================================
# test_dac.py : trim DAC measurement on known currents
# ============================================================================
import pytest

from spice import SpiceError, run_deck

SETS = (".param ua=0.26u  ra_v=10m  ra_i=4u  d31_a=-0.1  dth_a=-0.05\n"
        ".param ub=0.24u  rb_v=12m  rb_i=5u  d31_b=0.2   dth_b=0.1")
SWAPPED = (".param ua=0.24u  ra_v=12m  ra_i=5u  d31_a=0.2   dth_a=0.1\n"
           ".param ub=0.26u  rb_v=10m  rb_i=4u  d31_b=-0.1  dth_b=-0.05")


@pytest.mark.parametrize("sets, ri_first", [(SETS, 2.5), (SWAPPED, 2.4)])
def test_worst_of_two_levels(sets, ri_first):
    figures = run_deck("dac_known.sp", replace={SETS: sets})
    # 0.24 uA into 2.4 kohm: 31.25 and 31.75 LSB of 0.576 mV
    assert figures["span_pos_mv"] == pytest.approx(18.0, rel=1e-3)
    assert figures["span_neg_mv"] == pytest.approx(18.288, rel=1e-3)
    # 0.26 uA into 2.5 kohm
    assert figures["lsb_mv"] == pytest.approx(0.65, rel=1e-3)
    assert figures["th_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert figures["dnl_msb_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert figures["i_dac_ua"] == pytest.approx(63.5 * 0.26, rel=1e-3)
    assert figures["ri_kohm"] == pytest.approx(ri_first, rel=1e-3)


def test_missing_ri_probe_fails():
    with pytest.raises(SpiceError):
        run_deck("dac_nori.sp")
