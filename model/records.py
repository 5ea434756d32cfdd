# ============================================================================
# records.py : long records of the model, outside CI
# ============================================================================
"""Long records: offsets over temperature, output ripple, mismatch population.

    python3 model/records.py drift    MODEL_RUN CHAN_RUN OUT
    python3 model/records.py ripple   MODEL_RUN OUT
    python3 model/records.py mismatch MODEL_RUN OUT [--seeds N] [--inj-seeds M]

MODEL_RUN is the output folder of `signoff sim signoff/tsia.toml model`
(at tt, at -40, 27 and 125 C for drift), CHAN_RUN that of the chan bench at
the same temperatures. The mismatch record reruns the model's network, DC
and charge decks on the cells of MODEL_RUN under the kit's mismatch
libraries, one seed each, and draws a large population from what they give. Each record writes
a CSV and a summary (`name = number` lines) into OUT.
"""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import fft

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench                      # noqa: E402
import decks                      # noqa: E402
import tsia_model as tm           # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
CONVEYOR_LIMIT_MV = 1.0
RESIDUAL_LIMIT_UV = 20.0
# StrongARM offset within +-2.4 mV at its input (architecture, 6 samples):
# taken as 3 sigma, referred to the channel input through the held gain.
CMP_SIGMA_AT_CMP = 0.8e-3


class RecordError(RuntimeError):
    pass


# ---- Reading signoff run folders ------------------------------------------------------

def run_folder(run, bench_name, temp):
    """spec/BENCH/tt_temp_T (with --at; T as signoff writes it) or spec/BENCH/tt."""
    base = Path(run) / "spec" / bench_name
    for folder in sorted(base.glob("tt_temp_*")):
        try:
            if abs(float(folder.name[len("tt_temp_"):]) - temp) < 1e-9:
                return folder
        except ValueError:
            continue
    if (base / "tt").is_dir() and not any(base.glob("tt_temp_*")):
        return base / "tt"
    raise RecordError(f"no run of {bench_name} at {temp:g} C under {base}")


def figures(folder, log):
    path = Path(folder) / log
    if not path.exists():
        raise RecordError(f"{path} is missing")
    values = bench.parse(path.read_text())
    if not values:
        raise RecordError(f"{path} holds no figure")
    return values


def model_figures(run, temp):
    return figures(run_folder(run, "model", temp), "command.log")


def chan_figures(run, temp):
    return figures(run_folder(run, "chan", temp), "run.log")


