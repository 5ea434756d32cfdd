# ============================================================================
# test_model.py : known answers of the model and its bench's readers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from spice import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench                      # noqa: E402
import decks                      # noqa: E402
import tsia_model as tm           # noqa: E402

ZETA3 = 1.2020569031595942


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 floor, which would pass any charge."""
    return pytest.approx(expected, rel=rel, abs=abs)


def sweep(f_lo=1.0, f_hi=1e9, per_decade=200):
    n = int(round(math.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


# ---- Noise folding --------------------------------------------------------------------

def test_white_folds_to_itself():
    f = sweep(10, 10e6, 20)
    s = np.full_like(f, 4e-16)
    assert tm.fold(f, s, tm.F_OUTER, tm.chop_pattern()) == approx(4e-16, rel=1e-12)
    assert tm.fold(f, s, tm.F_INNER, [1, -1]) == approx(4e-16, rel=1e-12)


def test_flicker_through_a_square_wave():
    # S = Sw (1 + fc/f) through one square wave at f_c: sum over odd k of
    # 8/(pi^2 k^2) fc/(k f_c) = 7 zeta(3)/pi^2 fc/f_c
    f = sweep()
    for fc in (20e3, 40e3):
        s = 1e-16 * (1 + fc / f)
        expected = 1e-16 * (1 + 7 * ZETA3 / math.pi ** 2 * fc / tm.F_INNER)
        assert tm.fold(f, s, tm.F_INNER, [1, -1]) == approx(expected, rel=2e-4)


def brute_weights(pattern, k_max, samples=40000):
    """|c_k|^2 + |c_-k|^2 by summing the pattern over fine time steps."""
    p = np.repeat(np.asarray(pattern, dtype=float), samples // len(pattern))
    t = (np.arange(len(p)) + 0.5) / len(p)
    return np.array([2 * abs(np.mean(p * np.exp(-2j * np.pi * k * t))) ** 2
                     for k in range(1, k_max + 1)])


def test_nested_pattern_and_its_flicker():
    p = tm.chop_pattern(100e3, 25e3)
    assert list(p) == [1, -1, 1, -1, -1, 1, -1, 1]
    k, w = tm.fold_weights(p, 40)
    assert w == approx(brute_weights(p, 40), abs=1e-6)
    # most power at 75 and 125 kHz, none at even harmonics
    assert w[2] > 0.5 and w[4] > 0.18 and w[1] == approx(0, abs=1e-12)
    f = sweep()
    fc = 30e3
    s = 1e-16 * (1 + fc / f)
    k, w = tm.fold_weights(p, 4000)
    expected = 1e-16 * (1 + fc / tm.F_OUTER * float(np.sum(w / k)))
    assert tm.fold(f, s, tm.F_OUTER, p) == approx(expected, rel=5e-4)


def test_chopped_noise_divides_by_the_chopped_gain():
    f = sweep(10, 10e6, 20)
    s_out = np.full_like(f, (20 * 25e-9) ** 2)
    assert tm.chopped_noise(f, s_out, 20.0) == approx(25e-9, rel=1e-9)
    assert tm.chopped_noise(f, s_out, 10.0) == approx(50e-9, rel=1e-9)


def test_floor_and_corner():
    f = sweep(10, 10e6, 20)
    s = (20e-9) ** 2 * (1 + 15e3 / f)
    floor = tm.white_floor(f, s)
    assert floor == approx((20e-9) ** 2 * (1 + 15e3 / 1e6), rel=1e-3)
    assert tm.flicker_corner(f, s, (20e-9) ** 2) == approx(15e3, rel=1e-6)


@pytest.mark.parametrize("values", [(3.0, 2.0), (2.0, 3.0)])
def test_floor_takes_the_least_in_its_band_in_both_orders(values):
    f = np.array([50e3, 200e3, 500e3, 2e6])
    s = np.array([9.0, values[0], values[1], 1.0])
    assert tm.white_floor(f, s) == 2.0


@pytest.mark.parametrize("bad", [
    dict(psd=[1.0, float("nan"), 1.0]),
    dict(psd=[1.0, -1.0, 1.0]),
    dict(freq=[10.0, 5.0, 1e6]),
    dict(pattern=[1, 1, -1]),
    dict(freq=[30e3, 1e5, 1e6]),
])
def test_fold_refuses_bad_input(bad):
    args = dict(freq=[10.0, 1e3, 1e6], psd=[1.0, 1.0, 1.0], pattern=[1, -1])
    args.update(bad)
    with pytest.raises(tm.ModelError):
        tm.fold(args["freq"], args["psd"], 25e3, args["pattern"])


# ---- Gain ---------------------------------------------------------------------------------

def test_ratio_of_the_network_as_built():
    assert tm.gain_ratio(2500, 25e3, 25e3) == approx(20, rel=1e-12)
    assert tm.ratio_error_pct(2500, 25e3, 25e3) == approx(0, abs=1e-12)
    # one half of nine units: 19/20
    assert tm.ratio_error_pct(2500, 22.5e3, 25e3) == approx(-5, rel=1e-12)
    assert tm.ratio_error_pct(2500, 25e3, 22.5e3) == approx(-5, rel=1e-12)
    assert tm.ratio_error_pct(1250, 25e3, 25e3) == approx(100, rel=1e-12)


def test_gain_with_a_known_rx():
    # 50 kohm / (2500 + 2 x 5)
    assert tm.dc_gain(2500, 25e3, 25e3, 5, 1, 1) == approx(50000 / 2510, rel=1e-12)
    assert tm.dc_gain(2500, 25e3, 25e3, 10, 1, 1) == approx(50000 / 2520, rel=1e-12)
    assert tm.dc_gain(2500, 25e3, 25e3, 5, 0.99, 1.01) == approx(0.99 * 1.01 * 50000 / 2510)


def test_gain_follows_each_half_and_ri():
    assert tm.dc_gain(2500, 22.5e3, 25e3, 0, 1, 1) == approx(19.0, rel=1e-12)
    assert tm.dc_gain(2500, 25e3, 22.5e3, 0, 1, 1) == approx(19.0, rel=1e-12)
    assert tm.dc_gain(1250, 25e3, 25e3, 0, 1, 1) == approx(40.0, rel=1e-12)


def test_copy_conductance_shunts_each_half():
    # 26 kohm || 2.5 Mohm and 23 kohm || 2.5 Mohm
    g = 1 / 2.5e6
    halves = 1 / (1 / 26e3 + g) + 1 / (1 / 23e3 + g)
    assert tm.ro_eff(26e3, 23e3, g) == approx(halves, rel=1e-12)
    assert tm.ro_eff(23e3, 26e3, g) == approx(halves, rel=1e-12)
    assert tm.dc_gain(2500, 26e3, 23e3, 0, 1, 1, g_z=g) == approx(halves / 2500, rel=1e-12)


def test_settling_loss_counts_inner_and_outer_edges():
    # 150 k inner-alone edges and 50 k outer edges a second, 2 tau each
    assert tm.settling_loss(50e-9) == approx(150e3 * 2 * 50e-9, rel=1e-9)
    assert tm.settling_loss(0, 50e-9) == approx(50e3 * 2 * 50e-9, rel=1e-9)
    # a slow edge is cut at the next one: 2 tau (1 - exp(-5 us/tau))
    assert tm.settling_loss(5e-6) == approx(150e3 * 2 * 5e-6 * (1 - math.exp(-1)))


def test_chopped_gain_and_error():
    g = tm.chopped_gain(2500, 25e3, 25e3, 5, 1, 1, 50e-9)
    assert g == approx(50000 / 2510 * (1 - 0.015), rel=1e-9)
    # the error is over the transistors' gain, in both orders
    assert tm.gain_error_pct(19.6, 20.0) == approx(2.0)
    assert tm.gain_error_pct(20.0, 19.6) == approx(0.4 / 19.6 * 100)


@pytest.mark.parametrize("args", [(0, 25e3, 25e3, 1, 1, 1), (2500, 25e3, 25e3, 1, 0, 1),
                                  (2500, 25e3, 25e3, float("nan"), 1, 1),
                                  (2500, 25e3, 25e3, -1300, 1, 1), (2500, 0, 25e3, 1, 1, 1),
                                  (2500, 25e3, float("nan"), 1, 1, 1)])
def test_gain_refuses_bad_parameters(args):
    with pytest.raises(tm.ModelError):
        tm.dc_gain(*args)


# ---- Residual offset ----------------------------------------------------------------------

def test_residual_from_charge_is_two_f_rs_dq():
    # 1 fC more through the plus leg at each of two outer edges
    v = tm.residual_from_charge(2e-15, 0.0)
    assert v == approx(-2 * 25e3 * 1e3 * 1e-15)
    assert tm.residual_from_charge(0.0, 2e-15) == approx(-v)


def test_residual_adds_input_and_output_sides():
    assert tm.residual_offset(0.3e-6, 2e-6, 20.0) == approx(0.4e-6)
    assert tm.residual_offset(0.3e-6, -2e-6, 20.0) == approx(0.2e-6)
    assert tm.residual_offset(0.3e-6, 2e-6, 10.0) == approx(0.5e-6)
    with pytest.raises(tm.ModelError):
        tm.residual_offset(0.3e-6, 2e-6, 0.0)


def test_residual_terms():
    dq, skew = tm.residual_terms(5e-15, 0.01, 20e-12, 2e-9)
    assert dq == approx(2 * 25e3 * 1e3 * 5e-15 * 0.01)
    assert skew == approx(2 * 25e3 * 1e3 * 5e-15 * 0.01)
    assert tm.residual_terms(5e-15, 0, -20e-12, 2e-9)[1] == approx(-skew)


# ---- Trim ------------------------------------------------------------------------------------

LSB = 0.565e-3


def test_search_rounds_inside_the_span():
    for vos in np.linspace(-17e-3, 17e-3, 3401):
        residual, code = tm.calibrated_offset(vos, LSB)
        assert abs(residual) <= LSB / 2 + 1e-12, (vos, code)


def test_end_codes_outside_the_span():
    up, down = tm.trim_span(LSB)
    assert up == approx(31.25 * LSB) and down == approx(31.75 * LSB)
    # a negative offset needs the output raised: code 0
    assert tm.sar_search(-20e-3, LSB) == 0
    assert tm.sar_search(20e-3, LSB) == 63
    residual, _ = tm.calibrated_offset(20e-3, LSB)
    assert residual == approx(20e-3 - 31.75 * LSB)


def test_half_element_of_the_wrong_sign_fails_to_round():
    worst = max(abs(tm.calibrated_offset(v, LSB, half_step=-0.5)[0])
                for v in np.linspace(-10e-3, 10e-3, 401))
    assert worst > LSB


def test_code_held_at_another_temperature():
    _, code = tm.calibrated_offset(3.0e-3, LSB)
    held, same = tm.calibrated_offset(3.4e-3, LSB, code=code)
    assert same == code
    assert held == approx(3.4e-3 + tm.trim_correction(code, LSB))


def test_comparator_offset_shifts_the_search():
    r0, _ = tm.calibrated_offset(1e-3, LSB)
    r1, _ = tm.calibrated_offset(1e-3, LSB, v_cmp=0.6e-3)
    assert r1 != r0 and abs(r1) <= LSB / 2 + 0.6e-3


# ---- Bench readers: missing or garbled output fails ---------------------------------------

def test_need_refuses_missing_and_nan():
    with pytest.raises(bench.BenchError):
        bench.need({"a": 1.0}, "a", "b")
    with pytest.raises(bench.BenchError):
        bench.need({"a": float("nan")}, "a")


def test_garbled_value_fails():
    # the figure pattern takes digits, dots and exponents; "2.18.8" is none
    assert bench.parse("a = 2.18\n") == {"a": 2.18}
    with pytest.raises(bench.BenchError, match="2.18.8"):
        bench.parse("a = 2.18.8\n")


@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_noise_short.txt",
                                  "model_noise_columns.txt", "model_noise_missing.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(CASES / name)


def test_good_spectrum_reads():
    f, on, inn = bench.read_spectrum(CASES / "model_noise_good.txt")
    assert len(f) == 12 and on[0] == approx(4e-7) and inn[0] == approx(2e-8)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "broken", (CASES / "model_broken.sp").read_text(), 60)


def test_bench_without_corner_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


# ---- Block decks on ideal cells: known parameters come back ---------------------------------
# tests/cases/model_cells.sp holds ideal cells on the channel's ports: a unit
# of 2500 ohm, X follower 0.995 with Rx 4 ohm, Z over X 0.99, copies of
# 1 Mohm, one pole of 40 ns on Y, a DAC unit of 0.2 uA and 1 uA of offset.

def ideal_run(tmp_path, maker, name, *args):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    text = maker(str(hdr), str(CASES / "model_cells.sp"), *args)
    return bench.run(tmp_path, name, text, 120)


def test_dc_deck_reads_known_parameters(tmp_path):
    p = bench.dc_parameters(ideal_run(tmp_path, decks.dc_deck, "model_dc", 27.0, 3.3), 2500.0)
    assert p["rx"] == approx(4.0, rel=1e-3)
    assert p["a_xy"] == approx(0.995, rel=1e-5)
    assert p["k_zx"] == approx(0.99, rel=1e-5)
    assert p["g_z"] == approx(1e-6, rel=1e-3)
    # LSB: one unit moved across Ri, seen through the X follower
    gm = 0.99 * 0.995 / 2508
    assert p["lsb"] == approx(0.2e-6 * 2500 / 0.995, rel=1e-4)
    assert p["half_step"] == approx(0.5, rel=1e-4)
    # 1 uA out of zp at zero input: +0.5 uA of differential Z current
    assert p["vos_pre"] == approx(0.5e-6 / gm, rel=1e-3)


def test_ac_deck_reads_known_delay(tmp_path):
    values = ideal_run(tmp_path, decks.ac_deck, "model_ac", 27.0, "model_noise.txt")
    spectrum = bench.read_spectrum(tmp_path / "model_noise.txt")
    p = bench.ac_parameters(values, spectrum)
    # 1 pF on Y behind 1 kohm and two switches, the 40 ns follower pole, then
    # 30 fF on each Z node behind 25 kohm || 1 Mohm
    expected = 1100 * 1e-12 + 40e-9 + 30e-15 / (1 / 25e3 + 1e-6)
    assert p["tau_inner"] == approx(expected, rel=1e-3)
    assert p["g_held"] == approx(tm.dc_gain(2500, 25e3, 25e3, 4, 0.995, 0.99, 1e-6), rel=1e-4)


def test_dc_parameters_need_a_measured_ri(tmp_path):
    values = ideal_run(tmp_path, decks.dc_deck, "model_dc", 27.0, 3.3)
    for r_i in (0.0, -2500.0, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.dc_parameters(values, r_i)


# ---- Gain network as built ------------------------------------------------------------------
# tests/cases/model_network.sp: Ri 2400 ohm, Ro+ 26 kohm, Ro- 23 kohm, stages
# that conduct while the bias line is on, 10 nA of leakage at xp, zp and zn.

def network_run(tmp_path, replace=None, netlist=CASES / "model_network.sp", temp=27.0):
    hdr = tmp_path / "header.spice"
    hdr.write_text(f".temp {temp:g}\n.param vdd=3.3\n.param vddd=1.2\n")
    text = decks.r_deck(str(hdr), str(netlist), temp, 3.3)
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return bench.run(tmp_path, "model_r", text, 60)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_network_deck_reads_known_resistances(tmp_path, temp):
    p = bench.r_parameters(network_run(tmp_path, temp=temp))
    # the leakage cancels between the two signs of the current
    assert p["r_i"] == approx(2400, rel=1e-6)
    assert p["r_o_p"] == approx(26e3, rel=1e-6)
    assert p["r_o_n"] == approx(23e3, rel=1e-6)
    assert tm.gain_ratio(p["r_i"], p["r_o_p"], p["r_o_n"]) == approx(49e3 / 2400, rel=1e-6)


def test_network_deck_turns_the_stages_off(tmp_path):
    # with the bias line at 0 V the 2 ohm X stage takes the current
    with pytest.raises(bench.BenchError, match="leaves the network"):
        bench.r_parameters(network_run(tmp_path, {"+      vdd vdd 0 conveyor":
                                                  "+      lo vdd 0 conveyor"}))


def test_network_deck_without_its_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        network_run(tmp_path, netlist=CASES / "model_broken.sp")


def network_values():
    # Ri 2500, Ro+ 25 kohm, Ro- 24 kohm at 20 uA, no leakage
    return dict(r_i_test=20e-6, r_vcm=0.65, r_vz=1.65,
                rh_xp=0.65 + 0.05, rl_xp=0.65 - 0.05,
                rh_zp=1.65 + 0.5, rl_zp=1.65 - 0.5,
                rh_zn=1.65 - 0.48, rl_zn=1.65 + 0.48)


def test_network_values_give_each_half():
    p = bench.r_parameters(network_values())
    assert p["r_i"] == approx(2500) and p["r_o_p"] == approx(25e3) and p["r_o_n"] == approx(24e3)


@pytest.mark.parametrize("change", [
    dict(rh_zn=None), dict(r_i_test=None), dict(rh_xp=float("nan")),
    dict(rh_zp=1.65 - 0.5, rl_zp=1.65 + 0.5),          # zp against the current
    dict(rh_zn=1.65 + 0.48, rl_zn=1.65 - 0.48),         # zn with it
    dict(rh_zp=1.65 + 0.6, rl_zp=1.65 - 0.4),          # 10% leaves elsewhere
    dict(r_i_test=0.0),
])
def test_network_values_refuse_missing_or_garbled(change):
    values = network_values()
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(bench.BenchError):
        bench.r_parameters(values)


def test_garbled_network_log_fails():
    log = "rh_xp = 7.0e-01\nrl_xp = 5.9e-01\nrh_zp = 2.18.8\nrl_zp = 1.11\n" \
          "rh_zn = 1.11\nrl_zn = 2.18\nr_i_test = 2e-05\nr_vcm = 0.65\nr_vz = 1.65\n"
    with pytest.raises(bench.BenchError, match="rh_zp"):
        bench.r_parameters(bench.parse(log))


# ---- Charge run and records -------------------------------------------------------------------

def test_charge_values_give_the_residual():
    values = dict(qp_per=3e-15, qn_per=1e-15, qp_a=5e-15, qn_a=4e-15, qp_b=-2e-15,
                  qn_b=-4e-15, vod_per=1e-6, vy_per=0.2e-6)
    p = bench.inj_parameters(values)
    assert p["vos_res"] == approx(-1e3 * 25e3 * 2e-15)
    assert p["vos_res_outer"] == approx(-1e3 * 25e3 * 3e-15)
    assert p["q_inj"] * 1e15 == approx(3.75)
    assert p["dq_edge"] * 1e15 == approx(1.5)
    assert p["vy_per"] == approx(0.2e-6)
    del values["qn_b"]
    with pytest.raises(bench.BenchError):
        bench.inj_parameters(values)


import records                    # noqa: E402

NOMINAL = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
"""


