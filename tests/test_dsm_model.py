# ============================================================================
# test_dsm_model.py : known answers of the converter's model
# ============================================================================
import math
import sys
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dsm_model as dm            # noqa: E402
import dsm_records as dr          # noqa: E402

# dsmota and comparator figures as the block runs print them (tt, 125 C)
OTA_TT_125 = {"ota_gain_db": 95.7547, "ota_gain_swing_db": 93.348, "ota_ugf_mhz": 13.1561}


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.int8)


# ---- The ideal loop -------------------------------------------------------------------

def test_ideal_loop_at_one_half():
    # u = 1/2: result half of N (N - 1) / 2, v2[N] = 0
    bits, v1, v2 = dm.ideal_loop(Fraction(1, 2), 160)
    assert int(dm.decimate(np.array(bits))) == 6360
    assert v2 == 0


@pytest.mark.parametrize("mu, n, result, v2", [
    (Fraction(21, 50), 160, 5342, Fraction(1, 10)),
    (Fraction(79, 100), 640, 161539, Fraction(1, 20)),
    (Fraction(3, 8), 2560, 1228320, Fraction(0)),
])
def test_ideal_loop_at_exact_ratios(mu, n, result, v2):
    bits, _, v2_n = dm.ideal_loop(mu, n)
    assert int(dm.decimate(np.array(bits))) == result
    assert v2_n == v2


@pytest.mark.parametrize("n", [160, 640, 2560])
@pytest.mark.parametrize("mu", [Fraction(1, 2), Fraction(21, 50), Fraction(3, 20),
                                Fraction(17, 20), Fraction(1, 7), Fraction(2, 3)])
def test_summed_identity_exact(mu, n):
    # u N (N - 1) / 2 = sum (N + 1 - m) y[m] + 4 v2[N], in exact fractions
    bits, _, v2 = dm.ideal_loop(mu, n)
    result = sum((n + 1 - m) * y for m, y in enumerate(bits))
    assert int(dm.decimate(np.array(bits))) == result
    assert mu * n * (n - 1) / 2 == result + 4 * v2


def test_float_loop_is_the_exact_loop():
    u = np.random.default_rng(5).uniform(0.15, 0.85, 40)
    bits, w2 = dm.modulate(u, 640)
    for k in range(len(u)):
        exact, _, v2 = dm.ideal_loop(Fraction(u[k]), 640)
        assert list(bits[:, k]) == exact
        assert w2[k] == pytest.approx(float(v2), abs=1e-9)
    frame = dm.convert(u, 640)
    assert np.max(np.abs(frame["mu_res"] - u)) < 1e-12


def test_scales_as_built():
    # FS = Cr1 vbg / Cs1 = 1.6 vbg (benches/dsm.py's FS_PER_VBG); v1, v2 move
    # 0.96 V per unit of the loop: 2 Cr1 vbg / Ci1 = 2 x 8 x 1.2 / 20, 2 Cr2 vbg / Ci2
    assert dm.full_scale() == pytest.approx(1.92, rel=1e-12)
    assert dm.scales(dm.IDEAL) == pytest.approx((0.96, 0.96), rel=1e-12)
    assert dm.u_of_x(0.96) == pytest.approx(0.5, rel=1e-12)


# ---- The RTL's decimator -----------------------------------------------------------------

def test_weights_and_range_of_the_rtl():
    # rtl/tsia_dec.sv: frame sizes by osr, weights N + 1 down to 2, in_range constants
    assert dm.FRAME_CYCLES == {0: 160, 1: 640, 2: 2560, 3: 640}
    w = dm.weights(160)
    assert (w[0], w[-1], len(w)) == (161, 2, 160)
    assert dm.range_bounds(160) == (1908, 10812)
    assert dm.range_bounds(640) == (30672, 173808)
    assert dm.range_bounds(2560) == (491328, 2784192)
    assert dm.RUN_LIMIT == 16


