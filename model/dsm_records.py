# ============================================================================
# dsm_records.py : long records of the converter's model, outside CI
# ============================================================================
"""Long records of model/dsm_model.py, fed by block runs.

    python3 model/dsm_records.py inl   BLOCKS DOC
    python3 model/dsm_records.py noise BLOCKS DOC
    python3 model/dsm_records.py temp  BLOCKS DOC

BLOCKS is the folder `make dsm-blocks` fills (build/dsm): signoff run
folders dsmota_CORNER (dsmota at six temperatures), comparator_tt (six
mismatch samples) and, for temp, gain_CORNER (the channel's gain at six
temperatures). Each record writes its CSV and NPZ into BLOCKS/RECORD/,
prints a summary, and replaces its own section of DOC (doc/dsm_records.md),
which says how it was made. A block run that is missing or unreadable is
recorded as a failure in the section and the record goes on without it;
the exit status is 1 when anything failed.
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dsm_model as dm            # noqa: E402
from records import write_csv     # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
                    r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf|-inf)\s*$")
CORNERS = ("tt", "slow", "fast")
TEMPS = (-40.0, 0.0, 27.0, 60.0, 90.0, 125.0)
INL_TEMPS = (-40.0, 27.0, 125.0)
FRAMES = (160, 640, 2560)
X_LO, X_HI = 0.80, 1.52            # channel output range of the dsm bench, V
INL_LEVELS = 2000
NOISE_FRAMES = (40, 80, 160, 320, 640, 1280, 2560)
NOISE_LEVELS = 11
NOISE_DRAWS = 300
TEMP_DRAWS = 400
SEED = 20261225
T_TRIM = 27.0
SENSOR_GAIN = 20.0
# dVbe = ln(8) k T / q of benches/sensor.inc
DVBE_PER_K = math.log(8) * 8.617333e-5


class RecordError(RuntimeError):
    pass


# ---- Reading signoff run folders ------------------------------------------------------

def parse(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def block_folder(run, bench, corner, temp=None, sample=None):
    """spec/BENCH/CORNER_temp_T, CORNER_sample_K or CORNER under a signoff run."""
    base = Path(run) / "spec" / bench
    if sample is not None:
        folder = base / f"{corner}_sample_{sample}"
        if folder.is_dir():
            return folder
    elif temp is not None:
        prefix = f"{corner}_temp_"
        for folder in sorted(base.glob(prefix + "*")):
            try:
                if abs(float(folder.name[len(prefix):]) - temp) < 1e-9:
                    return folder
            except ValueError:
                continue
    elif (base / corner).is_dir():
        return base / corner
    where = f" at {temp:g} C" if temp is not None else f" sample {sample}" if sample else ""
    raise RecordError(f"no run of {bench} at {corner}{where} under {base}")


def block_figures(run, bench, corner, temp=None, sample=None):
    """The `name = number` lines of one run's run.log; none or no file raises."""
    path = block_folder(run, bench, corner, temp, sample) / "run.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = parse(path.read_text())
    if not values:
        raise RecordError(f"{path} holds no figure")
    return values


def comparator_offsets(blocks, failures):
    """Offsets (V) of the comparator's mismatch samples at tt."""
    run = Path(blocks) / "comparator_tt"
    offsets = []
    for k in range(1, 100):
        try:
            folder = block_folder(run, "comparator", "tt", sample=k)
        except RecordError:
            break
        try:
            values = block_figures(run, "comparator", "tt", sample=k)
            offsets.append(dm.comparator_offset(values))
        except (RecordError, dm.ModelError) as err:
            failures.append(f"comparator sample {k} ({folder}): {err}")
    if not offsets:
        failures.append(f"comparator: no mismatch sample read under {run}")
    return offsets


def worst_offset(offsets):
    return max(offsets, key=abs) if offsets else 0.0


def corner_params(blocks, corner, temp, vos, failures, noise=False):
    """Params at one corner and temperature from its dsmota run, or None (recorded)."""
    run = Path(blocks) / f"dsmota_{corner}"
    try:
        ota = block_figures(run, "dsmota", corner, temp)
        par = dm.params_from_figures(ota, {"offset_mv": vos * 1e3},
                                     temp if noise else None)
        return par, ota
    except (RecordError, dm.ModelError) as err:
        failures.append(f"dsmota {corner} at {temp:g} C: {err}")
        return None, None


