# ============================================================================
# dsm.py : modulator alone, two frames at the range ends
# ============================================================================
"""Command bench `dsm` of signoff/tsia.toml.

At the corner (and mismatch sample) that signoff sets, it writes one deck
into SIGNOFF_DIR: the modulator (ip/dsm.sp) fed through 25 kohm and 2 pF a
side, the reference through 1 kohm and 100 pF, conv and chop from sources
timed as the logic drives them, and two frames of N = 160 at 0.80 V and
1.52 V. ngspice writes the bit copy, v2 and the input at every time point;
the frames are decoded here as the decimator does, the residue 4 v2[N] of
the loop is added, and a line through the two points gives the ratio and
the offset. Any failed run, error line or missing column exits 1.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"(?i)\berror\b|no such vector|failed|not found|timestep too small")

# ---- Loop as built --------------------------------------------------------------
# Cr1/Cs1 = 8/5 sets FS = 1.6 vbg. The integrators' gains in units of FS are
# A1 = Cs1/Ci1 = 1/4 and A2 = Cs2/Ci2 = 1/2, so the residue v2[N] in volts
# counts v2 / (A1 A2 FS) in the loop's summed identity.
FS_PER_VBG = 1.6
A1 = 0.25
A2 = 0.5
N = 160
LEVELS = (0.80, 1.52)
FIRST = 20.5e-6            # cycle 0 of frame 1 starts on this clock rise
GAP = 10                   # idle cycles between frames, input settles
SENSOR_GAIN = 20.0


class BenchError(RuntimeError):
    pass


# ---- Frames -------------------------------------------------------------------------

def frame_starts():
    return [FIRST, FIRST + (N + GAP) * 1e-6]


def sample(time, wave, at):
    """Linear interpolation of a waveform at the given instants."""
    at = np.asarray(at, dtype=float)
    if at.min() < time[0] or at.max() > time[-1]:
        raise BenchError("a sampling instant lies outside the run")
    return np.interp(at, time, wave)


def decode(time, bit, v2d, xd, vbg, start, n, vddd):
    """One frame: result, mu with the residue, weighted input and FS.

    Bit y[m] is read 5 ns before the clock edge that begins cycle m + 1, as
    the logic samples it; y[0] must be 0 (conv clears the latch). v2[N] is
    read at the same point before cycle N. The input is weighted N - 1 - m
    at its sampling instants (the falling clock edge of cycle m, + 5 ns),
    which is what the loop sums.
    """
    m = np.arange(n)
    y = sample(time, bit, start + (m + 1) * 1e-6 - 5e-9) > vddd / 2
    if y[0]:
        raise BenchError(f"frame at {start * 1e6:.1f} us: y[0] is 1, conv did not clear the latch")
    result = int(np.sum((n + 1 - m) * y))
    div = n * (n - 1) / 2
    fs = FS_PER_VBG * float(np.mean(sample(time, vbg, start + m * 1e-6 + 0.5e-6)))
    v2n = float(sample(time, v2d, [start + n * 1e-6 - 5e-9])[0])
    x = sample(time, xd, start + m * 1e-6 + 0.5e-6 + 5e-9)
    x_ref = float(np.sum((n - 1 - m) * x) / div)
    mu = (result + v2n / (A1 * A2 * fs)) / div
    return dict(result=result, mu=mu, x=x_ref, fs=fs, v2=v2n)


def line(frames):
    """Ratio error (%) against 1/FS and the offset at the sensor (uV)."""
    (f1, f2) = frames
    if f2["x"] == f1["x"]:
        raise BenchError("both frames read the same input")
    slope = (f2["mu"] - f1["mu"]) / (f2["x"] - f1["x"])
    icpt = f1["mu"] - slope * f1["x"]
    fs = (f1["fs"] + f2["fs"]) / 2
    ratio_err = (slope * fs - 1) * 100
    offset_uv = icpt / slope / SENSOR_GAIN * 1e6
    return ratio_err, offset_uv


def read_columns(path, count):
    """wrdata output: pairs of time and value columns, all one time base."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for text in path.read_text().splitlines():
        parts = text.split()
        if not parts:
            continue
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise BenchError(f"{path.name}: unreadable line '{text.strip()}'") from None
        if len(values) != 2 * count:
            raise BenchError(f"{path.name}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 100:
        raise BenchError(f"{path.name}: only {len(rows)} points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path.name}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(count)]


# ---- Deck ----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


def deck(path_header, path_netlist, root):
    starts = frame_starts()
    t_stop = starts[-1] + (N + 1) * 1e-6
    edge = 1e-9
    # conv: high for cycle 0 of each frame, as the logic drives it; chop
    # 0 1 1 0 by quarters; both change 1 ns after the clock rise
    conv = [(0, 0)]
    for start in starts:
        conv += [(start + edge, 0), (start + 2 * edge, "{vddd}"),
                 (start + 1e-6 + edge, "{vddd}"), (start + 1e-6 + 2 * edge, 0)]
    chop = [(0, 0)]
    quarter = N // 4
    for start in starts:
        chop += [(start + quarter * 1e-6 + edge, 0), (start + quarter * 1e-6 + 2 * edge, "{vddd}"),
                 (start + 3 * quarter * 1e-6 + edge, "{vddd}"),
                 (start + 3 * quarter * 1e-6 + 2 * edge, 0)]
    # input: first level, then the second after frame 1's last sample
    t_switch = starts[0] + N * 1e-6 + 0.6e-6
    lo, hi = LEVELS
    xd = [(0, lo), (t_switch, lo), (t_switch + 10e-9, hi)]
    x_p = pwl([(t, f"{{vdd/2 + {v / 2}}}") for t, v in xd])
    x_n = pwl([(t, f"{{vdd/2 - {v / 2}}}") for t, v in xd])
    return "\n".join([
        "* dsm : modulator alone, two frames at the range ends",
        f".include {path_header}",
        f".include {path_netlist}",
        f".include {root}/ip/dsm.sp",
        ".options klu",
        "vvddc  vddc  0 pwl(0 0 10u {vdd})",
        "vvddd  vddd  0 pwl(0 0 10u {vddd})",
        "vvbg   vbg_s 0 pwl(0 0 10u 1.2)",
        "rvbg   vbg_s vbg 1k",
        "cvbg   vbg   0   100p",
        "* channel output through its source impedance",
        f"vxp    xps   0 {x_p}",
        f"vxn    xns   0 {x_n}",
        "rxp    xps   xp 25k",
        "rxn    xns   xn 25k",
        "cxp    xp    0  2p",
        "cxn    xn    0  2p",
        "* clock and the logic's outputs, 1 ns edges through 200 ohm",
        "vclk   clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)",
        f"vconv  conv_s 0 {pwl(conv)}",
        f"vchop  chop_s 0 {pwl(chop)}",
        "rclk   clk_s  clk  200",
        "rconv  conv_s conv 200",
        "rchop  chop_s chop 200",
        "xdsm   xp xn vbg clk conv chop bit vddc vddd 0 dsm",
        "cbit   bit   0  5f",
        ".control",
        "save v(bit) v(xdsm.v2p) v(xdsm.v2n) v(xp) v(xn) v(vbg)",
        f"tran 20n {t_stop:.9g} uic",
        "let v2d = v(xdsm.v2p) - v(xdsm.v2n)",
        "let xd = v(xp) - v(xn)",
        "wrdata dsm_waves.txt v(bit) v2d xd v(vbg)",
        ".endc",
        ".end", ""])


# ---- The bench --------------------------------------------------------------------------

def run(work, text, timeout=3000):
    path = Path(work) / "dsm.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s") from None
    log = proc.stdout + proc.stderr
    (Path(work) / "dsm.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exit {proc.returncode}\n{log[-1500:]}")
    bad = [text for text in log.splitlines() if ERRORS.search(text)]
    if bad:
        raise BenchError("; ".join(bad[:5]))


def figures(work, vddd):
    time, (bit, v2d, xd, vbg) = read_columns(Path(work) / "dsm_waves.txt", 4)
    frames = [decode(time, bit, v2d, xd, vbg, start, N, vddd) for start in frame_starts()]
    ratio_err, offset_uv = line(frames)
    out = []
    for k, frame in enumerate(frames, 1):
        out += [(f"result_{k}", frame["result"]), (f"mu_{k}", frame["mu"]),
                (f"x_{k}_v", frame["x"]), (f"residue_{k}_v", frame["v2"])]
    out += [("ratio_err_pct", ratio_err), ("offset_uv", abs(offset_uv)),
            ("offset_signed_uv", offset_uv)]
    return out


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        hdr = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as err:
        print(f"dsm: corner not set by signoff: {err}", file=sys.stderr)
        return 1
    try:
        run(work, deck(hdr, netlist, ROOT))
        out = figures(work, vddd)
    except (BenchError, OSError) as err:
        print(f"dsm: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        if not math.isfinite(value):
            print(f"dsm: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