# Bit strings fed to rtl/tsia_dec.sv in Icarus (osr 0, frames on ph1o rises,
# bit of cycle m set 3 ns after the edge that begins cycle m); its result
# and flags are typed here.
LOOP_21_50 = ("00100100110001100100110001100101001010100101001100010110001010100101010010"
              "10011000110010011000110010011001001100011001001100011001010010101001010011"
              "000101100010")
RANDOM_7 = ("0001101000111000000011011000000111010101100000100000101100000001010101010010"
            "0001100100000110001010110000010000001010010010000110110011000000000000100010"
            "00001011")
RUN_16 = ("00100100110001100100110001100101001010110000000000000000101010100101010010"
          "10011000110010011000110010011001001100011001001100011001010010101001010011"
          "000101100010")
RUN_17 = RUN_16[:56] + "01" + RUN_16[58:]      # the run of zeros one longer


@pytest.mark.parametrize("text, result, flagged", [
    (LOOP_21_50, 5342, False),
    (RANDOM_7, 4457, False),
    (RUN_16, 4777, False),
    (RUN_17, 4776, True),
])
def test_result_as_the_rtl_gives_it(text, result, flagged):
    bits = bits_of(text)
    assert len(bits) == 160
    assert int(dm.decimate(bits)) == result
    assert bool(dm.range_err(bits[:, None])[0]) == flagged


def test_loop_own_bits_are_the_rtl_string():
    bits, _, _ = dm.ideal_loop(Fraction(21, 50), 160)
    assert "".join(map(str, bits)) == LOOP_21_50


def test_range_flag_at_the_ends():
    bits_lo, _, _ = dm.ideal_loop(Fraction(1, 10), 160)
    bits_mid, _, _ = dm.ideal_loop(Fraction(1, 2), 160)
    flags = dm.range_err(np.array([bits_lo, bits_mid]).T)
    assert list(flags) == [True, False]


def test_run_lengths_in_the_rtl_comment():
    # "runs of at most 11 at N = 160 and 12 at 640 and 2560" over mu 0.15-0.85
    u = np.arange(3000, 17001) * 5e-5
    for n, most in ((160, 11), (640, 12)):
        bits, _ = dm.modulate(u, n)
        assert int(dm.longest_run(bits).max()) == most


# ---- Non-idealities: known answers ------------------------------------------------------

@pytest.mark.parametrize("u", [0.3, 0.5, 0.7])
def test_leak_moves_mu_by_twice_its_size(u):
    # w1 leaking eps a cycle settles where eps w1 = (u - y)/2 with w1 near u:
    # mu = u (1 - 2 eps)
    eps = 1e-4
    base = dm.convert(np.array([u]), 640)["mu_res"][0]
    leaky = dm.convert(np.array([u]), 640, replace(dm.IDEAL, leak1=eps))["mu_res"][0]
    assert (leaky - base) / (-2 * u * eps) == pytest.approx(1.0, abs=0.03)


def test_ota_gain_is_a_leak_of_the_summing_capacitors():
    # 80 dB is A0 = 1e4; its leak per cycle is (Cs1 + y Cr1 + Cp1) / (Ci1 A0),
    # so mu moves by 2 u c / A0 with c between Cs1/Ci1 and (Cs1 + Cr1 + Cp1)/Ci1
    figures = dict(OTA_TT_125, ota_gain_db=80.0, ota_gain_swing_db=80.0)
    par = dm.params_from_figures(figures)
    assert par.a0 == pytest.approx(1e4, rel=1e-12)
    u = np.array([0.3, 0.5, 0.7])
    shift = dm.convert(u, 640, par)["mu_res"] - u
    c = -shift * par.a0 / (2 * u)
    assert np.all(c > dm.CS1_UNITS / dm.CI1_UNITS)
    assert np.all(c < (dm.CS1_UNITS + dm.CR1_UNITS + par.cp1) / dm.CI1_UNITS)


