"""Linearised loop of the self-biased charge-pump PLL (phase domain, SI units).

Signal path, as wired at the top level (spice/pll.spice):
  phase error theta_e (rad at the reference) -> tristate PFD -> two pumps:
    integral pump I1 into C1 on vctrl,
    proportional pump I2 into the Vbp half-replica: R_eff in parallel with the ripple capacitor C2,
  -> ring: frequency moves by K_V (Hz/V) per volt of vbp (= vctrl + R_eff * i_prop)
  -> divider N -> feedback phase, compared one PFD sampling delay T_d later.

The contract's ring has K_V < 0 (frequency rises as vctrl falls) and the PFD's up drives the pumps'
dn inputs, so the loop feedback is negative; `loop_sign` checks that pairing and the transfer
functions below use |K_V|.

Parameters (dict p):
  K_V      ring gain at the lock point, Hz/V (signed)
  N        feedback division ratio
  f_ref    reference frequency, Hz
  I1       integral pump current, A
  I2       proportional pump current, A
  C1       integrating capacitor on vctrl, F
  C2       ripple capacitor on vbp, F (0 allowed: no ripple pole)
  R_eff    small-signal resistance of the Vbp half-replica, ohm (dVbp/dIprop)
  T_d      PFD sampling delay, s (0 allowed)
  optional: K_VP  gain of the proportional path, Hz/V (default K_V; dF/dVbp with vbn held)
            pfd_swapped  True when pfd.up drives the pumps' dn inputs (default True, the contract)
"""
import math

import numpy as np

REQUIRED = ("K_V", "N", "f_ref", "I1", "I2", "C1", "C2", "R_eff", "T_d")
POSITIVE = ("N", "f_ref", "I1", "I2", "C1", "R_eff")
NON_NEGATIVE = ("C2", "T_d")


def check_params(p):
    """Refuse a missing, non-finite or wrong-signed parameter (KeyError / ValueError)."""
    for key in REQUIRED:
        if key not in p:
            raise KeyError(f"loop parameter {key!r} is missing")
    for key in REQUIRED + tuple(k for k in ("K_VP",) if k in p):
        v = p[key]
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)):
            raise ValueError(f"loop parameter {key}={v!r} is not a number")
        if not math.isfinite(v):
            raise ValueError(f"loop parameter {key}={v!r} is not finite")
    for key in POSITIVE:
        if p[key] <= 0:
            raise ValueError(f"loop parameter {key}={p[key]!r} must be > 0")
    for key in NON_NEGATIVE:
        if p[key] < 0:
            raise ValueError(f"loop parameter {key}={p[key]!r} must be >= 0")
    if p["K_V"] == 0 or p.get("K_VP", p["K_V"]) == 0:
        raise ValueError("ring gain K_V must be non-zero")
    loop_sign(p)
    return p


def loop_sign(p):
    """Negative feedback needs sign(K_V) = -1 with the PFD swap, +1 without it.

    A leading reference gives pfd.up; swapped, that discharges C1 (vctrl falls), and the ring
    speeds up only if K_V < 0.
    """
    swapped = p.get("pfd_swapped", True)
    dv_sign = -1.0 if swapped else 1.0          # sign of d(vctrl) for a leading reference
    if dv_sign * math.copysign(1.0, p["K_V"]) <= 0:
        raise ValueError("loop feedback is positive: sign of K_V does not match the PFD-to-pump wiring")
    if "K_VP" in p and math.copysign(1.0, p["K_VP"]) != math.copysign(1.0, p["K_V"]):
        raise ValueError("proportional and integral ring gains have opposite signs")
    return -1.0


def pump_gain(i_cp):
    """K_pd = i_cp / (2 pi): average pump current per radian of reference phase error (A/rad)."""
    return i_cp / (2.0 * math.pi)


def integral_path(s, p):
    """V_1/theta_e = (I1 / 2 pi) / (s C1)  (V/rad): the integral pump on C1."""
    return pump_gain(p["I1"]) / (s * p["C1"])


