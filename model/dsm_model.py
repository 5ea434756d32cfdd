# ============================================================================
# dsm_model.py : bit-true model of the incremental converter
# ============================================================================
"""The modulator's loop and the decimator's weights, with non-idealities.

The loop is the one of rtl/tsia_dec.sv's header: two delaying integrators,
coefficients 1/2, unipolar bit y, input u, cleared by conv:

    v1[n+1] = v1[n] + (u - y[n]) / 2
    v2[n+1] = v2[n] + (v1[n] - y[n]) / 2
    y[n+1]  = v2[n+1] > 0,          v1[0] = v2[0] = y[0] = 0

and the decimator's result is sum m=0..N-1 of (N + 1 - m) y[m], so that
u N (N - 1) / 2 = result + 4 v2[N] exactly. `ideal_loop` runs these lines in
exact fractions; `modulate` runs them in floating point on many inputs at
once with the non-idealities of the circuit (ip/dsmnet.sp, ip/dsm.sp):

    w1[n+1] = p1 w1[n] + g1 (u - y[n]) / 2          + e1[n]
    w2[n+1] = p2 w2[n] + g2 (b w1[n] - y[n] / 2)    + e2[n]
    y[n+1]  = w2[n+1] > vos_cmp / S2

w1 = Ci1 v1 / (2 Cr1 vbg) and w2 = Ci2 v2 / (2 Cr2 vbg) are the integrators'
differential outputs v1, v2 in the loop's units (S1 = 2 Cr1 vbg / Ci1 and
S2 = 2 Cr2 vbg / Ci2, 0.96 V each as built), u = Cs1 x / (Cr1 vbg) the input
x = outp - outn against the reference, b = Cs2 Cr1 / (Cr2 Ci1) (1/2 as built).

Finite DC gain A of an OTA, summing node of an integrator whose capacitors
(in the step) add up to C = Cs + y Cr + Cp beside Ci: charge conservation
with the node at -v/A gives, with k = 1 + 1/A and c = C/Ci,

    w' = (k w + q) / (k + c / A)

a leak of c/A per cycle and a gain 1/(k + c/A) on the step q. A is taken
at rest (dsmota's ota_gain_db) and falls to the figure with the outputs
apart (ota_gain_swing_db, at SWING) as 1/A rises with the square of v.

Incomplete settling: the OTA settles the step with time constant
tau = tau_bench beta_bench / beta, beta = Ci / (Ci + C), for the p2 window
T_SETTLE; the share exp(-T_SETTLE/tau) of the step is not transferred (a
first-order stand-in: what the OTA has not moved at the end of p2 is lost
when Cs returns to vcm). Then p = 1 - s (1 - pole), g = s gain, s = 1 - exp(..).

kT/C noise, seeded: each phase (p1 sampling, p2 transfer) leaves kT C of
charge variance on each side, so 2 kT C differential; per cycle the first
integrator gets K_PHASES 2 kT (Cs1 + y Cr1), in its units divided by
(2 Cr1 vbg)^2, and likewise the second. The OTAs' own noise beyond that is
not modelled.

Design constants (from the netlists and the RTL): the capacitors' unit
counts, the unit's 48 fF, the summing nodes' wire estimates, vbg (an ideal
1.2 V source in every bench), the 1 MHz clock, the frame sizes, the range
and run limit. Read from a run at a corner: the OTA's gain at rest and with
its outputs apart, its loop's unity-gain frequency (benches/dsmota.meas),
and the comparator's offset (benches/comparator.meas). `params_from_figures`
turns those figures into Params and raises on a missing or unreadable one.
"""
import math
from dataclasses import dataclass, replace
from fractions import Fraction

import numpy as np

import tsia_model as tm

ModelError = tm.ModelError

