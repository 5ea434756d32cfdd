# ============================================================================
# bench.py : model bench, its block runs and the transistor gain
# ============================================================================
"""Command bench `model` of signoff/tsia.toml.

At the corner that signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP, SIGNOFF_VDD) it writes five decks into SIGNOFF_DIR, runs each
in ngspice (batch, one thread), fills the model's parameters from the block
runs (Ri and the Ro halves among them, from the conveyor's own netlist),
runs the transistor gain (benches/gain.sp) beside it, and prints the
model's figures. Any failed run, error line or missing value exits 1.

    python3 model/bench.py            under signoff
    python3 model/bench.py --no-gain  block runs and model alone (records)
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np                # noqa: E402

import decks                      # noqa: E402
import tsia_model as tm           # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERRORS = re.compile(r"(?i)\berror\b|no such vector|measure .* failed|failed to|not found"
                    r"|timestep too small")


class BenchError(RuntimeError):
    pass


# ---- Running and reading ------------------------------------------------------------

def run(work, name, text, timeout):
    """Write WORK/NAME.sp, run it, return its `name = number` values."""
    deck = Path(work) / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = proc.stdout + proc.stderr
    (Path(work) / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}\n{log[-1500:]}")
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        raise BenchError(f"{name}: " + "; ".join(bad[:5]))
    values = parse(log)
    print(f"# {name}: {time.time() - start:.0f} s, {len(values)} values", file=sys.stderr)
    return values


def parse(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value: '{line.strip()}'") from None
    return values


def need(values, *names):
    """Values by name; a missing or non-finite one is an error."""
    out = []
    for name in names:
        if name not in values:
            raise BenchError(f"value {name} was not printed")
        if not math.isfinite(values[name]):
            raise BenchError(f"value {name} is {values[name]}")
        out.append(values[name])
    return out if len(out) > 1 else out[0]


def read_spectrum(path):
    """wrdata of onoise and inoise: columns f, onoise, f, inoise (V/rtHz)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"noise spectrum {path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise BenchError(f"noise spectrum: unreadable line '{line.strip()}'") from None
    if len(rows) < 10 or any(len(r) != 4 for r in rows):
        raise BenchError("noise spectrum: expected four columns and at least 10 points")
    freq = [r[0] for r in rows]
    if any(abs(r[0] - r[2]) > 1e-6 * r[0] for r in rows):
        raise BenchError("noise spectrum: the two frequency columns differ")
    return freq, [r[1] for r in rows], [r[3] for r in rows]


# ---- Parameters from the block runs -----------------------------------------------------

STRAY_SHARE = 0.01   # current that leaves the network elsewhere, over the forced one


def r_parameters(v):
    """Ri and the Ro halves from the two signs of the forced current.

    Each resistance is the step of its node over the step of the current;
    the mean of the two signs must sit on the held node, or some other path
    (a device left on, a wrong connection) carries part of the current.
    """
    i_test, vcm, vz = need(v, "r_i_test", "r_vcm", "r_vz")
    if i_test <= 0:
        raise BenchError(f"forced current is not positive: {i_test} A")
    out = {}
    for name, node, held, sign in (("r_i", "xp", vcm, 1), ("r_o_p", "zp", vz, 1),
                                   ("r_o_n", "zn", vz, -1)):
        high, low = need(v, f"rh_{node}", f"rl_{node}")
        step = sign * (high - low) / 2
        if step <= 0:
            raise BenchError(f"{node} did not follow the forced current: {high} V, {low} V")
        stray = ((high + low) / 2 - held) / step
        if abs(stray) > STRAY_SHARE:
            raise BenchError(f"{node}: {abs(stray) * 100:.3g}% of the current leaves the "
                             f"network elsewhere")
        out[name] = step / i_test
    return out