def proportional_path(s, p):
    """V_p/theta_e = (I2 / 2 pi) * R_eff / (1 + s R_eff C2)  (V/rad), referred to the ring's K_V.

    The proportional pump sees R_eff || C2 on vbp; K_VP / K_V scales it when the ring's gain to
    vbp alone differs from its gain to vctrl.
    """
    ratio = abs(p.get("K_VP", p["K_V"])) / abs(p["K_V"])
    return ratio * pump_gain(p["I2"]) * p["R_eff"] / (1.0 + s * p["R_eff"] * p["C2"])


def vco(s, p):
    """theta_out / v = 2 pi |K_V| / s  (rad/V): the ring integrates frequency into phase."""
    return 2.0 * math.pi * abs(p["K_V"]) / s


def pfd_delay(s, p):
    """exp(-s T_d): the PFD sees the phase once a reference period (on average T_ref/2 late)."""
    return np.exp(-s * p["T_d"])


def open_loop(s, p):
    """G(s) = [V_1 + V_p]/theta_e * 2 pi |K_V| / s / N * exp(-s T_d)

    = |K_V| / (N s) * [ I1 / (s C1) + I2 R_eff / (1 + s R_eff C2) ] * exp(-s T_d).
    """
    s = np.asarray(s, dtype=complex)
    return (integral_path(s, p) + proportional_path(s, p)) * vco(s, p) / p["N"] * pfd_delay(s, p)


def closed_loop(f, p):
    """H(f) = G / (1 + G): jitter transfer, output phase / (N x reference phase), H(0) = 1."""
    g = open_loop(2j * math.pi * np.asarray(f, dtype=float), p)
    return g / (1.0 + g)


def error_transfer(f, p):
    """1 - H(f) = 1 / (1 + G): the high-pass the ring's own phase noise sees."""
    g = open_loop(2j * math.pi * np.asarray(f, dtype=float), p)
    return 1.0 / (1.0 + g)


# --- second-order figures (no C2, no delay): the design equations ---------------------------------

def omega_n(p):
    """omega_n = sqrt(|K_V| I1 / (N C1))  (rad/s)."""
    return math.sqrt(abs(p["K_V"]) * p["I1"] / (p["N"] * p["C1"]))


def omega_c0(p):
    """omega_c0 = |K_VP| I2 R_eff / N  (rad/s): crossover of the proportional path alone."""
    return abs(p.get("K_VP", p["K_V"])) * p["I2"] * p["R_eff"] / p["N"]


def zeta(p):
    """zeta = omega_c0 / (2 omega_n) = (|K_VP| I2 R_eff / 2) sqrt(C1 / (N |K_V| I1))."""
    return omega_c0(p) / (2.0 * omega_n(p))


def zero_hz(p):
    """f_z = I1 |K_V| / (2 pi I2 R_eff |K_VP| C1): the stabilising zero of the two-pump filter.

    The zero is where the two paths are equal: I1 / (w C1) x |K_V| = I2 R_eff x |K_VP|, so
    w_z = I1 K_V / (I2 R_eff K_VP C1); with K_VP = K_V it is the classic I1 / (I2 R C1).
    """
    k = abs(p.get("K_VP", p["K_V"])) / abs(p["K_V"])
    return p["I1"] / (2.0 * math.pi * k * p["I2"] * p["R_eff"] * p["C1"])


def sampling_delay_s(f_ref):
    """T_d = T_ref / 2 = 1 / (2 f_ref): the PFD compares phase once a reference period, which a continuous
    model stands in for by half a period of delay on average (10 ns at 50 MHz)."""
    if isinstance(f_ref, bool) or not isinstance(f_ref, (int, float)) or not f_ref > 0 or not math.isfinite(f_ref):
        raise ValueError(f"f_ref={f_ref!r} must be a positive number")
    return 0.5 / f_ref


def ripple_pole_hz(p):
    """f_p = 1 / (2 pi R_eff C2): the ripple pole on vbp (inf without C2)."""
    return math.inf if p["C2"] == 0 else 1.0 / (2.0 * math.pi * p["R_eff"] * p["C2"])


