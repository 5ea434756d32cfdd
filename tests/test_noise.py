# ============================================================================
# test_noise.py : known thermal noise through noise.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "noise_known.sp"
K_BOLTZMANN = 1.380649e-23


def input_noise_nv(temp_c):
    # 2 kohm at the input; 2 x 100 kohm at the outputs over a gain of
    # 20/sqrt(2) at 10 kHz (one pole there)
    r_in = 2e3 + 2 * 100e3 * 2 / 20**2
    return math.sqrt(4 * K_BOLTZMANN * (temp_c + 273.15) * r_in) * 1e9


@pytest.mark.parametrize("temp_c", [125, -40])
def test_known_thermal_noise(temp_c):
    fig = run_deck(DECK, {".temp 125": f".temp {temp_c}"})
    assert fig["en_nv"] == pytest.approx(input_noise_nv(temp_c), rel=5e-3)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"en_nv"}


def test_dead_bias_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vcm    cm     0  1.65": "vcm    cm     0  0.9"})


def test_missing_input_source_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"vnin   sensp": "vnix   sensp"})