# ---- Design constants ---------------------------------------------------------
# Capacitors in units of one 5.6 x 5.6 um MIM (ip/dsmnet.sp), each side.
CS1_UNITS      = 5
CR1_UNITS      = 8
CI1_UNITS      = 20
CS2_UNITS      = 5
CR2_UNITS      = 4
CI2_UNITS      = 10
C_UNIT         = 48e-15     # one unit with its edge, F
# Wire on the summing nodes (ip/dsm.sp estimates): g1 and a1, g2; in units
CP1_UNITS      = 20e-15 / C_UNIT
CP2_UNITS      = 10e-15 / C_UNIT
VBG            = 1.2        # reference, V (ideal source in the benches)
F_CLK          = 1e6        # modulator clock, Hz
T_SETTLE       = 1 / (2 * F_CLK) - 20e-9   # p2 less the phase gaps (dsmclk: 8.2 ns at tt)
SWING          = 1.2        # outputs apart in dsmota.meas's ota_gain_swing_db, V differential
K_PHASES       = 2          # kT/C events per cycle: p1 sampling, p2 transfer
BOLTZMANN      = tm.BOLTZMANN
T_ZERO_K       = tm.T_ZERO_K
# Decimator (rtl/tsia_dec.sv)
FRAME_CYCLES   = {0: 160, 1: 640, 2: 2560, 3: 640}
RANGE_LO       = Fraction(15, 100)
RANGE_HI       = Fraction(85, 100)
RUN_LIMIT      = 16


def _finite(name, value, positive=False):
    return tm._finite(name, value, positive)


# ---- Decimator ------------------------------------------------------------------

def divisor(n):
    """N (N - 1) / 2: the sum of the input's weights N - 1 - m."""
    if int(n) != n or n < 2:
        raise ModelError(f"frame length must be a whole number of at least 2: {n}")
    return int(n) * (int(n) - 1) // 2


def weights(n):
    """Decimator weights N + 1 - m of the bits y[0..N-1]."""
    return np.arange(n + 1, 1, -1, dtype=np.int64)


def decimate(bits):
    """result = sum (N + 1 - m) y[m]; bits (N, ...) of 0/1, one frame a column."""
    y = np.asarray(bits)
    if y.ndim < 1 or y.shape[0] < 2:
        raise ModelError("a frame needs at least two bits")
    if not np.all((y == 0) | (y == 1)):
        raise ModelError("bits must be 0 or 1")
    return np.tensordot(weights(y.shape[0]), y.astype(np.int64), axes=1)


def range_bounds(n):
    """Least and greatest result kept: 0.15 and 0.85 of N (N - 1) / 2, whole."""
    div = divisor(n)
    return math.ceil(RANGE_LO * div), math.floor(RANGE_HI * div)


def longest_run(bits):
    """Longest run of one level in y[0..N-1], per frame."""
    y = np.asarray(bits).astype(np.int8)
    run = np.ones(y.shape[1:], dtype=np.int64)
    best = run.copy()
    for m in range(1, y.shape[0]):
        run = np.where(y[m] == y[m - 1], run + 1, 1)
        best = np.maximum(best, run)
    return best


def range_err(bits):
    """The decimator's range flag: result outside 0.15-0.85 or a run over RUN_LIMIT."""
    y = np.asarray(bits)
    lo, hi = range_bounds(y.shape[0])
    result = decimate(y)
    return (result < lo) | (result > hi) | (longest_run(y) > RUN_LIMIT)


# ---- The ideal loop, exact ------------------------------------------------------

def ideal_loop(u, n):
    """The header's loop in exact fractions: bits y[0..N-1], v1[N], v2[N]."""
    u = Fraction(u)
    v1 = v2 = Fraction(0)
    y = 0
    bits = []
    for _ in range(n):
        bits.append(y)
        v1, v2 = v1 + (u - y) / 2, v2 + (v1 - y) / 2
        y = 1 if v2 > 0 else 0
    return bits, v1, v2


# ---- Parameters -------------------------------------------------------------------

