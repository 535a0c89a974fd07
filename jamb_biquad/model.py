"""Small-signal model of the VDGA biquad: f0, Q, responses, loop poles and output noise.

Each VDGA k is an integrator with a gain stage behind it:

    a_k = gmA_k HAp_k(s) v_p - gmA_k HAn_k(s) v_n      cell A current into z_k
    z_k = (a_k + Yc_k(s) v_cap) / Yz_k(s)               Yz = g_z + s C_z + Yc,  Yc = s C / (1 + s C R)
    w_k = beta_k(s) z_k                                 beta = gmB HB(s) / (g_w + s C_w)

Each cell path's own phase is one small delay tau: H(s) = 1 / (1 + s tau) for a lag and
1 - s tau for a lead (tau < 0). With Tp_k and Tn_k = gmA_k HA_k beta_k / Yz_k of the p and n
paths, and VDGA1 on p = in1, n = w2, VDGA2 on p = w1, n = w2,

    w2 (1 + Tn2 + Tp2 Tn1) = Tp1 Tp2 in1 + Tp2 K1 in2 + K2 in3,      K_k = beta_k Yc_k / Yz_k

and the loop's poles are the roots of 1 + Tn2 + Tp2 Tn1. The ideal loop (no lag, no loss) gives
w0 = gmA / C and Q = gmB1 / gmC1, the form of Eq. 8 of the source paper.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from . import MeasurementError, noise, response

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Vdga:
    gm_a: float           # cell A (S)
    c: float              # floating capacitor (F)
    c_z: float = 0.0      # z node besides C (F)
    g_z: float = 0.0      # 1 / r_z (S)
    r: float = 0.0        # triode lead in series with C (Ohm)
    gm_b: float = 1e-3    # cell B (S)
    g_w: float = 1e-3     # w node conductance, gmC and the output conductances, 1 / r_w (S)
    c_w: float = 0.0      # w node with its loads (F)
    tau_a: float = 0.0    # cell A's own delay from p (s)
    tau_an: float = 0.0   # cell A's own delay from n (s)
    tau_b: float = 0.0    # cell B's own delay (s)

    @property
    def beta0(self):
        return self.gm_b / self.g_w


def delay_from_phase(phase, omega):
    """tau of the path that lags by phase (rad, negative for a lead) at omega."""
    return math.tan(phase) / omega


# polynomials in s, highest power first (numpy's order)

def _lag(gm, tau):
    """gm H(s) as (numerator, denominator): a pole for a lag, a zero for a lead."""
    if tau >= 0:
        return np.array([gm]), np.array([tau, 1.0])
    return np.array([-gm * tau, gm]), np.array([1.0])


def _z_admittance(v):
    """Yz = g_z + s C_z + s C / (1 + s C R) as (numerator, denominator)."""
    series = np.array([v.c * v.r, 1.0])
    shunt = np.polymul(np.array([v.c_z, v.g_z]), series)
    return np.polyadd(shunt, np.array([v.c, 0.0])), series


def _cap_admittance(v):
    return np.array([v.c, 0.0]), np.array([v.c * v.r, 1.0])


def _beta(v):
    b_num, b_den = _lag(v.gm_b, v.tau_b)
    return b_num, np.polymul(b_den, np.array([v.c_w, v.g_w]))


def stage(v):
    """Tp, Tn (gmA HA beta / Yz from p and from n) and K (beta Yc / Yz) of one VDGA, as (numerator, denominator)."""
    beta_num, beta_den = _beta(v)
    y_num, y_den = _z_admittance(v)
    c_num, c_den = _cap_admittance(v)

    def through(gain):
        num, den = gain
        return np.polymul(np.polymul(num, beta_num), y_den), np.polymul(np.polymul(den, beta_den), y_num)

    return through(_lag(v.gm_a, v.tau_a)), through(_lag(v.gm_a, v.tau_an)), through((c_num, c_den))


def _trim(poly):
    """Drop leading coefficients that vanish against the largest one; scale s first."""
    poly = np.atleast_1d(np.asarray(poly, float))
    scale = np.max(np.abs(poly))
    nonzero = np.nonzero(np.abs(poly) > scale * 1e-12)[0]
    return poly[nonzero[0]:] if len(nonzero) else np.array([0.0])


def _parts(v):
    """Common numerator P and denominator Q of a VDGA's T = gmA HA P / Q, and its two cell A paths."""
    beta_num, beta_den = _beta(v)
    y_num, y_den = _z_admittance(v)
    return np.polymul(beta_num, y_den), np.polymul(beta_den, y_num), _lag(v.gm_a, v.tau_a), _lag(v.gm_a, v.tau_an)


def characteristic(v1, v2):
    """1 + Tn2 + Tp2 Tn1 times its least common denominator, a polynomial in s without shared roots."""
    p1, q1, _, (an1, ad1) = _parts(v1)
    p2, q2, (bp2, bd2), (an2, ad2) = _parts(v2)
    mul = lambda *polys: np.polymul(polys[0], mul(*polys[1:])) if len(polys) > 1 else polys[0]
    return np.polyadd(np.polyadd(mul(ad2, bd2, q2, ad1, q1), mul(an2, p2, bd2, ad1, q1)),
                      mul(bp2, p2, ad2, an1, p1))