def fit_over_t(temps, values, t_grid):
    """Quadratic through the three temperatures."""
    return np.polyval(np.polyfit(temps, values, len(temps) - 1), t_grid)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        for row in rows:
            out.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def summary(out, name, pairs):
    lines = [f"{key} = {value:.6g}" for key, value in pairs]
    (Path(out) / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# ---- Drift: offsets over -40..125 C ------------------------------------------------------

def drift(model_run, chan_run, out):
    par = {t: model_figures(model_run, t) for t in TEMPS}
    temps = np.array(TEMPS)
    grid = np.arange(-40.0, 125.1, 5.0)
    take = lambda key: np.array([bench.need(par[t], key) for t in TEMPS])  # noqa: E731
    vos_pre = fit_over_t(temps, take("vos_pre_model_mv") * 1e-3, grid)
    lsb = fit_over_t(temps, take("lsb_model_mv") * 1e-3, grid)
    half = fit_over_t(temps, take("half_step_lsb"), grid)
    vos_res = fit_over_t(temps, take("vos_res_signed_model_uv") * 1e-6, grid)
    vos_blk = fit_over_t(temps, take("vos_res_block_uv") * 1e-6, grid)
    # codes found at each temperature, and the codes found at -40 and 27 C held
    rows, held = [], {}
    for t_cal in (-40.0, 27.0):
        i = int(np.argmin(abs(grid - t_cal)))
        held[t_cal] = tm.sar_search(vos_pre[i], lsb[i], half[i])
    for i, t in enumerate(grid):
        cal, code = tm.calibrated_offset(vos_pre[i], lsb[i], half[i])
        cold, _ = tm.calibrated_offset(vos_pre[i], lsb[i], half[i], code=held[-40.0])
        room, _ = tm.calibrated_offset(vos_pre[i], lsb[i], half[i], code=held[27.0])
        rows.append([float(t), vos_pre[i] * 1e3, code, cal * 1e3, cold * 1e3, room * 1e3,
                     vos_res[i] * 1e6, vos_blk[i] * 1e6])
    write_csv(Path(out) / "drift.csv",
              ["temp_c", "vos_pre_mv", "code", "vos_cal_mv", "vos_held_m40_mv",
               "vos_held_27_mv", "vos_res_uv", "vos_res_block_uv"], rows)
    tran = []
    for t in TEMPS:
        c = chan_figures(chan_run, t)
        tran.append([t, bench.need(c, "vos_pre_mv"), bench.need(c, "vos_cal_mv"),
                     bench.need(c, "vos_res_uv"), bench.need(c, "vos_res_signed_uv")])
    write_csv(Path(out) / "drift_tran.csv",
              ["temp_c", "vos_pre_mv", "vos_cal_mv", "vos_res_uv", "vos_res_signed_uv"], tran)
    pairs = []
    for i, t in enumerate(TEMPS):
        j = int(np.argmin(abs(grid - t)))
        pairs += [(f"vos_cal_model_mv_{t:g}", abs(rows[j][3])),
                  (f"vos_cal_tran_mv_{t:g}", tran[i][2]),
                  (f"vos_res_model_uv_{t:g}", abs(rows[j][6])),
                  (f"vos_res_block_uv_{t:g}", rows[j][7]),
                  (f"vos_res_tran_uv_{t:g}", tran[i][3]),
                  (f"gain_err_pct_{t:g}", bench.need(par[t], "gain_err_pct"))]
    pairs += [("vos_cal_model_worst_mv", max(abs(r[3]) for r in rows)),
              ("vos_held_m40_worst_mv", max(abs(r[4]) for r in rows)),
              ("vos_res_model_worst_uv", max(abs(r[6]) for r in rows))]
    summary(out, "drift", pairs)


# ---- Ripple: spectrum of the chopped output ----------------------------------------------
# One outer period in 5 us slots. The sensor's signal after a flip settles
# as 1 - 2 exp(-t/tau) at inner edges alone; the calibrated conveyor offset
# reaches the output as G vos m_outer(t) and settles at outer edges; the 2 pF
# loads behind Ro/2 smooth both (tau_load).

def ripple_wave(g0, vs, tau_inner, vos_cal, g_chop, tau_load, n=8000,
                f_inner=tm.F_INNER, f_outer=tm.F_OUTER):
    period = 1 / f_outer
    t = (np.arange(n) + 0.5) * period / n
    slot = 1 / (2 * f_inner)
    k = np.floor(t / slot).astype(int)
    since = t - k * slot
    per = int(round(f_inner / f_outer)) * 2
    outer_edge = (k % (per // 2)) == 0
    signal = g0 * vs * np.where(outer_edge, 1.0, 1 - 2 * np.exp(-since / tau_inner))
    offset = g_chop * vos_cal * np.where(k < per // 2, 1.0, -1.0)
    raw = signal + offset
    # output pole: periodic solution of a first-order lag through the FFT
    spec = fft.rfft(raw) / n
    f = fft.rfftfreq(n, period / n)
    out = spec / (1 + 2j * np.pi * f * tau_load)
    return t, raw, f, out


def ripple(model_run, out):
    par = model_figures(model_run, 27.0)
    g_db, = [bench.need(par, "gain_model_db")]
    g_chop = 10 ** (g_db / 20)
    g0 = 10 ** (bench.need(par, "gain_dc_model_db") / 20)
    tau = bench.need(par, "tau_inner_ns") * 1e-9
    r_o_half = (bench.need(par, "ro_p_ohm") + bench.need(par, "ro_n_ohm")) / 2
    tau_load = r_o_half * 2e-12
    lsb = bench.need(par, "lsb_model_mv") * 1e-3
    vs = tm.sensor_dvbe(27.0)
    rows, pairs = [], []
    for label, vos in (("half_lsb", lsb / 2), ("limit", 1e-3)):
        t, raw, f, spec = ripple_wave(g0, vs, tau, vos, g_chop, tau_load)
        amp = 2 * np.abs(spec)
        amp[0] = abs(spec[0])
        for fk, a in zip(f[:41], amp[:41]):
            rows.append([label, float(fk), float(a) * 1e3])
        mean = abs(spec[0])
        pairs += [(f"ripple_mean_{label}_mv", float(mean) * 1e3),
                  (f"ripple_25k_{label}_mv", float(amp[1]) * 1e3),
                  (f"ripple_100k_{label}_mv", float(amp[4]) * 1e3),
                  (f"ripple_gain_check_{label}", float(mean) / (g_chop * vs))]
    write_csv(Path(out) / "ripple.csv", ["offset", "freq_hz", "amplitude_mv"], rows)
    summary(out, "ripple", pairs)


# ---- Mismatch: block decks under the kit's mismatch libraries ----------------------------

LIB = re.compile(r"^(\.lib\s+\S+\s+)(\S+)\s*$", re.IGNORECASE)


def mismatch_header(text, seed, temp):
    """The nominal corner header with the kit's *_mismatch sections and a seed."""
    out = []
    for line in text.splitlines():
        match = LIB.match(line)
        if match and not match.group(2).lower().startswith("dio"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        line = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", line)
        out.append(line)
    text = "\n".join(out) + "\n"
    if "_mismatch" not in text or f"seed={seed}" not in text:
        raise RecordError("the header has no .lib sections or no seed to set")
    return text


def mismatch(model_run, out, seeds, inj_seeds):
    folder = run_folder(model_run, "model", 27.0)
    nominal = (folder / "header.spice").read_text()
    cells = (folder / "cells.spice").resolve()
    par = model_figures(model_run, 27.0)
    vdd = 3.3
    work = (Path(out) / "runs").resolve()
    work.mkdir(parents=True, exist_ok=True)
    vos = {t: [] for t in TEMPS}
    lsb = []
    for seed in range(1, seeds + 1):
        for t in TEMPS:
            hdr = work / f"header_{seed}_{t:g}.spice"
            hdr.write_text(mismatch_header(nominal, seed, t))
            net = bench.r_parameters(bench.run(work, f"r_{seed}_{t:g}",
                                               decks.r_deck(str(hdr), str(cells), t, vdd), 120))
            p = bench.dc_parameters(bench.run(work, f"dc_{seed}_{t:g}",
                                              decks.dc_deck(str(hdr), str(cells), t, vdd), 300),
                                    net["r_i"])
            vos[t].append(p["vos_pre"])
            if t == 27.0:
                lsb.append(p["lsb"])
    # A chopping run whose operating point fails is named and left out of
    # the residual's statistics; the count is printed with them.
    res, blk, failed = [], [], []
    g_chop = 10 ** (bench.need(par, "gain_model_db") / 20)
    for seed in range(1, inj_seeds + 1):
        hdr = str(work / f"header_{seed}_27.spice")
        try:
            inj = bench.inj_parameters(bench.run(work, f"inj_{seed}",
                                                 decks.inj_deck(hdr, str(cells), 27.0), 600))
            dem = bench.need(bench.run(work, f"dem_{seed}",
                                       decks.inj_deck(hdr, str(cells), 27.0, True), 600),
                             "vod_per")
        except bench.BenchError as err:
            print(f"# seed {seed} left out of the residual: {str(err).splitlines()[0]}",
                  file=sys.stderr)
            failed.append(seed)
            continue
        res.append(tm.residual_offset(inj["vy_per"], dem, g_chop))
        blk.append(inj["vod_per"] / g_chop)
    if len(res) < 3:
        raise RecordError(f"only {len(res)} chopping runs gave a residual")
    good = [s for s in range(1, inj_seeds + 1) if s not in failed]
    by_seed = {s: (r, b) for s, r, b in zip(good, res, blk)}
    rows = [[s + 1] + [vos[t][s] * 1e3 for t in TEMPS] + [lsb[s] * 1e3] +
            ([by_seed[s + 1][0] * 1e6, by_seed[s + 1][1] * 1e6] if s + 1 in by_seed
             else ["failed" if s + 1 in failed else "", ""]) for s in range(seeds)]
    write_csv(Path(out) / "mismatch_seeds.csv",
              ["seed", "vos_m40_mv", "vos_27_mv", "vos_125_mv", "lsb_mv", "vos_res_uv",
               "vos_res_block_uv"], rows)
    # ---- population of the model: offsets joint over temperature ----
    draws = 100000
    rng = np.random.default_rng(2026)
    x = np.array([vos[t] for t in TEMPS])
    pop = rng.multivariate_normal(x.mean(axis=1), np.cov(x), size=draws)
    lsb_pop = rng.normal(np.mean(lsb), np.std(lsb, ddof=1), size=draws)
    g_held = 10 ** (bench.need(par, "gain_held_db") / 20)
    cmp_pop = rng.normal(0, CMP_SIGMA_AT_CMP / g_held, size=draws)
    half = bench.need(par, "half_step_lsb")
    cal = np.empty(draws)
    hot = np.empty(draws)
    for i in range(draws):
        cal[i], _ = tm.calibrated_offset(pop[i, 1], lsb_pop[i], half, cmp_pop[i])
        _, code = tm.calibrated_offset(pop[i, 0], lsb_pop[i], half, cmp_pop[i])
        hot[i], _ = tm.calibrated_offset(pop[i, 2], lsb_pop[i], half, code=code)
    res = np.array(res)
    res_pop = rng.normal(res.mean(), res.std(ddof=1), size=draws)
    np.savez_compressed(Path(out) / "mismatch_population.npz", cal=cal, hot=hot, res=res_pop)
    pairs = [("seeds", seeds), ("inj_seeds", inj_seeds), ("inj_failed", len(failed)),
             ("draws", draws),
             ("vos_pre_sigma_mv", float(np.std(x[1], ddof=1)) * 1e3),
             ("vos_pre_mean_mv", float(np.mean(x[1])) * 1e3),
             ("vos_drift_sigma_mv", float(np.std(x[2] - x[0], ddof=1)) * 1e3),
             ("vos_res_mean_uv", float(res.mean()) * 1e6),
             ("vos_res_sigma_uv", float(res.std(ddof=1)) * 1e6),
             ("vos_res_block_mean_uv", float(np.mean(blk)) * 1e6),
             ("vos_res_block_max_uv", float(np.max(np.abs(blk))) * 1e6),
             ("vos_res_seed_max_uv", float(np.max(np.abs(res))) * 1e6),
             ("vos_cal_p999_mv", float(np.quantile(abs(cal), 0.999)) * 1e3),
             ("vos_cal_max_mv", float(abs(cal).max()) * 1e3),
             ("vos_cal_over_limit", float(np.mean(abs(cal) > CONVEYOR_LIMIT_MV * 1e-3))),
             ("vos_hot_p999_mv", float(np.quantile(abs(hot), 0.999)) * 1e3),
             ("vos_hot_over_limit", float(np.mean(abs(hot) > CONVEYOR_LIMIT_MV * 1e-3))),
             ("vos_res_p999_uv", float(np.quantile(abs(res_pop), 0.999)) * 1e6),
             ("vos_res_over_limit", float(np.mean(abs(res_pop) > RESIDUAL_LIMIT_UV * 1e-6)))]
    summary(out, "mismatch", pairs)


def spice_init(work):
    """ngspice's init outside signoff: one thread and the kit's compiled models."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder = Path(work) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi",
                                                 "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["drift", "ripple", "mismatch"])
    parser.add_argument("paths", nargs="+")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--inj-seeds", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        Path(args.paths[-1]).mkdir(parents=True, exist_ok=True)
        spice_init(args.paths[-1])
        if args.record == "drift":
            drift(*args.paths)
        elif args.record == "ripple":
            ripple(*args.paths)
        else:
            mismatch(*args.paths, args.seeds, args.inj_seeds)
    except (RecordError, bench.BenchError, tm.ModelError, OSError, TypeError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
