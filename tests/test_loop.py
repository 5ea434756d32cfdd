# ============================================================================
# test_loop.py : synthetic loops with loaded breaks through loop.meas
# ============================================================================
import math

import pytest

from spice import SpiceError, run_deck

DECK = "loop_known.sp"
ROUT, CL = 1e3, 2e-12
X_LOOPS = (".param a0p=1000  p1p=10k  p2p=10meg\n"
           ".param a0n=1000  p1n=10k  p2n=10meg\n"
           ".param kc=-0.5")
TRACK = ".param a0tp=500  p1tp=30k p2tp=20meg\n.param a0tn=100  p1tn=30k p2tn=5meg"
TRACK_SWAPPED = ".param a0tp=100  p1tp=30k p2tp=5meg\n.param a0tn=500  p1tn=30k p2tn=20meg"
CMFB = ".param a0c=200   p1c=20k  p2c=5meg"
BIAS = ".param a0b=300   p1b=3k   p2b=8meg"
LOAD = ".param rout=1k   cl=2p"


def load_pole(rout=ROUT, cl=CL):
    return 1 / (2 * math.pi * rout * cl)


def magnitude(a0, poles, f):
    return a0 / math.prod(math.sqrt(1 + (f / p) ** 2) for p in poles)


def margin(a0, *poles):
    """Phase margin of a0 / prod(1 + jf/p), by bisection for |L| = 1."""
    lo, hi = 1.0, 1e12
    for _ in range(300):
        f = math.sqrt(lo * hi)
        if magnitude(a0, poles, f) > 1:
            lo = f
        else:
            hi = f
    return 180 - sum(math.degrees(math.atan(f / p)) for p in poles)


def gain_db(a0, *poles, f=1):
    return 20 * math.log10(magnitude(a0, poles, f))


def x_params(a0p, a0n, kc):
    return (f".param a0p={a0p}  p1p=10k  p2p=10meg\n"
            f".param a0n={a0n}  p1n=10k  p2n=10meg\n"
            f".param kc={kc}")


# ---- The formula: the load at the break stays in the loop -----------------------------

def test_loaded_loop_reads_its_true_margin():
    # 20 pF behind 1 kohm puts a pole at 8 MHz, near the CMFB loop's crossing
    fig = run_deck(DECK, {LOAD: ".param rout=1k   cl=20p"})
    true = margin(200, 20e3, 5e6, load_pole(cl=20e-12))
    assert fig["pm_cm_deg"] == pytest.approx(true, abs=0.2)


def test_unloaded_break_misses_the_load():
    true = margin(200, 20e3, 5e6, load_pole(cl=20e-12))
    old = run_deck("loop_unloaded.sp")["pm_unloaded_deg"]
    assert old == pytest.approx(margin(200, 20e3, 5e6), abs=0.2)
    assert old - true > 10


# ---- X pair: common and differential drive, worst of both sides ---------------------------

@pytest.mark.parametrize("a0p, a0n, kc", [
    (1000, 1000, -0.5),     # differential mode (1500) worse than common mode (500)
    (1000, 1000, 0.5),      # common mode (1500) worse than differential mode (500)
    (1000, 300, 0),         # separate loops, plus side worse
    (300, 1000, 0),         # separate loops, minus side worse
])
def test_x_margin_is_worst_of_modes_and_sides(a0p, a0n, kc):
    fig = run_deck(DECK, {X_LOOPS: x_params(a0p, a0n, kc)})
    pl = load_pole()
    if kc:
        common, differential = [(1 + kc) * a0p], [(1 - kc) * a0p]
    else:
        common = differential = [a0p, a0n]
    expected = min(margin(a, 10e3, 10e6, pl) for a in common + differential)
    assert fig["pm_x_deg"] == pytest.approx(expected, abs=0.1)
    gain = min(gain_db(a, 10e3, 10e6, pl) for a in differential)
    assert fig["x_loop_gain_db"] == pytest.approx(gain, abs=0.01)


