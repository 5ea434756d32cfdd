# ============================================================================
# test_dsm.py : known answers through the dsm bench's decoding
# ============================================================================
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dsm  # noqa: E402

VDDD = 1.2
VBG = 1.2
FS = dsm.FS_PER_VBG * VBG


def ideal_loop(mu, n):
    """Bit-true loop of the plan in exact fractions: bits and 4 v2[N]."""
    u = Fraction(mu)
    v1 = v2 = Fraction(0)
    bits = []
    for m in range(n):
        y = 0 if m == 0 else int(v2 > 0)
        bits.append(y)
        v1, v2 = v1 + (u - y) / 2, v2 + (v1 - y) / 2
    return bits, 4 * v2


def waves(levels, flip_first=False):
    """Bit copy, v2, input and vbg on a 1 ns grid, frames as the bench runs them."""
    starts = dsm.frame_starts()
    t_end = starts[-1] + (dsm.N + 1) * 1e-6
    time = np.arange(0, t_end, 1e-9)
    bit = np.zeros_like(time)
    v2d = np.zeros_like(time)
    xd = np.zeros_like(time)
    for k, (start, mu) in enumerate(zip(starts, levels)):
        bits, residue = ideal_loop(mu, dsm.N)
        if flip_first and k == 0:
            bits[0] = 1
        for m, y in enumerate(bits):
            span = (time >= start + m * 1e-6 + 10e-9) & (time < start + (m + 1) * 1e-6 + 10e-9)
            bit[span] = VDDD * y
        # the residue in volts: 4 v2 of the plan is v2 / (A1 A2 FS)
        end = (time >= start + dsm.N * 1e-6 - 0.2e-6) & (time < start + dsm.N * 1e-6 + 0.2e-6)
        v2d[end] = float(residue) * dsm.A1 * dsm.A2 * FS
        frame = (time >= start) & (time < start + dsm.N * 1e-6 + 1e-6)
        xd[frame] = float(mu) * FS
    return time, bit, v2d, xd, np.full_like(time, VBG)


def decode_all(levels, **kw):
    time, bit, v2d, xd, vbg = waves(levels, **kw)
    return [dsm.decode(time, bit, v2d, xd, vbg, start, dsm.N, VDDD) for start in dsm.frame_starts()]


@pytest.mark.parametrize("mu", ["0.42", "0.5", "0.79"])
def test_identity_gives_mu_exactly(mu):
    frames = decode_all([Fraction(mu), Fraction("0.6")])
    bits, residue = ideal_loop(Fraction(mu), dsm.N)
    assert frames[0]["result"] == sum((dsm.N + 1 - m) * y for m, y in enumerate(bits))
    assert frames[0]["mu"] == pytest.approx(float(mu), abs=1e-12)
    # without the residue the result alone is off, where the residue is not 0
    alone = frames[0]["result"] / (dsm.N * (dsm.N - 1) / 2)
    assert (alone == pytest.approx(float(mu), abs=1e-9)) == (residue == 0)


def test_ideal_line_has_no_ratio_error_or_offset():
    ratio, offset = dsm.line(decode_all([Fraction("0.42"), Fraction("0.79")]))
    assert ratio == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(0, abs=1e-6)


def test_frames_in_either_order_give_the_same_line():
    first = dsm.line(decode_all([Fraction("0.42"), Fraction("0.79")]))
    second = dsm.line(decode_all([Fraction("0.79"), Fraction("0.42")]))
    assert first[0] == pytest.approx(second[0], abs=1e-9)
    assert first[1] == pytest.approx(second[1], abs=1e-6)


def test_input_read_high_by_one_percent_is_a_ratio_error():
    frames = decode_all([Fraction("0.42"), Fraction("0.79")])
    for frame in frames:
        frame["x"] *= 1.01
    ratio, offset = dsm.line(frames)
    assert ratio == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-6)
    assert offset == pytest.approx(0, abs=1e-6)


def test_input_read_high_is_a_negative_offset_at_the_sensor():
    frames = decode_all([Fraction("0.42"), Fraction("0.79")])
    for frame in frames:
        frame["x"] += 100e-6
    ratio, offset = dsm.line(frames)
    # mu reads 100 uV less than the input: -5 uV through the gain of 20
    assert offset == pytest.approx(-5.0, abs=1e-6)
    assert ratio == pytest.approx(0, abs=1e-9)


def test_twice_the_residue_is_caught():
    frames = decode_all([Fraction("0.42"), Fraction("0.79")])
    right = frames[0]["mu"]
    wrong = (frames[0]["result"] + 2 * frames[0]["v2"] / (dsm.A1 * dsm.A2 * frames[0]["fs"])) \
        / (dsm.N * (dsm.N - 1) / 2)
    assert abs(wrong - right) > 1e-5


def test_first_bit_set_fails():
    with pytest.raises(dsm.BenchError):
        decode_all([Fraction("0.42"), Fraction("0.79")], flip_first=True)


def test_same_input_in_both_frames_fails():
    with pytest.raises(dsm.BenchError):
        dsm.line(decode_all([Fraction("0.5"), Fraction("0.5")]))


def test_instant_outside_the_run_fails():
    time, bit, v2d, xd, vbg = waves([Fraction("0.42"), Fraction("0.79")])
    short = time < 300e-6
    with pytest.raises(dsm.BenchError):
        dsm.decode(time[short], bit[short], v2d[short], xd[short], vbg[short],
                   dsm.frame_starts()[1], dsm.N, VDDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dsm.BenchError):
        dsm.read_columns(tmp_path / "none.txt", 4)


@pytest.mark.parametrize("text", ["0 1 0 2 0 3 0 4\n" * 200 + "0 1 0 2 zero 3 0 4\n",
                                  "0 1 0 2 0 3\n" * 200,
                                  "0 1 0 2 0 3 0 4\n" * 20])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(dsm.BenchError):
        dsm.read_columns(path, 4)