# ---- Output -----------------------------------------------------------------------------



def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def provenance(target, command, blocks, benches):
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "model", "tests", "Makefile", "rtl", "benches")
    state = f"commit {commit}" + (" with uncommitted changes in model, tests, Makefile, "
                                  "rtl or benches" if dirty else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = []
    for name in benches:
        folder = Path(blocks) / name
        if folder.is_dir():
            stamp = datetime.datetime.fromtimestamp(folder.stat().st_mtime, datetime.timezone.utc)
            runs.append(f"`{folder}` ({stamp:%Y-%m-%d %H:%M} UTC)")
        else:
            runs.append(f"`{folder}` (missing)")
    return (f"Run: `{target}`, which ran `{command}`, on {date}, {state}. Block runs read: "
            + ", ".join(runs) + ".")


HEADER = """# Converter model: long records

Generated file: each section is written by `model/dsm_records.py` (the make
targets `dsm-inl`, `dsm-noise` and `dsm-temp`, outside CI) and replaced when
its target runs again; do not edit by hand. The model is
`model/dsm_model.py`; its plots are drawn by `doc/dsm_plots.py` from the
records' files in build/dsm. Each section names the command, date and commit
of its run and the block runs it read, and lists what failed.
"""


def write_section(doc, name, text):
    """Replace the section between <!-- NAME begin/end --> in DOC (made if absent)."""
    doc = Path(doc)
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    body = doc.read_text() if doc.is_file() else HEADER
    block = f"{begin}\n{text.rstrip()}\n{end}"
    if begin in body and end in body:
        head, rest = body.split(begin, 1)
        body = head + block + rest.split(end, 1)[1]
    else:
        body = body.rstrip() + "\n\n" + block + "\n"
    order = ["dsm-inl", "dsm-noise", "dsm-temp"]
    sections = {}
    for key in order:
        b, e = f"<!-- {key} begin -->", f"<!-- {key} end -->"
        if b in body and e in body:
            sections[key] = b + body.split(b, 1)[1].split(e, 1)[0] + e
    doc.write_text(HEADER + "\n" + "\n\n".join(sections[k] for k in order if k in sections) + "\n")


def failure_lines(failures):
    if not failures:
        return "Failures: none.\n"
    return "Failures (recorded, the record went on without them):\n\n" + \
        "\n".join(f"- {f}" for f in failures) + "\n"


def finish_section(doc, name, lines, alt, failures):
    """Close a record with its plot and failures, write it into DOC and print it.

    Returns the record's exit status: 1 when anything failed."""
    lines = lines + ["", f"![{alt}]({name.replace('-', '_')}.png)", "", failure_lines(failures)]
    write_section(doc, name, "\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


# ---- INL over 2,000 levels ---------------------------------------------------------------

def line_fit(u, mu):
    """Least-squares line mu = a + b u; returns a, b and the residual."""
    b, a = np.polyfit(u, mu, 1)
    return a, b, mu - (a + b * u)


def inl_one(u, n, par):
    frame = dm.convert(u, n, par)
    div = dm.divisor(n)
    _, _, res_q = line_fit(u, frame["mu"])
    a, b, res_r = line_fit(u, frame["mu_res"])
    err = frame["mu_res"] - u
    return dict(frame=frame, inl_lsb=float(np.max(np.abs(res_q))) * div,
                inl_ppm=float(np.max(np.abs(res_q))) * 1e6,
                inl_res_ppm=float(np.max(np.abs(res_r))) * 1e6,
                gain_ppm=(b - 1) * 1e6, offset_ppm=a * 1e6,
                err_ppm=float(np.max(np.abs(err))) * 1e6,
                flagged=int(np.sum(frame["range_err"])), run=int(frame["run"].max()))


def record_inl(blocks, doc, target, command):
    out = Path(blocks) / "inl"
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    offsets = comparator_offsets(blocks, failures)
    vos = worst_offset(offsets)
    x = np.linspace(X_LO, X_HI, INL_LEVELS)
    u = dm.u_of_x(x)
    rows, curves = [], {"x": x}
    for n in FRAMES:
        ideal = inl_one(u, n, dm.IDEAL)
        rows.append(["ideal", "", n, ideal["inl_lsb"], ideal["inl_ppm"], ideal["inl_res_ppm"],
                     ideal["gain_ppm"], ideal["offset_ppm"], ideal["err_ppm"], ideal["flagged"],
                     ideal["run"]])
        curves[f"ideal_{n}_mu"] = ideal["frame"]["mu"] - u
    for corner in CORNERS:
        for temp in INL_TEMPS:
            par, _ = corner_params(blocks, corner, temp, vos, failures)
            if par is None:
                continue
            for n in FRAMES:
                got = inl_one(u, n, par)
                rows.append([corner, temp, n, got["inl_lsb"], got["inl_ppm"], got["inl_res_ppm"],
                             got["gain_ppm"], got["offset_ppm"], got["err_ppm"], got["flagged"],
                             got["run"]])
                curves[f"{corner}_{temp:g}_{n}_mu"] = got["frame"]["mu"] - u
                curves[f"{corner}_{temp:g}_{n}_mu_res"] = got["frame"]["mu_res"] - u
                if got["flagged"]:
                    failures.append(f"{corner} {temp:g} C N = {n}: {got['flagged']} of "
                                    f"{INL_LEVELS} levels flagged out of range")
    header = ["corner", "temp_c", "n", "inl_lsb", "inl_ppm", "inl_res_ppm", "gain_ppm",
              "offset_ppm", "err_ppm", "flagged", "longest_run"]
    write_csv(out / "inl.csv", header, rows)
    np.savez(out / "inl_curves.npz", **curves)

    lines = [f"## 1. INL over {INL_LEVELS:,} input levels", "",
             provenance(target, command, blocks, [f"dsmota_{c}" for c in CORNERS] + ["comparator_tt"]), "",
             f"{INL_LEVELS:,} channel outputs x evenly from {X_LO:.2f} to {X_HI:.2f} V "
             f"(u = x Cs1/(Cr1 vbg) = {dm.u_of_x(X_LO):.4f} to {dm.u_of_x(X_HI):.4f}), one "
             "noise-free frame each, at each N. The OTA's gain at rest and with its outputs "
             "apart and its loop's unity-gain frequency come from dsmota at the corner and "
             "temperature; the comparator's offset is the worst of its six mismatch samples at "
             f"tt ({vos * 1e3:+.3f} mV; the six: "
             + ", ".join(f"{v * 1e3:+.3f}" for v in offsets) + " mV), used at every corner; "
             "capacitors at their unit counts with no mismatch.", "",
             "INL is the largest distance of mu = result/(N(N-1)/2) from its least-squares line "
             "over the levels, in LSB of the result (1/(N(N-1)/2)) and in ppm of full scale; "
             "it is the quantization's. INL res and the gain and offset are those of mu with the "
             "residue 4 v2[N] added (as benches/dsm.py adds it), which takes the quantization "
             "out and leaves the loop's own error; error is the largest |mu_res - u|, the "
             "figure of the row adc_loop (benches/converter.toml). Flagged counts the levels whose frame the "
             "decimator would end with range_err.", "",
             "| corner | temp (C) | N | INL (LSB) | INL (ppm) | INL res (ppm) | gain (ppm) | "
             "offset (ppm) | error (ppm) | flagged | longest run |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append("| " + " | ".join([r[0], "" if r[1] == "" else f"{r[1]:g}", str(r[2]),
                                        f"{r[3]:.3f}", f"{r[4]:.2f}", f"{r[5]:.3f}",
                                        f"{r[6]:.2f}", f"{r[7]:.2f}", f"{r[8]:.2f}",
                                        str(r[9]), str(r[10])]) + " |")
    model_rows = [r for r in rows if r[0] != "ideal"]
    if model_rows:
        worst = max(model_rows, key=lambda r: r[8])
        lines += ["", f"Worst error with the residue: {worst[8]:.2f} ppm of full scale "
                  f"({worst[0]}, {worst[1]:g} C, N = {worst[2]}); worst INL with the residue "
                  f"{max(r[5] for r in model_rows):.3f} ppm. Gain, offset and INL with the residue "
                  "are the OTA's leak, 2 u c/A of u with c between Cs1/Ci1 and "
                  "(Cs1 + Cr1 + Cp1)/Ci1 and 1/A rising with the output's swing; the INL of "
                  "the result beyond it is its quantization. The comparator's offset moves "
                  "the result by -4 vos/S2 counts (S2 = 0.96 V) and not mu with the residue."]
    return finish_section(doc, "dsm-inl", lines, "INL", failures)