@dataclass(frozen=True)
class Params:
    """Capacitors in units (each side), OTA gains, settling, offset, noise."""
    cs1: float = CS1_UNITS
    cr1: float = CR1_UNITS
    ci1: float = CI1_UNITS
    cs2: float = CS2_UNITS
    cr2: float = CR2_UNITS
    ci2: float = CI2_UNITS
    cp1: float = 0.0            # summing-node parasitic, units
    cp2: float = 0.0
    a0: float = math.inf        # OTA DC gain at rest, V/V (both OTAs, one cell)
    a0_swing: float = None      # at SWING apart; None: flat at a0
    tau: float = 0.0            # first integrator's settling time constant with Cs1 + Cr1 on, s
    t_settle: float = T_SETTLE
    vos_cmp: float = 0.0        # comparator offset, V: y = 1 when v2 > vos_cmp
    vbg: float = VBG
    temp_k: float = None        # kT/C noise at this temperature; None: none
    leak1: float = 0.0          # extra leak per cycle, first integrator (known-answer use)
    leak2: float = 0.0

    def check(self):
        for name in ("cs1", "cr1", "ci1", "cs2", "cr2", "ci2", "vbg", "t_settle"):
            _finite(name, getattr(self, name), True)
        for name in ("cp1", "cp2", "tau", "vos_cmp", "leak1", "leak2"):
            value = _finite(name, getattr(self, name))
            if name != "vos_cmp" and value < 0:
                raise ModelError(f"{name} is negative: {value}")
        if not (self.a0 > 0):
            raise ModelError(f"a0 must be positive: {self.a0}")
        if self.a0_swing is not None and not (0 < self.a0_swing <= self.a0):
            raise ModelError(f"a0_swing must be positive and at most a0: {self.a0_swing}")
        if self.temp_k is not None:
            _finite("temp_k", self.temp_k, True)
        return self


IDEAL = Params()
# As built with its wire, ideal OTAs: the base that params_from_figures fills
BUILT = Params(cp1=CP1_UNITS, cp2=CP2_UNITS)


def u_of_x(x, par=IDEAL):
    """u = Cs1 x / (Cr1 vbg): the channel's differential output in the loop's units."""
    return np.asarray(x, dtype=float) * par.cs1 / (par.cr1 * par.vbg)


def x_of_u(u, par=IDEAL):
    return np.asarray(u, dtype=float) * par.cr1 * par.vbg / par.cs1


def full_scale(par=IDEAL):
    """FS = Cr1 vbg / Cs1 = 1.6 vbg as built, V."""
    return par.cr1 * par.vbg / par.cs1


def scales(par):
    """S1, S2: volts of v1, v2 per unit of w1, w2."""
    return 2 * par.cr1 * par.vbg / par.ci1, 2 * par.cr2 * par.vbg / par.ci2


def db_to_gain(value_db):
    return 10 ** (_finite("gain (dB)", value_db) / 20)


def need(values, name):
    """One block figure by name; a missing or non-finite one raises ModelError."""
    if values is None or name not in values:
        raise ModelError(f"block figure {name} is missing")
    return _finite(name, values[name])


def comparator_offset(cmp):
    """Offset (V) from benches/comparator.meas's offset_mv: y = 1 when v2 > offset."""
    return need(cmp, "offset_mv") * 1e-3


def params_from_figures(ota, cmp=None, temp_c=None, base=BUILT):
    """Params from a dsmota run's figures (and a comparator run's), at one corner.

    ota   figures of benches/dsmota.meas: ota_gain_db, ota_gain_swing_db, ota_ugf_mhz
    cmp   figures of benches/comparator.meas (offset_mv), or None for no offset
    temp_c  the run's temperature, for the kT/C noise; None leaves noise out
    A missing, unreadable or non-finite figure raises ModelError.
    """
    a0 = db_to_gain(need(ota, "ota_gain_db"))
    a_sw = db_to_gain(need(ota, "ota_gain_swing_db"))
    if a_sw > a0:
        raise ModelError(f"ota_gain_swing_db above ota_gain_db: {a_sw} > {a0}")
    ugf = need(ota, "ota_ugf_mhz") * 1e6
    if ugf <= 0:
        raise ModelError(f"ota_ugf_mhz is not positive: {ugf / 1e6}")
    vos = comparator_offset(cmp) if cmp is not None else 0.0
    temp_k = None if temp_c is None else _finite("temp_c", temp_c) + T_ZERO_K
    return replace(base, a0=a0, a0_swing=a_sw, tau=1 / (2 * math.pi * ugf),
                   vos_cmp=vos, temp_k=temp_k).check()