def test_gain_with_the_outputs_apart_adds_to_the_leak():
    rest = dm.params_from_figures(OTA_TT_125)
    flat = replace(rest, a0_swing=None)
    assert dm.model_error_ppm(rest) > dm.model_error_ppm(flat) > 5


def test_settling_known_answer():
    # Only the first integrator's step settles short, by s0 at y = 0 and s1
    # at y = 1; the loop balances s0 (1 - mu) u = s1 mu (1 - u)
    par = replace(dm.IDEAL, tau=dm.T_SETTLE / math.log(1e3))
    c_on = np.array([dm.CS1_UNITS, dm.CS1_UNITS + dm.CR1_UNITS], dtype=float)
    beta = dm.CI1_UNITS / (dm.CI1_UNITS + c_on)
    tau = par.tau * beta[1] / beta
    s0, s1 = 1 - np.exp(-par.t_settle / tau)
    assert s1 == pytest.approx(1 - 1e-3)
    u = 0.5
    expected = s0 * u / (s0 * u + s1 * (1 - u))
    mu = dm.convert(np.array([u]), 2560, par)["mu_res"][0]
    assert mu - u == pytest.approx(expected - u, rel=0.05)


def test_settling_at_the_bench_time_constant_is_nothing():
    par = dm.params_from_figures(OTA_TT_125)
    assert par.tau == pytest.approx(1 / (2 * math.pi * 13.1561e6))
    slow = replace(par, a0=math.inf, a0_swing=None)
    assert dm.model_error_ppm(slow) < 1e-3


def test_comparator_offset_moves_the_residue_not_mu():
    # y = v2 > vos: v2[N] sits vos higher on average, the result 4 vos/S2 lower,
    # and mu with the residue is unmoved (the identity holds for any bits)
    u = np.linspace(0.2, 0.8, 2001)
    base = dm.convert(u, 160)
    par = dm.params_from_figures(OTA_TT_125, {"offset_mv": 50.0})
    par = replace(par, a0=math.inf, a0_swing=None, tau=0.0)
    assert par.vos_cmp == pytest.approx(0.05)
    moved = dm.convert(u, 160, par)
    theta = 0.05 / dm.scales(par)[1]
    assert np.mean(moved["w2"] - base["w2"]) == pytest.approx(theta, rel=0.05)
    assert np.mean(moved["result"] - base["result"]) == pytest.approx(-4 * theta, rel=0.05)
    assert np.max(np.abs(moved["mu_res"] - u)) < 1e-12


@pytest.mark.parametrize("name, units, pct", [("cs1", 5.05, 1.0), ("cr1", 8.08, 100 / 1.01 - 100)])
def test_capacitor_ratio_sets_the_gain(name, units, pct):
    # u = Cs1 x / (Cr1 vbg): one percent more Cs1 reads one percent high, Cr1
    # low (Cr1 also moves b by 1%, 0.0015% at N = 2560)
    x = np.array([0.9, 1.4])
    u = dm.u_of_x(x)
    mu = dm.convert_x(x, 2560, replace(dm.IDEAL, **{name: units}))["mu_res"]
    assert (mu / u - 1) * 100 == pytest.approx([pct] * 2, abs=0.003)


def test_second_integrator_ratio_enters_at_small_frames():
    # with b = Cs2 Cr1 / (Cr2 Ci1) off 1/2 the true weights are N - 1 - m + 1/b:
    # the result's error is sum (2 - 1/b) y, about (2 - 1/b) u N
    u = np.array([0.5])
    par = replace(dm.IDEAL, cs2=5.05)
    b = 5.05 * 8 / (4 * 20)
    for n in (160, 2560):
        frame = dm.convert(u, n, par)
        predicted = (2 - 1 / b) * u[0] * n / dm.divisor(n)
        assert frame["mu_res"][0] - u[0] == pytest.approx(predicted, rel=0.1)


