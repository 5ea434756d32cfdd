# ============================================================================
# tsia_model.py : error and noise model of the readout channel
# ============================================================================
"""Gain, residual offset, chopped noise and trim of the tsia channel.

Every function is one equation of the channel. Its parameters come from
block simulations at a corner (model/bench.py runs them), Ri and both Ro
halves among them, measured on the gain network as built; the gain ratio
the design asks for and the chopping frequencies are design constants and
are written here.
"""
import math

import numpy as np

# ---- Design constants ---------------------------------------------------------
GAIN_RATIO     = 20       # Ro/Ri of the design
F_INNER        = 100e3    # inner chopper, Hz
F_OUTER        = 25e3     # outer chopper, Hz; every outer edge on an inner edge
R_SENSOR       = 1e3      # sensor's source resistance, each leg, ohm
TRIM_BITS      = 6
TRIM_MID       = 31.25    # zero correction: the half unit goes to xp with th low
T_ZERO_K       = 273.15
BOLTZMANN      = 1.380649e-23
CHARGE         = 1.602176634e-19


class ModelError(ValueError):
    """A parameter the model cannot use (missing, not finite, out of range)."""


def _finite(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive: {value}")
    return value


# ---- Gain -------------------------------------------------------------------------

def ro_eff(r_o_p, r_o_n, g_z=0.0):
    """Ro' = (Ro+ || 1/g_z) + (Ro- || 1/g_z): each half shunted by its Z copy.

    r_o_p, r_o_n   Ro halves zp to zcm and zn to zcm, ohm, as built
    g_z            output conductance of one Z copy, S
    """
    g = _finite("g_z", g_z)
    out = 0.0
    for name, half in (("r_o_p", r_o_p), ("r_o_n", r_o_n)):
        half = _finite(name, half, True)
        out += half / (1 + g * half)
    return out


def gain_ratio(r_i, r_o_p, r_o_n):
    """Ro/Ri of the network as built, Ro = Ro+ + Ro-."""
    return (_finite("r_o_p", r_o_p, True) + _finite("r_o_n", r_o_n, True)) / \
        _finite("r_i", r_i, True)


def ratio_error_pct(r_i, r_o_p, r_o_n):
    """(Ro/Ri) / GAIN_RATIO - 1 in percent, signed."""
    return (gain_ratio(r_i, r_o_p, r_o_n) / GAIN_RATIO - 1) * 100


def dc_gain(r_i, r_o_p, r_o_n, rx, a_xy, k_zx, g_z=0.0):
    """Held gain G0 = a_xy k_zx Ro' / (Ri + 2 Rx).

    r_i    Ri, xp to xn, ohm, as built
    a_xy   X over Y with X unloaded (the X follower's own transfer)
    rx     X-node resistance, ohm: Ri sees Ri + 2 Rx across the pair
    k_zx   Z current over X current (the copies' transfer)
    g_z    output conductance of one Z copy, S (ro_eff)
    """
    r_i = _finite("r_i", r_i, True)
    r_x = _finite("rx", rx)
    if r_i + 2 * r_x <= 0:
        raise ModelError(f"Ri + 2 Rx is not positive: {r_i + 2 * r_x}")
    return _finite("a_xy", a_xy, True) * _finite("k_zx", k_zx, True) * \
        ro_eff(r_o_p, r_o_n, g_z) / (r_i + 2 * r_x)


def edge_counts(f_inner=F_INNER, f_outer=F_OUTER):
    """Edges per second: inner edges alone, and outer edges (on inner ones).

    At an outer edge both input sets and both demodulators move, so Y and Z
    keep their sign; only the nodes between the sets (ca, cb, dp, dn) flip.
    """
    ratio = f_inner / f_outer
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise ModelError(f"inner over outer frequency is not a whole number: {ratio}")
    return 2 * (f_inner - f_outer), 2 * f_outer


def settling_loss(tau_inner, tau_outer=0.0, f_inner=F_INNER, f_outer=F_OUTER):
    """Share of the signal lost to chopped settling.

    An edge flips the sign of what lies between a chopper and its
    demodulator; a settling of time constant tau from -V to +V leaves
    2 V tau (1 - exp(-T/tau)) of area within the T = 1/(2 f_inner) to the
    next edge. tau is the DC group delay of the flipped part (Y, X loop, Z
    node) for the inner edges, and of the nodes between the sets for the
    outer ones.
    """
    slot = 1 / (2 * f_inner)
    n_inner, n_outer = edge_counts(f_inner, f_outer)
    loss = 0.0
    for count, tau in ((n_inner, tau_inner), (n_outer, tau_outer)):
        tau = _finite("tau", tau)
        if tau < 0:
            raise ModelError(f"negative settling time constant: {tau}")
        if tau > 0:
            loss += count * 2 * tau * (1 - math.exp(-slot / tau))
    return loss


def chopped_gain(r_i, r_o_p, r_o_n, rx, a_xy, k_zx, tau_inner, tau_outer=0.0, g_z=0.0,
                 f_inner=F_INNER, f_outer=F_OUTER):
    """G = G0 (1 - settling loss)."""
    return dc_gain(r_i, r_o_p, r_o_n, rx, a_xy, k_zx, g_z) * \
        (1 - settling_loss(tau_inner, tau_outer, f_inner, f_outer))


def gain_error_pct(g_model, g_tran):
    """|G_model - G_tran| / G_tran in percent."""
    g_tran = _finite("g_tran", g_tran, True)
    return abs(_finite("g_model", g_model, True) - g_tran) / g_tran * 100


def db(gain):
    return 20 * math.log10(_finite("gain", gain, True))


# ---- Noise folding ------------------------------------------------------------------
# Estimate from .noise with the choppers held: the channel is taken as time
# invariant between edges, its noise as the held output spectrum, and the
# chopping as a multiplication of that noise by the demodulators' sign.

def chop_pattern(f_inner=F_INNER, f_outer=F_OUTER):
    """Demodulation sign of noise born in the conveyor, one outer period.

    p = m_inner m_outer in slots of 1/(2 f_inner): +-+- then -+-+ for 4:1.
    """
    n_slots = 2 * round(f_inner / f_outer)
    edge_counts(f_inner, f_outer)
    slots = np.arange(n_slots)
    inner = np.where(slots % 2 == 0, 1.0, -1.0)
    outer = np.where(slots < n_slots // 2, 1.0, -1.0)
    return inner * outer


def fold_weights(pattern, k_max):
    """Power |c_k|^2 + |c_-k|^2 of a slot pattern at harmonics k = 1..k_max.

    c_k = (1/N) sum_n p_n exp(-j 2 pi k (n + 1/2)/N) sinc(k/N) for N equal
    slots; the weights of all k (and c_0^2) add to mean(p^2) = 1 (Parseval).
    """
    p = np.asarray(pattern, dtype=float)
    n = len(p)
    k = np.arange(1, k_max + 1)
    phase = np.exp(-2j * np.pi * np.outer(k, np.arange(n) + 0.5) / n)
    c = (phase @ p) / n * np.sinc(k / n)
    return k, 2 * np.abs(c) ** 2


def fold(freq, psd, f_base, pattern):
    """Baseband density of a held spectrum demodulated by a pattern.

    S_bb = c_0^2 S(0) + sum_k w_k S(k f_base), with S interpolated log-log
    inside the sweep; above the sweep the rest of the weight takes the last
    value. c_0 = 0 for a balanced pattern, so the baseband flicker is gone.
    """
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ModelError("the spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ModelError("the spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise ModelError("the spectrum needs rising positive frequencies and positive densities")
    p = np.asarray(pattern, dtype=float)
    if abs(p.mean()) > 1e-12:
        raise ModelError("the pattern is not balanced: baseband flicker would pass")
    if f[0] > f_base:
        raise ModelError(f"the sweep starts at {f[0]} Hz, above the first harmonic {f_base} Hz")
    k_max = int(f[-1] // f_base)
    k, w = fold_weights(p, k_max)
    s_k = np.exp(np.interp(np.log(k * f_base), np.log(f), np.log(s)))
    rest = max(0.0, float(np.mean(p ** 2)) - float(w.sum()))
    return float(w @ s_k) + rest * float(s[-1])


def white_floor(freq, psd_in, f_lo=100e3, f_hi=1e6):
    """White floor: least input-referred density between f_lo and f_hi."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd_in, dtype=float)
    band = (f >= f_lo) & (f <= f_hi)
    if not band.any():
        raise ModelError(f"no point of the sweep lies in {f_lo}-{f_hi} Hz")
    return float(s[band].min())


def flicker_corner(freq, psd_in, floor, f_max=100e3):
    """Corner fc of S = floor (1 + fc/f), least squares below f_max."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd_in, dtype=float)
    low = f <= f_max
    if low.sum() < 2:
        raise ModelError("too few points below the flicker fit limit")
    excess = s[low] / floor - 1
    x = 1 / f[low]
    return float(np.sum(excess * x) / np.sum(x * x))


def chopped_noise(freq, psd_out, gain, f_inner=F_INNER, f_outer=F_OUTER):
    """Input-referred chopped baseband density, V/rtHz (estimate from .noise).

    The held output spectrum at the Z pair, folded by p = m_inner m_outer,
    over the chopped gain G (which carries the same settling).
    """
    s_bb = fold(freq, psd_out, f_outer, chop_pattern(f_inner, f_outer))
    return math.sqrt(s_bb) / _finite("gain", gain, True)


# ---- Residual offset from the outer edges ----------------------------------------------

def residual_from_charge(q_p, q_n, f_outer=F_OUTER, r_s=R_SENSOR):
    """Input offset from the charge each sensor leg delivers in one outer period.

    The chopped channel passes the mean of inp - inn; a leg that delivers Q
    a period carries a mean current f_outer Q through its source resistance:
    V = -R_s f_outer (Q_p - Q_n). With one Q a leg per edge and two outer
    edges a period this is the classic 2 f_chop R_s dq.
    """
    return -_finite("r_s", r_s, True) * _finite("f_outer", f_outer, True) * (
        _finite("q_p", q_p) - _finite("q_n", q_n))


def residual_offset(v_y_mean, v_out_mean, gain):
    """Input offset, V: the input side as the pairs see it plus the output side.

    v_y_mean    mean of p (yp - yn) over an outer period, all chopping: the
                sensor legs' charge (residual_from_charge) and the switches'
                own drops as the charge moves between the Y, ca and cb nodes
    v_out_mean  mean output with the input sets held and the demodulators
                chopping, referred to the input through the chopped gain
    """
    return _finite("v_y_mean", v_y_mean) + _finite("v_out_mean", v_out_mean) / \
        _finite("gain", gain, True)


def residual_terms(q_inj, dq_rel, skew, t_edge, f_outer=F_OUTER, r_s=R_SENSOR):
    """Two terms of the residual offset, V: charge mismatch and leg skew.

    q_inj   charge one outer switch edge moves through a leg, C
    dq_rel  mismatch of that charge between the legs (share)
    skew    time between the two legs' gate crossings, s
    t_edge  gate edge (full swing) time, s
    mismatch: 2 f R_s dq_rel q_inj; skew: the share skew/t_edge of the
    charge is split while one leg has moved and the other has not, so it
    lands on the wrong leg: 2 f R_s q_inj skew/t_edge.
    """
    q = _finite("q_inj", q_inj)
    base = 2 * _finite("f_outer", f_outer, True) * _finite("r_s", r_s, True) * q
    return (base * _finite("dq_rel", dq_rel),
            base * _finite("skew", skew) / _finite("t_edge", t_edge, True))


# ---- Trim ---------------------------------------------------------------------------------

def trim_correction(code, lsb, half=False, half_step=0.5):
    """Input-referred correction of a code: -LSB (code - 31.25) + half step.

    Bit k high steers 2^k units into xp, which lowers the output; the half
    unit sits in xp with th low and moves to xn with th high (the search).
    """
    if not 0 <= code < 2 ** TRIM_BITS or int(code) != code:
        raise ModelError(f"code out of range: {code}")
    lsb = _finite("lsb", lsb, True)
    return -lsb * (code - TRIM_MID) + (half_step * lsb if half else 0.0)


def sar_search(vos, lsb, half_step=0.5, v_cmp=0.0):
    """Code the calibration finds for an input offset vos (V).

    MSB first, a bit stays set while the output, with the half element on,
    is still above the comparator's threshold v_cmp (input-referred). With
    half_step = 0.5 the search rounds: |vos + correction| <= LSB/2 inside
    the span, and the code ends at 0 or 63 outside it.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        out = vos + trim_correction(trial, lsb, True, half_step)
        if out > v_cmp:
            code = trial
    return code


def trim_span(lsb, half_step=0.5):
    """Reach each way: the correction at code 0 and at code 63 (half off)."""
    return trim_correction(0, lsb), -trim_correction(2 ** TRIM_BITS - 1, lsb)


def calibrated_offset(vos, lsb, half_step=0.5, v_cmp=0.0, code=None):
    """Conveyor offset after calibration: vos + correction(code), half off.

    code None searches at this vos; a code found at another temperature is
    passed in to see how it holds.
    """
    if code is None:
        code = sar_search(vos, lsb, half_step, v_cmp)
    return vos + trim_correction(code, lsb), code


# ---- Sensor ------------------------------------------------------------------------------

def sensor_dvbe(temp_c):
    """dVbe = ln 8 kT/q of the diode pair, V."""
    return math.log(8) * BOLTZMANN * (temp_c + T_ZERO_K) / CHARGE


def sensor_cm(temp_c):
    """Input common mode Vbe(T) = 0.65 V - 1.8 mV/K (T - 27 C)."""
    return 0.65 - 1.8e-3 * (temp_c - 27)