def dc_parameters(v, r_i):
    """Rx, X over Y, Z over X, copy conductance, trim steps; Ri as measured."""
    vs, iinj, dvz = need(v, "dc_vs", "dc_iinj", "dc_dvz")
    if not (math.isfinite(r_i) and r_i > 0):
        raise BenchError(f"Ri is not a positive resistance: {r_i}")

    def izd(step):
        izp, izn = need(v, f"{step}_izp", f"{step}_izn")
        return (izp - izn) / 2

    # X over Y from the sensor's two signs; X current = X difference over Ri
    dxd = need(v, "sp_xd") - need(v, "sn_xd")
    dyd = need(v, "sp_yd") - need(v, "sn_yd")
    if dyd <= 0 or dxd <= 0:
        raise BenchError(f"X or Y did not follow the sensor: dX {dxd}, dY {dyd}")
    a_loaded = dxd / dyd
    # Injection: the X stage supplies iinj and what Ri takes
    d_stage = 2 * iinj + (need(v, "ip_xd") - need(v, "in_xd")) / r_i
    rx = -(need(v, "ip_xd") - need(v, "in_xd")) / (2 * d_stage)
    k_zx = (izd("ip") - izd("in")) / d_stage
    a_xy = a_loaded * (r_i + 2 * rx) / r_i
    # Copy conductance, each side, from the Z sweep at no Ro current
    g_p = -(need(v, "zh_izp") - need(v, "zl_izp")) / (2 * dvz)
    g_n = -(need(v, "zh_izn") - need(v, "zl_izn")) / (2 * dvz)
    g_z = (g_p + g_n) / 2
    # Trim: Z current per sensor volt, then codes in input volts
    gm_in = (izd("sp") - izd("sn")) / (2 * vs)
    if gm_in <= 0:
        raise BenchError(f"Z current does not follow the sensor: {gm_in} A/V")
    lsb = (izd("c0") - izd("c63")) / (63 * gm_in)
    if lsb <= 0:
        raise BenchError(f"trim steps the wrong way: LSB {lsb} V")
    half_step = (izd("ch") - izd("c32")) / (gm_in * lsb)
    vos_pre = izd("c32") / gm_in - tm.trim_correction(32, lsb)
    return dict(rx=rx, a_xy=a_xy, a_loaded=a_loaded, k_zx=k_zx, g_z=g_z,
                lsb=lsb, half_step=half_step, vos_pre=vos_pre)


def ac_parameters(v, spectrum):
    tau_z = [need(v, f"{s}_tauz") for s in "pn"]
    tau_o = [need(v, f"{s}_tauo") for s in "pn"]
    for s in "pn":
        cm = need(v, f"{s}_cm")
        vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
        if vdd and abs(cm - vdd / 2) > 0.3:
            raise BenchError(f"held channel's output CM {cm:.3f} V is off: not biased")
    if min(tau_z) <= 0:
        raise BenchError(f"group delay to Z is not positive: {tau_z}")
    freq, onoise, inoise = spectrum
    return dict(tau_inner=sum(tau_z) / 2,
                tau_outer=max(0.0, (tau_o[0] - tau_z[0] + tau_o[1] - tau_z[1]) / 2),
                g_held=(abs(need(v, "p_gac")) + abs(need(v, "n_gac"))) / 2,
                freq=freq, psd_out=[x * x for x in onoise], psd_in=[x * x for x in inoise])


def inj_parameters(v):
    qp, qn, qpa, qna, qpb, qnb = need(v, "qp_per", "qn_per", "qp_a", "qn_a", "qp_b", "qn_b")
    return dict(vos_res=tm.residual_from_charge(qp, qn), vod_per=need(v, "vod_per"),
                q_p=qp, q_n=qn, vy_per=need(v, "vy_per"),
                vos_res_outer=tm.residual_from_charge(qpa + qpb, qna + qnb),
                q_inj=(abs(qpa) + abs(qna) + abs(qpb) + abs(qnb)) / 4,
                dq_edge=((qpa - qna) + (qpb - qnb)) / 2)


# ---- The bench ----------------------------------------------------------------------------


