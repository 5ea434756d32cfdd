#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet curves from the plot runs
# ============================================================================
"""Draw the datasheet's curves into doc/ from the runs of `make plots`.

    python3 doc/plots.py RUNS CI_VALUES

RUNS is the folder that `make plots` fills (build/plots), CI_VALUES the
spec/values.csv of the sign-off run whose figures the datasheet quotes.
Every PNG carries the name of this script in its metadata.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "C0o-", "slow": "C1s-", "fast": "C3^-"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
META = {"Software": "doc/plots.py (make plots)"}


class PlotError(RuntimeError):
    pass


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=90, metadata=META)
    plt.close(fig)
    print(f"plots: wrote doc/{name}")


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value)."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = [(r["row"], r["where"], float(r["value"])) for r in csv.DictReader(handle)]
    if not rows:
        raise PlotError(f"{path} holds no row")
    return rows


def read_log(path):
    """Figures printed as 'name = number' in one run.log."""
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_logs(folder):
    logs = sorted(folder.glob("spec/*/*/run.log"))
    if not logs:
        raise PlotError(f"no run.log under {folder}")
    return logs


# ---- Gain over temperature ---------------------------------------------------

def gain_temp(runs):
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    for corner in CORNERS:
        points = []
        for log in run_logs(runs / f"gain_{corner}"):
            temp = re.search(r"temp_(-?\d+)", log.parent.name)
            figures = read_log(log)
            if not temp or "gain_db" not in figures:
                raise PlotError(f"{log}: no temperature or no gain_db")
            points.append((int(temp.group(1)), figures["gain_db"]))
        points.sort()
        ax.plot(*zip(*points), STYLE[corner], label=corner, markersize=4)
    ax.axhspan(25.5, 26.5, color="0.92", zorder=0, label="limit")
    ax.axhline(20 * np.log10(20), color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("chopped gain (dB)")
    ax.set_ylim(25.4, 26.6)
    ax.legend(fontsize=8, ncol=4, loc="upper center")
    ax.set_title("Gain, extracted core, gain bench", fontsize=9)
    save(fig, "fig_gain_temp.png")


# ---- Trim transfer ---------------------------------------------------------------

def trim_transfer(runs):
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    for corner in CORNERS:
        logs = run_logs(runs / f"trim_sweep_{corner}")
        figures = read_log(logs[0])
        codes = np.arange(64)
        try:
            corr = np.array([figures[f"corr_mv_{code}"] for code in codes])
        except KeyError as missing:
            raise PlotError(f"{logs[0]}: {missing} is not printed") from None
        ax.plot(codes, corr, STYLE[corner][:2], label=f"{corner} (LSB {figures['lsb_end_mv']:.3f} mV)",
                markersize=2.5)
    ax.axhline(0, color="0.5", lw=0.8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("input-referred correction (mV)")
    ax.legend(fontsize=8)
    ax.set_title("Trim DAC transfer, half element off, trim_sweep bench", fontsize=9)
    save(fig, "fig_trim_transfer.png")


# ---- Calibration transient -----------------------------------------------------------

def cal_transient(runs):
    files = sorted((runs / "cal_wave_tt").glob("spec/*/*/cal_wave.txt"))
    if not files:
        raise PlotError("cal_wave.txt is missing")
    data = np.loadtxt(files[0])
    if data.ndim != 2 or data.shape[1] != 24:
        raise PlotError(f"{files[0]}: expected 12 pairs of columns, got {data.shape}")
    time = data[:, 0] * 1e6
    column = {name: data[:, 2 * k + 1] for k, name in enumerate(
        ("vod", "cmp_q", "cal", "strobe", "th", "done", "t5", "t4", "t3", "t2", "t1", "t0"))}
    vddd = np.max(column["done"])
    bits = np.stack([column[f"t{b}"] > vddd / 2 for b in range(5, -1, -1)])
    code = sum(bits[k] * 2 ** (5 - k) for k in range(6))

    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(5.6, 5.0), sharex=True,
                                        gridspec_kw={"height_ratios": [2, 1.4, 2]})
    top.plot(time, column["vod"] * 1e3, lw=0.6)
    top.set_ylabel("outp - outn (mV)")
    top.set_ylim(-400, 1600)
    for k, name in enumerate(("cal", "strobe", "th", "cmp_q", "done")):
        mid.plot(time, (column[name] > vddd / 2) * 0.8 + 1.1 * k, lw=0.8)
        mid.text(-1, 1.1 * k + 0.2, name, ha="right", fontsize=7)
    mid.set_yticks([])
    low.step(time, code, where="post", lw=0.8)
    low.set_ylabel("trim code")
    low.set_xlabel("time (us); reset released at 12 us")
    top.set_title("Calibration from power-up, tt, cal_wave bench", fontsize=9)
    save(fig, "fig_cal_transient.png")


# ---- Noise, held and chopped ----------------------------------------------------

def noise(runs):
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    for corner in CORNERS:
        folders = sorted((runs / f"model_{corner}").glob("spec/model/*/"))
        if not folders:
            raise PlotError(f"no model run for {corner}")
        spectrum = np.loadtxt(folders[0] / "model_noise.txt")
        if spectrum.ndim != 2 or spectrum.shape[1] != 4:
            raise PlotError(f"{folders[0]}: model_noise.txt is not four columns")
        figures = read_log(folders[0] / "command.log")
        if "noise_chop_nv" not in figures:
            raise PlotError(f"{folders[0]}: noise_chop_nv is not printed")
        colour = STYLE[corner][:2]
        ax.loglog(spectrum[:, 2], spectrum[:, 3] * 1e9, colour[:2], lw=1,
                  label=f"{corner}, held")
        ax.axhline(figures["noise_chop_nv"], color=colour, ls="--", lw=0.9,
                   label=f"{corner}, chopped {figures['noise_chop_nv']:.1f}")
    ax.axhline(45, color="0.4", lw=0.8, ls=":")
    ax.text(12, 47, "limit at 10 kHz, held: 45", fontsize=7, color="0.3")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_ylim(10, 2000)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("Input noise at 125 C: .noise held, chopped model estimate", fontsize=9)
    save(fig, "fig_noise.png")


# ---- Offsets over the mismatch run --------------------------------------------------

def offsets(values):
    rows = read_values(values)
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    for k, corner in enumerate(CORNERS):
        res = [v for row, where, v in rows if row == "offset" and where.split()[0] == corner]
        pre = [v for row, where, v in rows if row == "conveyor_offset_pretrim" and where.split()[0] == corner]
        cal = [v for row, where, v in rows if row == "conveyor_offset" and where.split()[0] == corner]
        if not (res and pre and cal):
            raise PlotError(f"{values}: offset rows missing at {corner}")
        left.plot([k] * len(res), res, STYLE[corner][:3], markersize=5, ls="none")
        right.plot([k - 0.12] * len(pre), pre, "o", mfc="none", color=STYLE[corner][:2],
                   markersize=5)
        right.plot([k + 0.12] * len(cal), cal, STYLE[corner][:3], markersize=5, ls="none")
    left.axhline(20, color="0.4", ls=":", lw=0.8)
    left.set_yscale("log")
    left.set_ylim(0.05, 40)
    left.set_ylabel("residual input offset (uV)")
    left.set_title("after trim, chopped (limit 20)", fontsize=8)
    right.axhline(1, color="0.4", ls=":", lw=0.8)
    right.set_ylabel("conveyor input offset (mV)")
    right.set_title("held: before (open) and after trim", fontsize=8)
    for ax in (left, right):
        ax.set_xticks(range(3), CORNERS)
        ax.set_xlim(-0.6, 2.6)
    fig.suptitle("Mismatch run, 6 samples a corner, chan bench", fontsize=9)
    save(fig, "fig_offsets.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    runs, values = Path(argv[1]), Path(argv[2])
    try:
        gain_temp(runs)
        trim_transfer(runs)
        cal_transient(runs)
        noise(runs)
        offsets(values)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