# ---- One integrator's step ----------------------------------------------------------

def _inv_gain(par, v):
    """1/A at differential output v: 1/a0, rising as v^2 to 1/a0_swing at SWING."""
    inv0 = 0.0 if math.isinf(par.a0) else 1 / par.a0
    if par.a0_swing is None:
        return np.full_like(v, inv0)
    return inv0 + (1 / par.a0_swing - inv0) * (v / SWING) ** 2


def step_coefficients(par, c_on, c_i, v, beta_bench):
    """Pole p and gain g of w' = p w + g q, for capacitors c_on beside c_i.

    c_on (array): Cs + y Cr + Cp in the step, units; v: output now, V.
    """
    inv_a = _inv_gain(par, v)
    c = c_on / c_i
    denom = 1 + inv_a + c * inv_a
    pole = (1 + inv_a) / denom
    gain = 1 / denom
    if par.tau > 0:
        tau = par.tau * beta_bench / (c_i / (c_i + c_on))
        s = -np.expm1(-par.t_settle / tau)
        pole = 1 - s * (1 - pole)
        gain = s * gain
    return pole, gain


# ---- The loop as built -------------------------------------------------------------

def modulate(u, n, par=IDEAL, seed=None, rng=None):
    """Run the loop for N cycles on every input u (any shape) at once.

    Returns bits (N, *u.shape) of 0/1 and w2[N] (the second integrator's
    output after the last cycle, in the loop's units). seed or rng draws the
    kT/C noise when par.temp_k is set.
    """
    par.check()
    u = np.asarray(u, dtype=float)
    if not np.all(np.isfinite(u)):
        raise ModelError("an input is not finite")
    if int(n) != n or n < 2:
        raise ModelError(f"frame length must be a whole number of at least 2: {n}")
    n = int(n)
    noisy = par.temp_k is not None
    if noisy and rng is None:
        if seed is None:
            raise ModelError("kT/C noise needs a seed")
        rng = np.random.default_rng(seed)
    s1, s2 = scales(par)
    theta = par.vos_cmp / s2
    b = par.cs2 * par.cr1 / (par.cr2 * par.ci1)
    beta1 = par.ci1 / (par.ci1 + par.cs1 + par.cr1 + par.cp1)   # dsmota's load
    ideal = (math.isinf(par.a0) and par.a0_swing is None and par.tau == 0
             and par.leak1 == 0 and par.leak2 == 0)
    if noisy:
        kt = BOLTZMANN * par.temp_k
        sd1 = [math.sqrt(K_PHASES * 2 * kt * (par.cs1 + y * par.cr1) * C_UNIT)
               / (2 * par.cr1 * C_UNIT * par.vbg) for y in (0, 1)]
        sd2 = [math.sqrt(K_PHASES * 2 * kt * (par.cs2 + y * par.cr2) * C_UNIT)
               / (2 * par.cr2 * C_UNIT * par.vbg) for y in (0, 1)]

    w1 = np.zeros_like(u)
    w2 = np.zeros_like(u)
    y = np.zeros(u.shape, dtype=bool)
    bits = np.empty((n,) + u.shape, dtype=np.int8)
    for m in range(n):
        bits[m] = y
        yf = y.astype(float)
        q1 = (u - yf) / 2
        q2 = b * w1 - yf / 2
        if ideal:
            w1_next = w1 + q1
            w2 = w2 + q2
        else:
            p1, g1 = step_coefficients(par, par.cs1 + yf * par.cr1 + par.cp1, par.ci1,
                                       s1 * w1, beta1)
            p2, g2 = step_coefficients(par, par.cs2 + yf * par.cr2 + par.cp2, par.ci2,
                                       s2 * w2, beta1)
            w1_next = (p1 - par.leak1) * w1 + g1 * q1
            w2 = (p2 - par.leak2) * w2 + g2 * q2
        if noisy:
            w1_next = w1_next + rng.standard_normal(u.shape) * np.where(y, sd1[1], sd1[0])
            w2 = w2 + rng.standard_normal(u.shape) * np.where(y, sd2[1], sd2[0])
        w1 = w1_next
        y = w2 > theta
    return bits, w2