def zero_to_crossover(p):
    """f_z / f_c: 1 / (4 zeta^2) for the ideal second-order loop."""
    return zero_hz(p) / crossover_hz(p)


def bw_3db_second_order_hz(p):
    """omega_3dB = omega_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)): closed form, no C2 or delay."""
    z2 = 2.0 * zeta(p) ** 2
    return omega_n(p) * math.sqrt(1.0 + z2 + math.sqrt((1.0 + z2) ** 2 + 1.0)) / (2.0 * math.pi)


# --- figures of the full loop (C2 pole and PFD delay in) -------------------------------------------

def _bisect_log(fun, f_lo, f_hi, iters=80):
    """Root of fun(f) (sign change between f_lo and f_hi) by bisection on log f."""
    a, b = math.log(f_lo), math.log(f_hi)
    fa = fun(f_lo)
    for _ in range(iters):
        m = 0.5 * (a + b)
        fm = fun(math.exp(m))
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return math.exp(0.5 * (a + b))


def _grid(p, points=4000):
    f_c0 = omega_c0(p) / (2.0 * math.pi)
    return np.logspace(math.log10(f_c0) - 4, math.log10(f_c0) + 3, points)


def crossover_hz(p):
    """f_c: |G(j 2 pi f_c)| = 1 (|G| falls monotonically for a type-II loop with f_p > f_z)."""
    check_params(p)
    f = _grid(p)
    mag = np.abs(open_loop(2j * math.pi * f, p))
    k = int(np.argmax(mag < 1.0))
    if k == 0:
        raise ValueError("open loop has no unity-gain crossing in the searched range")
    return _bisect_log(lambda x: abs(open_loop(2j * math.pi * x, p)) - 1.0, f[k - 1], f[k])


def phase_margin_deg(p):
    """PM = 180 deg + arg G(j 2 pi f_c)."""
    g = open_loop(2j * math.pi * crossover_hz(p), p)
    return 180.0 + math.degrees(np.angle(g))


def bw_3db_hz(p):
    """f_3dB: the highest frequency where |H| >= 1/sqrt(2)."""
    check_params(p)
    f = _grid(p)
    above = np.abs(closed_loop(f, p)) >= 1.0 / math.sqrt(2.0)
    if not above[0] or above[-1]:
        raise ValueError("closed loop has no -3 dB point in the searched range")
    k = int(np.nonzero(above)[0][-1])
    return _bisect_log(lambda x: abs(closed_loop(x, p)) - 1.0 / math.sqrt(2.0), f[k], f[k + 1])


def peaking_db(p):
    """Peaking = max over f of 20 log10 |H(f)| (0 dB when |H| never rises above 1)."""
    check_params(p)
    f = _grid(p, 20000)
    mag = np.abs(closed_loop(f, p))
    k = int(np.argmax(mag))
    # refine around the grid maximum (golden-section on log f)
    lo, hi = math.log(f[max(k - 1, 0)]), math.log(f[min(k + 1, f.size - 1)])
    gr = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        a, b = hi - gr * (hi - lo), lo + gr * (hi - lo)
        if abs(closed_loop(math.exp(a), p)) > abs(closed_loop(math.exp(b), p)):
            hi = b
        else:
            lo = a
    peak = max(float(mag[k]), abs(closed_loop(math.exp(0.5 * (lo + hi)), p)))
    return max(0.0, 20.0 * math.log10(peak))


# --- time domain: response to a reference phase step ----------------------------------------------

def pade_delay(T_d, order=4):
    """exp(-s T) ~ P(-s)/P(s), P(s) = sum_k (2n-k)! n! / ((2n)! k! (n-k)!) (s T)^k; (num, den) in s."""
    n = order
    c = [math.factorial(2 * n - k) * math.factorial(n)
         / (math.factorial(2 * n) * math.factorial(k) * math.factorial(n - k)) * T_d ** k
         for k in range(n + 1)]
    den = np.array(c[::-1])                                     # highest power first
    num = np.array([ck * (-1) ** k for k, ck in enumerate(c)][::-1])
    return num, den