def test_mismatch_header():
    text = records.mismatch_header(NOMINAL, 7, -40)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text and "dio_tt" in text
    assert "seed=7" in text and ".temp -40" in text and "seed=1 " not in text
    with pytest.raises(records.RecordError):
        records.mismatch_header("* nothing here\n", 3, 27)


def test_run_folder_matches_the_temperature(tmp_path):
    for name in ("tt_temp_-40.0", "tt_temp_27.0", "tt_temp_125.0"):
        (tmp_path / "spec" / "model" / name).mkdir(parents=True)
    assert records.run_folder(tmp_path, "model", 125).name == "tt_temp_125.0"
    with pytest.raises(records.RecordError):
        records.run_folder(tmp_path, "model", 85)
    with pytest.raises(records.RecordError):
        records.figures(tmp_path / "spec" / "model" / "tt_temp_27.0", "command.log")


def test_charge_deck_reads_known_charges(tmp_path):
    # 10 mV at the sensor: each of the six inner edges alone moves 1 pF of Y
    # from one leg's level to the other's, 10 fC a leg. The Y difference
    # brought back by the sign is 10 mV less the gaps (8 edges of 22 ns, sign
    # zero while both phases are low) and the settling (6 x 2 x 1.1 ns).
    hdr = tmp_path / "header.spice"
    hdr.write_text(".temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    text = decks.inj_deck(str(hdr), str(CASES / "model_cells.sp"), 27.0)
    for old, new in (("vsp    sensp 0 dc {vcm}", "vsp    sensp 0 dc {vcm+5m}"),
                     ("vsn    sensn 0 dc {vcm}", "vsn    sensn 0 dc {vcm-5m}")):
        assert old in text
        text = text.replace(old, new)
    p = bench.inj_parameters(bench.run(tmp_path, "model_inj", text, 120))
    # the charge is an integral of current spikes of 2 ns: 1% holds it
    assert (p["q_p"] - p["q_n"]) * 1e15 == approx(120, rel=1e-2)
    assert abs(p["dq_edge"]) * 1e15 < 0.1
    assert p["vos_res"] == approx(-1e3 * 25e3 * 12e-12 * 10e-3, rel=1e-2)
    lost = (8 * 22e-9 + 6 * 2 * 1.1e-9) / 40e-6
    assert p["vy_per"] == approx(10e-3 * (1 - lost), rel=1e-3)