def print_figures(tag, pairs):
    """Print each figure as "name = value"; a figure that is not finite fails (exit 1)."""
    for name, value in pairs:
        if not math.isfinite(value):
            print(f"{tag}: figure {name} is {value}", file=sys.stderr)
            return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    with_gain = "--no-gain" not in argv
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        hdr = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        print(f"model: corner not set by signoff: {err}", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        net = r_parameters(run(work, "model_r", decks.r_deck(hdr, netlist, temp, vdd), 120))
        dc = dc_parameters(run(work, "model_dc", decks.dc_deck(hdr, netlist, temp, vdd), 300),
                           net["r_i"])
        ac_values = run(work, "model_ac", decks.ac_deck(hdr, netlist, temp, "model_noise.txt"), 300)
        ac = ac_parameters(ac_values, read_spectrum(work / "model_noise.txt"))
        inj = inj_parameters(run(work, "model_inj", decks.inj_deck(hdr, netlist, temp), 600))
        v_dem = need(run(work, "model_dem", decks.inj_deck(hdr, netlist, temp, True), 600),
                     "vod_per")
        g_tran = None
        if with_gain:
            g_db = need(run(work, "model_gain", decks.gain_deck(root, hdr, netlist), 900), "gain_db")
            g_tran = 10 ** (g_db / 20)

        r_net = (net["r_i"], net["r_o_p"], net["r_o_n"])
        g0 = tm.dc_gain(*r_net, dc["rx"], dc["a_xy"], dc["k_zx"], dc["g_z"])
        loss = tm.settling_loss(ac["tau_inner"], ac["tau_outer"])
        g_model = tm.chopped_gain(*r_net, dc["rx"], dc["a_xy"], dc["k_zx"],
                                  ac["tau_inner"], ac["tau_outer"], dc["g_z"])
        ratio = tm.gain_ratio(*r_net)
        ratio_err = tm.ratio_error_pct(*r_net)
        floor = math.sqrt(tm.white_floor(ac["freq"], ac["psd_in"]))
        corner_fc = tm.flicker_corner(ac["freq"], ac["psd_in"], floor ** 2)
        en_chop = tm.chopped_noise(ac["freq"], ac["psd_out"], g_model)
        en_10k = math.sqrt(float(np.interp(10e3, ac["freq"], ac["psd_in"])))
        vos_res = tm.residual_offset(inj["vy_per"], v_dem, g_model)
        span_pos, span_neg = tm.trim_span(dc["lsb"], dc["half_step"])
        cal, code = tm.calibrated_offset(dc["vos_pre"], dc["lsb"], dc["half_step"])
    except (BenchError, tm.ModelError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    print("# figures below are from the model (model/tsia_model.py) fed by block runs at this "
          "corner; gain_tran_db is the transistors' own run of benches/gain.sp; the noise "
          "figures are estimates from .noise with the choppers held")
    out = [("ri_ohm", net["r_i"]), ("ro_p_ohm", net["r_o_p"]), ("ro_n_ohm", net["r_o_n"]),
           ("ro_ri_ratio", ratio), ("ro_ri_err_pct", ratio_err),
           ("rx_ohm", dc["rx"]), ("a_xy", dc["a_xy"]),
           ("k_zx", dc["k_zx"]), ("g_z_us", dc["g_z"] * 1e6),
           ("tau_inner_ns", ac["tau_inner"] * 1e9), ("tau_outer_ns", ac["tau_outer"] * 1e9),
           ("settle_loss_pct", loss * 100), ("gain_held_db", tm.db(ac["g_held"])),
           ("gain_model_db", tm.db(g_model)), ("gain_dc_model_db", tm.db(g0))]
    if g_tran is not None:
        out += [("gain_tran_db", tm.db(g_tran)), ("gain_err_pct", tm.gain_error_pct(g_model, g_tran))]
    out += [("noise_floor_nv", floor * 1e9), ("noise_10k_nv", en_10k * 1e9),
            ("flicker_corner_khz", corner_fc / 1e3),
            ("noise_chop_nv", en_chop * 1e9), ("noise_chop_ratio", en_chop / floor),
            ("q_inj_fc", inj["q_inj"] * 1e15), ("dq_edge_fc", inj["dq_edge"] * 1e15),
            ("vos_res_model_uv", abs(vos_res) * 1e6),
            ("vos_res_signed_model_uv", vos_res * 1e6),
            ("vos_res_input_uv", inj["vy_per"] * 1e6),
            ("vos_res_output_uv", v_dem / g_model * 1e6),
            ("vos_res_sensor_uv", inj["vos_res"] * 1e6),
            ("vos_res_outer_edges_uv", inj["vos_res_outer"] * 1e6),
            ("vos_res_block_uv", inj["vod_per"] / g_model * 1e6),
            ("lsb_model_mv", dc["lsb"] * 1e3), ("half_step_lsb", dc["half_step"]),
            ("span_pos_model_mv", span_pos * 1e3), ("span_neg_model_mv", span_neg * 1e3),
            ("vos_pre_model_mv", dc["vos_pre"] * 1e3), ("code_model", code),
            ("vos_cal_model_mv", abs(cal) * 1e3)]
    return print_figures("model", out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