# ---- Conversion noise against N at 125 C ----------------------------------------------------

def record_noise(blocks, doc, target, command):
    out = Path(blocks) / "noise"
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    temp = 125.0
    offsets = comparator_offsets(blocks, failures)
    vos = worst_offset(offsets)
    par, _ = corner_params(blocks, "tt", temp, vos, failures, noise=True)
    rows = []
    if par is not None:
        x = np.linspace(X_LO, X_HI, NOISE_LEVELS)
        u = dm.u_of_x(x)
        grid = np.repeat(u[:, None], NOISE_DRAWS, axis=1)
        mu_125 = SENSOR_GAIN * DVBE_PER_K * (temp + dm.T_ZERO_K) / dm.full_scale()
        for k, n in enumerate(NOISE_FRAMES):
            rng = np.random.default_rng([SEED, n])
            frame = dm.convert(grid, n, par, rng=rng)
            quiet = dm.convert(u, n, replace(par, temp_k=None))
            div = dm.divisor(n)
            rms_result = float(np.sqrt(np.mean(np.var(frame["result"], axis=1))))
            rms_mu = rms_result / div
            rms_res = float(np.sqrt(np.mean(np.var(frame["mu_res"], axis=1))))
            predicted = float(np.sqrt(np.mean(dm.kt_c_sigma_mu(u, n, par) ** 2)))
            # rms of the reading against the noise-free frame: noise and its dither
            err_rms = float(np.sqrt(np.mean((frame["mu"] - quiet["mu"][:, None]) ** 2)))
            rows.append([n, rms_result, rms_mu * 1e6, rms_res * 1e6, predicted * 1e6,
                         1e6 / div, err_rms * 1e6,
                         rms_mu * (temp + dm.T_ZERO_K) / mu_125 * 1e3,
                         int(np.sum(frame["range_err"]))])
    header = ["n", "rms_result_lsb", "rms_mu_ppm", "rms_mu_res_ppm", "kt_c_predicted_ppm",
              "lsb_ppm", "rms_vs_quiet_ppm", "rms_temp_mk", "flagged"]
    write_csv(out / "noise.csv", header, rows)

    lines = ["## 2. Conversion noise against N at 125 C", "",
             provenance(target, command, blocks, ["dsmota_tt", "comparator_tt"]), "",
             f"The model at tt and 125 C (dsmota at 125 C, the comparator's worst sample) with "
             f"its seeded kT/C noise (numpy default_rng([{SEED}, N])): {NOISE_LEVELS} levels "
             f"from {X_LO:.2f} to {X_HI:.2f} V, {NOISE_DRAWS} frames each. rms result is the "
             "standard deviation of the result over the frames of one level (in counts of the "
             "result), squared, averaged over the levels and rooted; rms mu the same in ppm of "
             "full scale, rms mu res that of mu with the residue (no quantization), kT/C "
             "predicted the first integrator's sampled noise through the weights N - 1 - m "
             "(model/dsm_model.py kt_c_sigma_mu). LSB is 1/(N(N-1)/2). The temperature column "
             "refers rms mu to the sensor at 125 C through the nominal gain of 20 "
             "(dT = T dmu/mu). N = 160, 640 and 2560 are the logic's frames; the others are "
             "the model's alone.", "",
             "| N | rms result (LSB) | rms mu (ppm) | rms mu res (ppm) | kT/C predicted (ppm) | "
             "LSB (ppm) | rms against the noise-free frame (ppm) | rms at the sensor (mK) | "
             "flagged |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r[0]}{' (logic)' if r[0] in FRAMES else ''} | {r[1]:.3f} | "
                     f"{r[2]:.2f} | {r[3]:.2f} | {r[4]:.2f} | {r[5]:.2f} | {r[6]:.2f} | "
                     f"{r[7]:.2f} | {r[8]} |")
        if r[8]:
            failures.append(f"N = {r[0]}: {r[8]} noisy frames flagged out of range")
    if rows:
        # which sets the reading's spread: the noise, or the quantization's own
        # rms (one LSB over sqrt(12)) of a level that the noise does not dither
        by_noise = [r[0] for r in rows if r[3] > r[5] / math.sqrt(12)]
        lines += ["", f"rms mu with the residue follows the kT/C prediction within "
                  f"{max(abs(r[3] / r[4] - 1) for r in rows) * 100:.0f}% at every N and falls "
                  f"as 1/sqrt(N), from {rows[0][3]:.1f} ppm at N = {rows[0][0]} to "
                  f"{rows[-1][3]:.1f} ppm at N = {rows[-1][0]}; one LSB falls as 2/N^2. "
                  "The result itself moves by "
                  + ", ".join(f"{r[1]:.2f}" for r in rows) + " counts rms at N = "
                  + ", ".join(str(r[0]) for r in rows) + ". The noise exceeds the "
                  "quantization's own rms (LSB/sqrt(12)) from N = "
                  f"{min(by_noise) if by_noise else 'none'} on; below, a frame's reading is "
                  "set by its quantization, which the noise partly dithers."]
    return finish_section(doc, "dsm-noise", lines, "noise", failures)