def test_kt_c_noise_seeded_and_its_size():
    par = replace(dm.IDEAL, temp_k=398.15)
    u = np.full(3000, 0.6)
    one = dm.convert(u, 160, par, seed=11)["mu_res"]
    two = dm.convert(u, 160, par, seed=11)["mu_res"]
    assert np.array_equal(one, two)
    assert np.std(one) == pytest.approx(dm.kt_c_sigma_mu(0.6, 160, par), rel=0.06)
    cold = dm.convert(u, 160, replace(par, temp_k=398.15 / 4), seed=11)["mu_res"]
    assert np.std(cold) == pytest.approx(np.std(one) / 2, rel=0.06)
    # the size: sqrt(2 * 2 kT (Cs1 + 0.6 Cr1)) / (Cr1 vbg) a cycle, weights N - 1 - m
    kt = dm.BOLTZMANN * 398.15
    per_cycle = math.sqrt(4 * kt * (5 + 0.6 * 8) * 48e-15) / (8 * 48e-15 * 1.2)
    weights = np.arange(159, -1, -1, dtype=float)
    assert dm.kt_c_sigma_mu(0.6, 160, par) == pytest.approx(
        per_cycle * math.sqrt(np.sum(weights ** 2)) / 12720)


def test_noise_needs_a_seed():
    with pytest.raises(dm.ModelError):
        dm.convert(np.array([0.5]), 160, replace(dm.IDEAL, temp_k=300.0))


def test_two_level_line_of_the_ideal_loop():
    ratio, offset = dm.two_level_line([0.80, 1.52], 160, dm.IDEAL)
    assert abs(ratio) < 1e-9 and abs(offset) < 1e-6


# ---- Parameters from the block runs: raise, never default ------------------------------

@pytest.mark.parametrize("figures", [
    {"ota_gain_swing_db": 93.3, "ota_ugf_mhz": 13.2},
    {"ota_gain_db": 95.8, "ota_ugf_mhz": 13.2},
    {"ota_gain_db": 95.8, "ota_gain_swing_db": 93.3},
    dict(OTA_TT_125, ota_gain_db=float("nan")),
    dict(OTA_TT_125, ota_gain_db="9x5"),
    dict(OTA_TT_125, ota_gain_swing_db=99.0),
    dict(OTA_TT_125, ota_ugf_mhz=0.0),
])
def test_missing_or_garbled_ota_figures_raise(figures):
    with pytest.raises(dm.ModelError):
        dm.params_from_figures(figures)


def test_missing_comparator_offset_raises():
    with pytest.raises(dm.ModelError):
        dm.params_from_figures(OTA_TT_125, {"t_dec_ns": 1.0})


def test_block_run_reader(tmp_path):
    folder = tmp_path / "spec" / "dsmota" / "tt_temp_125.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: x\nota_gain_db = 95.7547\nota_gain_swing_db = 93.348\n"
                                    "ota_ugf_mhz = 13.1561\n")
    figures = dr.block_figures(tmp_path, "dsmota", "tt", 125)
    assert dm.params_from_figures(figures).a0 == pytest.approx(10 ** (95.7547 / 20))
    with pytest.raises(dr.RecordError):
        dr.block_figures(tmp_path, "dsmota", "tt", -40)
    with pytest.raises(dr.RecordError):
        dr.block_figures(tmp_path, "dsmota", "slow", 125)
    # a garbled figure is not read, so the parameter is missing
    (folder / "run.log").write_text("ota_gain_db = 95.75.47\nota_gain_swing_db = 93.348\n"
                                    "ota_ugf_mhz = 13.1561\n")
    with pytest.raises(dm.ModelError):
        dm.params_from_figures(dr.block_figures(tmp_path, "dsmota", "tt", 125))
    (folder / "run.log").write_text("")
    with pytest.raises(dr.RecordError):
        dr.block_figures(tmp_path, "dsmota", "tt", 125)