def test_x_loop_gain_comes_from_differential_drive():
    # common mode 1800, differential mode 200: the gain figure reads 200
    fig = run_deck(DECK, {X_LOOPS: x_params(1000, 1000, 0.8)})
    assert fig["x_loop_gain_db"] == pytest.approx(gain_db(200, 10e3, 10e6), abs=0.01)


# ---- Single loops ------------------------------------------------------------------------

def test_cmfb_margin_follows_its_poles():
    fig = run_deck(DECK, {CMFB: ".param a0c=50    p1c=20k  p2c=2meg"})
    assert fig["pm_cm_deg"] == pytest.approx(margin(50, 20e3, 2e6, load_pole()), abs=0.1)


def resonant_margins(a0, p1, p2, kr, fr, pl):
    """Margins at the first two falls of |T| through 1, T with a resonant path.

    The first is 180 deg plus the unwrapped phase; the second the phase's
    distance from -180 deg, as loop.meas reads them.
    """
    def loop(f):
        s = 2j * math.pi * f
        w0 = 2 * math.pi * fr
        main = a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
        path = kr / (1 + s / (5 * w0) + (s / w0) ** 2)
        return (main + path) / (1 + s / (2 * math.pi * pl))
    steps = 200000
    freqs = [10 ** (-2 + 11 * n / steps) for n in range(steps + 1)]
    phase, last, found = 0.0, None, []
    for lo, hi in zip(freqs, freqs[1:]):
        t_lo, t_hi = loop(lo), loop(hi)
        step = math.degrees(math.atan2((t_hi / t_lo).imag, (t_hi / t_lo).real))
        if abs(t_lo) > 1 >= abs(t_hi):
            found.append(180 + phase + step)
            if len(found) == 2:
                break
        phase += step
    first, second = found
    return first, 180 - abs(second % 360 - 180)


def test_gain_rising_back_is_judged_at_its_next_fall():
    # a resonant path lifts |T| above 1 again near 20 MHz, phase near -150 deg
    fig = run_deck(DECK, {".param kr=0      fr=50meg": ".param kr=0.3    fr=20meg"})
    first, second = resonant_margins(200, 20e3, 5e6, 0.3, 20e6, load_pole())
    assert second < first - 20
    assert fig["pm_cm_deg"] == pytest.approx(second, abs=0.5)


@pytest.mark.parametrize("params, a0", [
    (BIAS, 300),
    (".param a0b=3000  p1b=3k   p2b=8meg", 3000),
])
def test_bias_margin_follows_its_poles(params, a0):
    fig = run_deck(DECK, {BIAS: params})
    assert fig["pm_bias_deg"] == pytest.approx(margin(a0, 3e3, 8e6, load_pole()), abs=0.1)


@pytest.mark.parametrize("params", [TRACK, TRACK_SWAPPED])
def test_worse_of_two_tracking_margins(params):
    fig = run_deck(DECK, {TRACK: params})
    pl = load_pole()
    expected = min(margin(500, 30e3, 20e6, pl), margin(100, 30e3, 5e6, pl))
    assert fig["pm_track_deg"] == pytest.approx(expected, abs=0.1)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"pm_x_deg", "pm_cm_deg", "x_loop_gain_db",
                                   "pm_track_deg", "pm_bias_deg"}


# ---- Cases that must fail -------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("erp    np4    0    np3  0    -1", "erp    np4    0    np3  0    1"),
    ("ertn   ntn4   0    ntn3 0    -1", "ertn   ntn4   0    ntn3 0    1"),
    ("erc    nc4    0    nc3  0    -1", "erc    nc4    0    nc3  0    1"),
    ("erb    nb4    0    nb3  0    -1", "erb    nb4    0    nb3  0    1"),
])
def test_positive_feedback_fails(old, new):
    with pytest.raises(SpiceError):
        run_deck(DECK, {old: new})


def test_loop_without_crossing_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {X_LOOPS: x_params(1000, 0.5, 0)})


def test_break_carrying_current_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"ileak  xpg    0    0": "ileak  xpg    0    2m"})


@pytest.mark.parametrize("old, new", [("zcm", "zcx"), ("vbbias", "vprobe")])
def test_missing_node_or_probe_fails(old, new):
    with pytest.raises(SpiceError):
        run_deck(DECK, {old: new})