def convert(u, n, par=IDEAL, seed=None, rng=None):
    """Frames on every input: result, mu, mu with the residue, range flag, run.

    mu = result / (N (N - 1) / 2); mu_res adds the residue 4 w2[N] as the
    design's identity counts it, which is what the dsm bench adds from v2.
    """
    bits, w2 = modulate(u, n, par, seed, rng)
    div = divisor(n)
    result = decimate(bits)
    return dict(result=result, mu=result / div, mu_res=(result + 4 * w2) / div,
                w2=w2, range_err=range_err(bits), run=longest_run(bits), bits=bits)


def convert_x(x, n, par=IDEAL, seed=None, rng=None):
    """Frames on channel outputs x (V): u = Cs1 x / (Cr1 vbg) with par's own capacitors."""
    return convert(u_of_x(x, par), n, par, seed, rng)


def kt_c_sigma_mu(u, n, par):
    """Predicted rms of mu from the first integrator's kT/C noise alone.

    The input of cycle m enters with weight N - 1 - m; per cycle u's noise is
    sqrt(K_PHASES 2 kT (Cs1 + y Cr1)) / (Cr1 vbg), with y at 1 a share u of
    the cycles.
    """
    if par.temp_k is None:
        raise ModelError("no temperature for the noise")
    u = np.asarray(u, dtype=float)
    kt = BOLTZMANN * par.temp_k
    var_u = K_PHASES * 2 * kt * (par.cs1 + u * par.cr1) * C_UNIT / (par.cr1 * C_UNIT * par.vbg) ** 2
    m = np.arange(n)
    w = (n - 1 - m).astype(float)
    return np.sqrt(var_u * np.sum(w ** 2)) / divisor(n)


# ---- Two-level line, as benches/dsm.py reads the transistors ---------------------------

def two_level_line(x_levels, n, par, sensor_gain=20.0):
    """Ratio error (%) against Cs1/(Cr1 vbg) and offset at the sensor (uV), with the residue."""
    x = np.asarray(x_levels, dtype=float)
    if x.shape != (2,) or x[0] == x[1]:
        raise ModelError("two different levels are needed")
    mu = convert_x(x, n, par)["mu_res"]
    slope = (mu[1] - mu[0]) / (x[1] - x[0])
    icpt = mu[0] - slope * x[0]
    ratio_err = (slope * full_scale(IDEAL) - 1) * 100
    return ratio_err, icpt / slope / sensor_gain * 1e6


def model_error_ppm(par, n=160, lo=0.80, hi=1.52, levels=201):
    """Worst |mu_res - u| over channel outputs lo..hi, ppm of full scale.

    u is the design's Cs1 x / (Cr1 vbg); quantization is taken out by the
    residue, so what is left is the loop's own error (leak, settling, ratios).
    """
    x = np.linspace(lo, hi, levels)
    u = u_of_x(x, IDEAL)
    mu = convert_x(x, n, replace(par, temp_k=None))["mu_res"]
    return float(np.max(np.abs(mu - u))) * 1e6