def poles(v1, v2):
    """The loop's poles (rad/s). The polynomial is scaled to 10 MHz to keep its roots well conditioned."""
    poly = characteristic(v1, v2)
    unit = 2 * math.pi * 1e7
    scaled = _trim(poly * unit ** np.arange(len(poly) - 1, -1, -1))
    return np.roots(scaled / np.max(np.abs(scaled))) * unit


def dominant(v1, v2):
    """f0 (Hz) and Q of the loop's slowest pole pair, and the rightmost pole's real part (1/s).
    Below Q = 0.5 the pair is two real poles p1, p2, with w0^2 = p1 p2 and w0 / Q = -(p1 + p2)."""
    roots = poles(v1, v2)
    if len(roots) < 2:
        raise MeasurementError("the loop has fewer than two poles")
    rightmost = float(np.max(np.real(roots)))
    slow = roots[np.argsort(np.abs(roots))]
    complex_pair = next((p for p in slow[:3] if np.imag(p) > 0), None)
    if np.imag(slow[0]) == 0 and np.imag(slow[1]) == 0:
        p1, p2 = np.real(slow[0]), np.real(slow[1])
        if p1 * p2 <= 0 or p1 + p2 >= 0:
            raise MeasurementError("the loop's two slowest poles are real and not both stable")
        w0 = math.sqrt(p1 * p2)
        return w0 / (2 * math.pi), w0 / -(p1 + p2), rightmost
    w0 = abs(complex_pair)
    q = math.inf if np.real(complex_pair) >= 0 else w0 / (-2 * np.real(complex_pair))
    return w0 / (2 * math.pi), q, rightmost


def _value(pair, s):
    num, den = pair
    return np.polyval(num, s) / np.polyval(den, s)


def responses(frequency, v1, v2):
    """LP (in1), BP (in2) and HP (in3) responses at w2, and the loop determinant 1 + Tn2 + Tp2 Tn1."""
    s = 2j * math.pi * np.asarray(frequency, float)
    tp1, tn1, k1 = (_value(pair, s) for pair in stage(v1))
    tp2, tn2, k2 = (_value(pair, s) for pair in stage(v2))
    det = 1 + tn2 + tp2 * tn1
    return tp1 * tp2 / det, tp2 * k1 / det, k2 / det, det


def bandpass_f0_q(v1, v2, low=1e5, high=1e9, points=4000):
    """f0 and Q read from the BP response the way the benches read the transistors'."""
    frequency = np.geomspace(low, high, points)
    _, bp, _, _ = responses(frequency, v1, v2)
    return response.bandpass(frequency, bp)


@dataclass(frozen=True)
class Noise:
    """Output current noise densities (A/sqrt(Hz)) of the cells, the buffer's output density (V/sqrt(Hz))."""
    frequency: np.ndarray
    cell_a: np.ndarray
    cell_b: np.ndarray
    cell_c: np.ndarray
    buffer: np.ndarray
    buffer_gain: float = 1.0
    temperature: float = 300.15


def output_noise(frequency, v1, v2, sources):
    """LP output noise density (V/sqrt(Hz)) by term: each cell's current at its node through the loop."""
    s = 2j * math.pi * np.asarray(frequency, float)
    _, _, _, det = responses(frequency, v1, v2)
    t2 = _value(stage(v2)[0], s)

    def at(values):
        return np.interp(np.log(frequency), np.log(sources.frequency), values)

    def z_gain(v):
        return _value(_beta(v), s) / _value(_z_admittance(v), s)

    def w_gain(v):
        return 1 / (v.g_w + s * v.c_w)

    def lead(v):
        # the triode lead's thermal voltage in series with C drives Yc e into z
        return np.sqrt(4 * BOLTZMANN * sources.temperature * v.r) * np.abs(_value(_cap_admittance(v), s))

    gain = sources.buffer_gain
    terms = {
        "cell_a1": np.abs(t2 * z_gain(v1) / det) * at(sources.cell_a),
        "cell_b1": np.abs(t2 * w_gain(v1) / det) * at(sources.cell_b),
        "cell_c1": np.abs(t2 * w_gain(v1) / det) * at(sources.cell_c),
        "cell_a2": np.abs(z_gain(v2) / det) * at(sources.cell_a),
        "cell_b2": np.abs(w_gain(v2) / det) * at(sources.cell_b),
        "cell_c2": np.abs(w_gain(v2) / det) * at(sources.cell_c),
        "lead1": np.abs(t2 * z_gain(v1) / det) * lead(v1),
        "lead2": np.abs(z_gain(v2) / det) * lead(v2),
    }
    terms = {name: gain * value for name, value in terms.items()}
    terms["buffer"] = at(sources.buffer)
    return terms


def noise_rms(frequency, terms, low=1e5, high=1e8):
    total = np.sqrt(sum(value ** 2 for value in terms.values()))
    return noise.rms(frequency, total, low, high)


def scaled(v, **factors):
    """A copy of v with some parameters multiplied, for mismatch draws."""
    return replace(v, **{name: getattr(v, name) * factor for name, factor in factors.items()})
