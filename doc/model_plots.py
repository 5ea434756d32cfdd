# ============================================================================
# model_plots.py : plots of the model's long records for doc/model.md
# ============================================================================
"""python3 doc/model_plots.py drift|ripple|mismatch RECORD_DIR OUT.png"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def column(table, key):
    return np.array([float(r[key]) for r in table if r[key] != ""])


def drift(folder, ax):
    model = rows(Path(folder) / "drift.csv")
    tran = rows(Path(folder) / "drift_tran.csv")
    t = column(model, "temp_c")
    ax.plot(t, column(model, "vos_cal_mv"), label="model, searched at T")
    ax.plot(t, column(model, "vos_held_m40_mv"), "--", label="model, code of -40 C held")
    ax.plot(column(tran, "temp_c"), column(tran, "vos_cal_mv"), "o",
            label="transistors (chan), |value|")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("conveyor offset after cal (mV)")
    right = ax.twinx()
    right.plot(t, column(model, "vos_res_uv"), "r:", label="residual, model (uV)")
    right.plot(t, column(model, "vos_res_block_uv"), "m-.", label="residual, charge run's output (uV)")
    right.plot(column(tran, "temp_c"), column(tran, "vos_res_signed_uv"), "rs",
               label="residual, transistors (uV)")
    right.set_ylabel("residual offset (uV)", color="r")
    ax.legend(loc="upper left", fontsize=7)
    right.legend(loc="lower right", fontsize=7)


def ripple(folder, ax):
    table = rows(Path(folder) / "ripple.csv")
    for label, marker in (("half_lsb", "o"), ("limit", "x")):
        sel = [r for r in table if r["offset"] == label]
        f = column(sel, "freq_hz")[1:] / 1e3
        a = column(sel, "amplitude_mv")[1:]
        ax.semilogy(f, np.maximum(a, 1e-6), marker, ls="none",
                    label={"half_lsb": "offset LSB/2 after cal", "limit": "offset 1 mV"}[label])
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("output amplitude (mV)")
    ax.legend(fontsize=7)


def mismatch(folder, ax):
    data = np.load(Path(folder) / "mismatch_population.npz")
    ax.hist(abs(data["cal"]) * 1e3, bins=80, histtype="step", label="|conveyor offset|, cal at 27 C")
    ax.hist(abs(data["hot"]) * 1e3, bins=80, histtype="step", label="|conveyor offset| at 125 C, code of -40 C")
    ax.axvline(1.0, color="k", ls="--", lw=1)
    ax.set_xlabel("mV (limit 1 mV dashed)")
    ax.set_ylabel("count")
    inset = ax.inset_axes([0.55, 0.35, 0.42, 0.4])
    inset.hist(abs(data["res"]) * 1e6, bins=60, color="r", histtype="step")
    inset.set_xlabel("|residual| (uV, limit 20)", fontsize=7)
    inset.tick_params(labelsize=6)
    ax.legend(fontsize=7, loc="upper right")


def main(argv):
    kind, folder, out = argv
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    {"drift": drift, "ripple": ripple, "mismatch": mismatch}[kind](folder, ax)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
