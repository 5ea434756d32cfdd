# ============================================================================
# test_dsmota.py : synthetic OTA and CMFB loop through dsmota.meas
# ============================================================================
import cmath
import math

import pytest

from spice import SpiceError, run_deck

DECK = "dsmota_known.sp"
OTA = ".param a0=1e4    b=0     p1=1k    p2=30meg"
NET = ".param ci=1p     cs=0.65p cg=0.05p rf=1e10"
CMFB = ".param gm=1e-4   ro=1meg  co=1p    k=0.5    p2c=20meg"
CM_GM = "set cm_gm = 1e-4"


def ota(a0=1e4, b=0, p1=1e3, p2=30e6):
    return f".param a0={a0}    b={b}     p1={p1}    p2={p2}"


def net(ci=1e-12, cs=0.65e-12, cg=0.05e-12):
    return f".param ci={ci}     cs={cs} cg={cg} rf=1e10"


def cmfb(gm=1e-4, ro=1e6, co=1e-12, k=0.5, p2c=20e6):
    return {CMFB: f".param gm={gm}   ro={ro}  co={co}    k={k}    p2c={p2c}",
            CM_GM: f"set cm_gm = {gm}"}


def crossing(loop):
    """Unity-gain frequency of loop(f), by bisection; the gain falls through 1 once."""
    lo, hi = 1.0, 1e10
    for _ in range(300):
        f = math.sqrt(lo * hi)
        if abs(loop(f)) > 1:
            lo = f
        else:
            hi = f
    return f


def differential_loop(a0=1e4, p1=1e3, p2=30e6, ci=1e-12, cs=0.65e-12, cg=0.05e-12, rf=1e10):
    def loop(f):
        s = 2j * math.pi * f
        gain = a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
        feedback = 1 / (1 / rf + s * ci)
        shunt = 1 / (s * (cs + cg))
        return gain * shunt / (shunt + feedback)
    return loop


def cm_loop(gm=1e-4, ro=1e6, co=1e-12, k=0.5, p2c=20e6):
    def loop(f):
        s = 2j * math.pi * f
        return gm * ro * k / ((1 + s * ro * co) * (1 + s / (2 * math.pi * p2c)))
    return loop


def margin(loop):
    fc = crossing(loop)
    return 180 + math.degrees(cmath.phase(loop(fc))), fc / 1e6


# ---- Known answers ---------------------------------------------------------------------

def test_known_loop():
    fig = run_deck(DECK)
    pm, ugf = margin(differential_loop())
    assert fig["ota_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert fig["ota_gain_swing_db"] == pytest.approx(80.0, abs=0.01)
    assert fig["ota_pm_deg"] == pytest.approx(pm, abs=0.1)
    assert fig["ota_ugf_mhz"] == pytest.approx(ugf, rel=0.005)
    assert fig["ota_cm_pm_deg"] == pytest.approx(margin(cm_loop())[0], abs=0.1)
    # 20 uA and 5 uA of load, and the vcm divider's 3.3 V over 4 Mohm
    assert fig["ota_idd_ua"] == pytest.approx(25.825, abs=0.01)


@pytest.mark.parametrize("a0, p2", [(2e4, 30e6), (1e4, 8e6), (3e3, 5e6)])
def test_margin_follows_the_poles(a0, p2):
    fig = run_deck(DECK, {OTA: ota(a0=a0, p2=p2)})
    pm, ugf = margin(differential_loop(a0=a0, p2=p2))
    assert fig["ota_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert fig["ota_pm_deg"] == pytest.approx(pm, abs=0.1)
    assert fig["ota_ugf_mhz"] == pytest.approx(ugf, rel=0.005)


def test_gate_load_stays_in_the_loop():
    # 0.6 pF on the gates lowers the feedback factor from 0.59 to 0.44
    fig = run_deck(DECK, {NET: net(cg=0.6e-12)})
    pm, ugf = margin(differential_loop(cg=0.6e-12))
    _, unloaded = margin(differential_loop(cg=0))
    assert fig["ota_ugf_mhz"] == pytest.approx(ugf, rel=0.005)
    assert fig["ota_pm_deg"] == pytest.approx(pm, abs=0.1)
    assert unloaded / fig["ota_ugf_mhz"] > 1.3


def swing_gain_db(a0, b, swing):
    """Small-signal gain a0 + 2 b vd at the DC point out = a0 vd + b vd^2, vd = swing - out."""
    out = swing
    for _ in range(50):
        vd = swing - out
        error = a0 * vd + b * vd * vd - out
        out += error / (a0 + 2 * b * vd + 1)
    return 20 * math.log10(a0 + 2 * b * (swing - out))


@pytest.mark.parametrize("b", [8e6, -8e6])
def test_swing_gain_is_the_worse_end(b):
    # the gain rises at one end of the swing and falls at the other
    fig = run_deck(DECK, {OTA: ota(b=b)})
    ends = [swing_gain_db(1e4, b, 1.2), swing_gain_db(1e4, b, -1.2)]
    assert max(ends) - min(ends) > 2
    assert fig["ota_gain_swing_db"] == pytest.approx(min(ends), abs=0.01)
    assert fig["ota_gain_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("gm, p2c", [(1e-4, 20e6), (2e-4, 20e6), (1e-4, 5e6)])
def test_cm_margin_follows_its_poles(gm, p2c):
    fig = run_deck(DECK, cmfb(gm=gm, p2c=p2c))
    assert fig["ota_cm_pm_deg"] == pytest.approx(margin(cm_loop(gm=gm, p2c=p2c))[0], abs=0.1)


@pytest.mark.parametrize("told", ["2e-4", "5e-5"])
def test_cm_margin_with_a_wrong_gm_fails(told):
    # twice gm turns the return ratio negative, half of it never reaches unity
    with pytest.raises(SpiceError):
        run_deck(DECK, {CM_GM: f"set cm_gm = {told}"})


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {"ota_gain_db", "ota_gain_swing_db", "ota_pm_deg",
                                   "ota_ugf_mhz", "ota_cm_pm_deg", "ota_idd_ua"}


# ---- Cases that must fail -------------------------------------------------------------

@pytest.mark.parametrize("replace", [
    {OTA: ota(a0=-1e4)},                                        # inverted OTA
    {"eop    outp": "eop    outn", "eon    outn": "eon    outp"},  # outputs swapped
    cmfb(k=-0.5),                                               # positive CM feedback
    {OTA: ota(a0=0.5)},                                         # loop never reaches unity
    {"ileak  inp   0   0": "ileak  inp   0   1u"},              # break carries DC
    {"cmshift=0": "cmshift=0.01"},                              # outputs off vcm
])
def test_broken_loop_fails(replace):
    with pytest.raises(SpiceError):
        run_deck(DECK, replace)


@pytest.mark.parametrize("old, new", [
    ("set cm_gm = 1e-4", "set cm_gmx = 1e-4"),
    ("set cm_gate = cmg", "set cm_gate = cmx"),
    ("set swing = 1.2", "set swing = abc"),
    ("vvib   vib", "vvbx   vib"),
    ("icmn   0", "icmx   0"),
    ("vbrn   inn", "vbrx   inn"),
])
def test_missing_or_garbled_input_fails(old, new):
    with pytest.raises(SpiceError):
        run_deck(DECK, {old: new})
