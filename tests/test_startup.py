# ============================================================================
# test_startup.py : start-up measurement on known waveforms
# ============================================================================
import pytest

from spice import SpiceError, run_deck

FIRST_HIGH = "11u 12u 12u 10u 18u 10u 19u 8u"
FIRST_LOW = "11u 8u 12u 10u 18u 10u 19u 12u"
CV_EARLY = "let icv   = v(wa)\nlet idac  = v(wb)"
DAC_EARLY = "let icv   = v(wb)\nlet idac  = v(wa)"


def test_known_overshoot():
    figures = run_deck("startup_known.sp")
    assert figures["t_start_us"] == pytest.approx(8.25, abs=0.02)
    assert figures["i_startup_na"] == pytest.approx(25.0, rel=1e-3)
    assert figures["i_cv_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["i_dac_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["i_bias_ua"] == pytest.approx(16.0, rel=1e-3)


@pytest.mark.parametrize("order", [FIRST_HIGH, FIRST_LOW])
def test_last_excursion_decides(order):
    figures = run_deck("startup_twice.sp", replace={FIRST_HIGH: order})
    assert figures["t_start_us"] == pytest.approx(19.75, abs=0.02)


@pytest.mark.parametrize("order, i_cv, i_dac", [(CV_EARLY, 10.0, 2.0),
                                                (DAC_EARLY, 2.0, 10.0)])
def test_later_output_decides(order, i_cv, i_dac):
    figures = run_deck("startup_late.sp", replace={CV_EARLY: order})
    assert figures["t_start_us"] == pytest.approx(13.6, abs=0.02)
    assert figures["i_cv_ua"] == pytest.approx(i_cv, rel=1e-3)
    assert figures["i_dac_ua"] == pytest.approx(i_dac, rel=1e-3)


def test_dead_bias_reads_whole_run():
    figures = run_deck("startup_dead.sp")
    assert figures["t_start_us"] == pytest.approx(60.0, abs=0.02)


def test_missing_probe_fails():
    with pytest.raises(SpiceError):
        run_deck("startup_nostartup.sp")


def test_missing_dac_probe_fails():
    with pytest.raises(SpiceError):
        run_deck("startup_noidac.sp")