# ---- Temperature read after a one-point trim -------------------------------------------------

def record_temp(blocks, doc, target, command):
    out = Path(blocks) / "temp"
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    offsets = comparator_offsets(blocks, failures)
    vos = worst_offset(offsets)
    rows = []
    corners_done = []
    for corner in CORNERS:
        gain_run = Path(blocks) / f"gain_{corner}"
        if not gain_run.is_dir() and corner != "tt":
            continue          # other corners only where their gain run was made
        gains, params = {}, {}
        for temp in TEMPS:
            try:
                g_db = block_figures(gain_run, "gain", corner, temp)
                if "gain_db" not in g_db or not math.isfinite(g_db["gain_db"]):
                    raise RecordError("gain_db is missing or not finite")
                gains[temp] = 10 ** (g_db["gain_db"] / 20)
            except RecordError as err:
                failures.append(f"gain {corner} at {temp:g} C: {err}")
            par, _ = corner_params(blocks, corner, temp, vos, failures, noise=True)
            if par is not None:
                params[temp] = par
        temps = [t for t in TEMPS if t in gains and t in params]
        if T_TRIM not in temps:
            failures.append(f"{corner}: no gain or dsmota run at the trim temperature {T_TRIM:g} C")
            continue
        corners_done.append(corner)
        for n in FRAMES:
            quiet = {}
            for temp in temps:
                t_k = temp + dm.T_ZERO_K
                x = gains[temp] * DVBE_PER_K * t_k
                u = float(dm.u_of_x(x))
                frame = dm.convert(np.array([u]), n, replace(params[temp], temp_k=None))
                noisy = dm.convert(np.full(TEMP_DRAWS, u), n, params[temp],
                                   rng=np.random.default_rng([SEED, n, int(temp) + 100]))
                quiet[temp] = dict(u=u, x=x, mu=float(frame["mu"][0]),
                                   mu_res=float(frame["mu_res"][0]),
                                   sigma=float(np.std(noisy["mu"])),
                                   flagged=int(np.sum(noisy["range_err"])) + int(frame["range_err"][0]))
            trim = quiet[T_TRIM]
            for temp in temps:
                q = quiet[temp]
                t_k = temp + dm.T_ZERO_K
                read_k = q["mu"] * (T_TRIM + dm.T_ZERO_K) / trim["mu"]
                raw_c = q["mu"] * dm.full_scale() / (SENSOR_GAIN * DVBE_PER_K) - dm.T_ZERO_K
                gain_term = t_k * (gains[temp] / gains[T_TRIM] - 1)
                conv_term = t_k * ((q["mu_res"] / q["u"]) / (trim["mu_res"] / trim["u"]) - 1)
                quant_term = t_k * ((q["mu"] / q["mu_res"]) / (trim["mu"] / trim["mu_res"]) - 1)
                noise_rms = t_k * q["sigma"] / q["mu"]
                terms = {"channel gain": gain_term, "converter": conv_term,
                         "quantization": quant_term, "kT/C noise (rms)": noise_rms}
                dominant = max(terms, key=lambda k: abs(terms[k]))
                rows.append([corner, n, temp, q["x"], q["mu"], raw_c, read_k - t_k, gain_term,
                             conv_term, quant_term, noise_rms, dominant, q["flagged"]])
                if q["flagged"]:
                    failures.append(f"{corner} N = {n} at {temp:g} C: {q['flagged']} frames "
                                    "flagged out of range")
    header = ["corner", "n", "temp_c", "x_v", "mu", "raw_read_c", "err_trim_k", "gain_k",
              "converter_k", "quant_k", "noise_rms_k", "dominant", "flagged"]
    write_csv(out / "temp.csv", header, rows)

    lines = ["## 3. Temperature read after a one-point trim at 27 C", "",
             provenance(target, command, blocks, [f"gain_{c}" for c in CORNERS]
                        + [f"dsmota_{c}" for c in CORNERS] + ["comparator_tt"]), "",
             "The sensor's dVbe = ln(8) kT/q (benches/sensor.inc) times the channel's chopped "
             "gain read by benches/gain.sp at each temperature (signoff sim signoff/tsia.toml "
             "gain --at temp=-40,0,27,60,90,125) is the converter's input; the model converts "
             "it with the OTA's figures of dsmota at that corner and temperature, the "
             "comparator's worst sample and seeded kT/C noise. vbg is the benches' ideal "
             "1.2 V: its drift is not in this record. The trim scales the reading so that the "
             "noise-free frame at 27 C reads 27 C: T = mu (300.15 K / mu(27 C)). Raw is the "
             "reading with the nominal gain of 20 and no trim (benches/convert.meas's "
             "temp_read_c). The error after trim splits into the channel's gain drift "
             "T (G(T)/G(27) - 1), the converter's own error (leak, with the residue) and the "
             "quantization of the frame, each against its value at 27 C, beside the rms of one "
             f"frame's kT/C noise ({TEMP_DRAWS} seeded frames); the dominant one is the "
             "largest of the four.", ""]
    if corners_done:
        lines += ["| corner | N | temp (C) | x (V) | mu | raw read (C) | error after trim (K) | "
                  "channel gain (K) | converter (K) | quantization (K) | noise rms (K) | "
                  "dominant |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            lines.append(f"| {r[0]} | {r[1]} | {r[2]:g} | {r[3]:.5f} | {r[4]:.6f} | "
                         f"{r[5]:.3f} | {r[6]:+.4f} | {r[7]:+.4f} | {r[8]:+.5f} | "
                         f"{r[9]:+.4f} | {r[10]:.4f} | {r[11]} |")
        lines += ["", "Dominant source by temperature (N = " + ", ".join(map(str, FRAMES))
                  + " where they differ):", ""]
        for corner in corners_done:
            parts = []
            for temp in TEMPS:
                doms = [r[11] for r in rows if r[0] == corner and r[2] == temp]
                if not doms:
                    continue
                text = doms[0] if len(set(doms)) == 1 else ", ".join(doms)
                parts.append(f"{temp:g} C {text}")
            lines.append(f"- {corner}: " + "; ".join(parts) + ".")
        worst = max(rows, key=lambda r: abs(r[6]))
        lines += ["", f"Largest error after trim: {worst[6]:+.3f} K ({worst[0]}, N = {worst[1]}, "
                  f"{worst[2]:g} C), where {worst[11]} dominates."]
    return finish_section(doc, "dsm-temp", lines, "temperature read", failures)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["inl", "noise", "temp"])
    parser.add_argument("blocks")
    parser.add_argument("doc")
    parser.add_argument("--target", help="the make command that ran this, for the record")
    args = parser.parse_args(argv)
    plain = [a for a in argv if not a.startswith("--target")]
    if args.target is not None and args.target in plain:
        plain.remove(args.target)
    command = "python3 model/dsm_records.py " + " ".join(plain)
    target = args.target or f"make dsm-{args.record}"
    try:
        return {"inl": record_inl, "noise": record_noise, "temp": record_temp}[args.record](
            args.blocks, args.doc, target, command)
    except (RecordError, dm.ModelError, OSError) as err:
        print(f"dsm_records: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
