# ============================================================================
# dsm_plots.py : plots of the converter model's long records
# ============================================================================
"""python3 doc/dsm_plots.py inl|noise|temp BLOCKS OUT.png

BLOCKS is the folder the records wrote into (build/dsm: inl/, noise/,
temp/); the PNG carries this script's name in its metadata, as doc/plots.py's.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

META = {"Software": "doc/dsm_plots.py (make dsm-inl, dsm-noise, dsm-temp)"}
FRAMES = (160, 640, 2560)


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"dsm_plots: {path} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def inl(folder, fig):
    data = np.load(Path(folder) / "inl" / "inl_curves.npz")
    x = data["x"]
    top, bottom = fig.subplots(2, 1, sharex=True)
    for n in FRAMES:
        key = f"tt_27_{n}_mu"
        if key in data:
            div = n * (n - 1) / 2
            dev = data[key] - np.polyval(np.polyfit(x, data[key], 1), x)
            top.plot(x[::4], (dev * div)[::4], ".", ms=1, label=f"N = {n}")
    top.set_ylabel("INL of the result (LSB)")
    top.set_title("tt, 27 C: mu against its line (every fourth of the 2,000 levels)", fontsize=8)
    top.legend(fontsize=7, markerscale=6, loc="upper right")
    for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
        for temp, color in (("-40", "C0"), ("125", "C3")):
            key = f"{corner}_{temp}_160_mu_res"
            if key in data:
                bottom.plot(x, data[key] * 1e6, style, color=color, lw=1,
                            label=f"{corner} {temp} C")
    bottom.axhline(-50, color="k", lw=0.8, ls="--")
    bottom.set_ylabel("mu with residue - u (ppm)")
    bottom.set_xlabel("channel output x (V)")
    bottom.legend(fontsize=6, ncol=3, loc="lower left")
    bottom.set_title("N = 160, loop's own error (row adc_loop at most 50 ppm, dashed)", fontsize=8)


def noise(folder, fig):
    table = rows(Path(folder) / "noise" / "noise.csv")
    n = np.array([float(r["n"]) for r in table])
    ax = fig.subplots()
    for key, style, label in (("rms_mu_ppm", "o-", "rms of mu (result)"),
                              ("rms_mu_res_ppm", "s-", "rms of mu with residue"),
                              ("kt_c_predicted_ppm", "k--", "kT/C predicted"),
                              ("lsb_ppm", "C7:", "one LSB")):
        ax.loglog(n, [float(r[key]) for r in table], style, ms=4, lw=1, label=label)
    for f in FRAMES:
        ax.axvline(f, color="0.85", lw=3, zorder=0)
    ax.set_xlabel("frame length N (grey: the logic's frames)")
    ax.set_ylabel("ppm of full scale")
    ax.set_title("tt, 125 C, seeded kT/C noise", fontsize=8)
    ax.legend(fontsize=7)


def temp(folder, fig):
    table = [r for r in rows(Path(folder) / "temp" / "temp.csv") if r["corner"] == "tt"]
    ax = fig.subplots()
    for n, color in zip(FRAMES, ("C0", "C1", "C2")):
        sel = [r for r in table if int(r["n"]) == n]
        if not sel:
            continue
        t = np.array([float(r["temp_c"]) for r in sel])
        err = np.array([float(r["err_trim_k"]) for r in sel])
        sig = np.array([float(r["noise_rms_k"]) for r in sel])
        ax.plot(t, err, "o-", color=color, ms=4, label=f"error after trim, N = {n}")
        ax.fill_between(t, err - sig, err + sig, color=color, alpha=0.15)
    sel = [r for r in table if int(r["n"]) == FRAMES[-1]]
    if sel:
        t = np.array([float(r["temp_c"]) for r in sel])
        ax.plot(t, [float(r["gain_k"]) for r in sel], "k--", lw=1, label="channel gain drift alone")
        ax.plot(t, [float(r["converter_k"]) for r in sel], "k:", lw=1, label="converter leak alone")
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("reading - true (K)")
    ax.set_title("tt, one-point trim at 27 C (band: one frame's kT/C noise, rms)", fontsize=8)
    ax.legend(fontsize=7)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("inl", "noise", "temp"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, folder, out = argv
    fig = plt.figure(figsize=(6, 4.2 if kind == "inl" else 3.4), dpi=90)
    {"inl": inl, "noise": noise, "temp": temp}[kind](folder, fig)
    fig.tight_layout()
    fig.savefig(out, metadata=META)
    print(f"dsm_plots: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