def open_loop_rational(p, pade_order=4):
    """G(s) as num/den polynomials (highest power first), the delay as its Pade form.

    G = |K_V|/N * [ I1 (1 + s R C2) + s C1 K I2 R ] / [ s^2 C1 (1 + s R C2) ], K = |K_VP|/|K_V|.
    """
    check_params(p)
    kv = abs(p["K_V"])
    k = abs(p.get("K_VP", p["K_V"])) / kv
    R, C1, C2 = p["R_eff"], p["C1"], p["C2"]
    num = kv / p["N"] * np.array([p["I1"] * R * C2 + C1 * k * p["I2"] * R, p["I1"]])
    den = np.polymul([C1, 0.0, 0.0], [R * C2, 1.0])
    if p["T_d"] > 0:
        dn, dd = pade_delay(p["T_d"], pade_order)
        num, den = np.polymul(num, dn), np.polymul(den, dd)
    return np.trim_zeros(num, "f"), np.trim_zeros(den, "f")


def phase_step_error(t, p, step_s=1e-9, pade_order=4):
    """e(t) = step_s * L^-1{ 1 / (s (1 + G(s))) }: edge error (ref minus fb, seconds) after a
    reference phase step of step_s, from lock; by residues at the closed-loop poles (all simple)."""
    num, den = open_loop_rational(p, pade_order)
    char = np.polyadd(den, num)                       # 1 + G = char / den
    q = np.polymul(char, [1.0, 0.0])                  # E(s)/s = den / (s char)
    poles = np.roots(q)
    if np.any(poles.real[np.abs(poles) > 0] > 0):
        raise ValueError("closed loop is unstable")
    dq = np.polyder(q)
    t = np.asarray(t, dtype=float)
    e = np.zeros_like(t, dtype=complex)
    for pk in poles:
        e += np.polyval(den, pk) / np.polyval(dq, pk) * np.exp(pk * t)
    return step_s * e.real


def lock_index(e_s, window_err_s=150e-12, drift_s=5e-12, cycles=20):
    """Lock criterion on an edge-error sequence e_k (one a reference cycle, seconds): the first k from
    which, for `cycles` cycles, |e| <= window_err_s and |e_k+1 - e_k| < drift_s; None if never."""
    e = np.asarray(e_s, dtype=float)
    ok = (np.abs(e[:-1]) <= window_err_s) & (np.abs(np.diff(e)) < drift_s)
    for i in range(0, ok.size - cycles + 1):
        if ok[i:i + cycles].all():
            return i
    return None


def settling_time_s(p, step_s=1e-9, window_err_s=150e-12, drift_s=5e-12, cycles=20, t_max_s=50e-6):
    """Settling of a reference phase step of step_s from lock, sampled at reference edges
    t_k = k / f_ref, to the lock criterion of `lock_index`.  Returns (t_enter_s, t_declared_s): the
    start of the first good window of `cycles` cycles and its end (when a detector could say lock)."""
    t_ref = 1.0 / p["f_ref"]
    k = np.arange(0, int(t_max_s / t_ref) + 1)
    i = lock_index(phase_step_error(k * t_ref, p, step_s), window_err_s, drift_s, cycles)
    if i is None:
        raise ValueError("no lock within t_max_s")
    return i * t_ref, (i + cycles) * t_ref


def summary(p):
    """The loop's figures at one operating point (units in the names)."""
    return {
        "crossover_mhz": crossover_hz(p) / 1e6,
        "bw_3db_mhz": bw_3db_hz(p) / 1e6,
        "peaking_db": peaking_db(p),
        "zeta": zeta(p),
        "phase_margin_deg": phase_margin_deg(p),
        "zero_mhz": zero_hz(p) / 1e6,
        "ripple_pole_mhz": ripple_pole_hz(p) / 1e6,
        "zero_to_crossover": zero_to_crossover(p),
        "pole_to_crossover": ripple_pole_hz(p) / crossover_hz(p),
    }
