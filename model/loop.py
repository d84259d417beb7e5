#-------------------------------------------------------------------------------
# loop.py  Loop gain L(z), closed-loop transfers, bandwidth and peaking
#-------------------------------------------------------------------------------
#
#   Kd   = K_DCO / f_ref                                        UI per fine LSB per cycle
#   d    = m + r, m whole, 0 <= r < 1                           divider edge to fine word, cycles
#   L(z) = (Kp + Ki / (1 - z^-1)) * Kd * ((1 - r) z^-(m+1) + r z^-(m+2)) / (1 - z^-1)
#   H(z) = L / (1 + L)      reference-side sources to the output
#   E(z) = 1 / (1 + L)      DCO-side sources to the output
#
# With the fine word on ckl rising, d = 1.4: (0.6 z^-2 + 0.4 z^-3). The model bench takes d as measured
# on the logic (benches/model_readings.py); D is the design value, for the design figures only.
#
import math

import numpy as np
from scipy.optimize import brentq

A = 0.144       # Kp * Kd, design value
B = A / 32      # Ki * Kd: Ki = Kp / 32
D = 1.4         # fine word registered on ckl rising, 1.4 reference cycles after its divider edge
Q88 = 256.0     # kp and ki register codes


def taps(d):
    """(m, r): the fine word acts r of the way into cycle m + 1 after its sample."""
    if not (math.isfinite(d) and d >= 0):
        raise ValueError(f"latency {d!r} is not a finite number >= 0")
    m = math.floor(d + 1e-9)           # a read of 0.99999... is the whole cycle it means
    return m, max(d - m, 0.0)


def gains(f_ref, kdco_meas):
    """Kp and Ki (fine LSB per UI) as the registers hold them: normalised by the measured K_DCO."""
    kp = round(A * f_ref / kdco_meas * Q88) / Q88
    ki = round(B * f_ref / kdco_meas * Q88) / Q88
    return kp, ki


def coefficients(f_ref, kp, ki, kdco, khat_err=0.0):
    """a = Kp Kd and b = Ki Kd of the running loop; a k_hat high by khat_err raises both."""
    kd = kdco / f_ref * (1.0 + khat_err)
    return kp * kd, ki * kd


def channel_ab(f_ref, ch, khat_err=0.0):
    """a and b at a channel: the logic's own readings where the channel has them, else the registers
    the design value gives at the secant gain, with k_hat off by khat_err."""
    if ch.reading is not None:
        return ch.reading.a, ch.reading.b
    return coefficients(f_ref, *gains(f_ref, ch.kdco_meas_hz), ch.kdco_hz, khat_err)


def channel_d(ch):
    return D if ch.reading is None else ch.reading.d


def open_loop(f_hz, f_ref, a, b, d=D):
    m, r = taps(d)
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_ref)
    zi = 1.0 / z
    return (a + b / (1 - zi)) * ((1 - r) * zi ** (m + 1) + r * zi ** (m + 2)) / (1 - zi)


def closed(f_hz, f_ref, a, b, d=D):
    lg = open_loop(f_hz, f_ref, a, b, d)
    return lg / (1 + lg), 1 / (1 + lg)


def step(n, a, b, d=D):
    """phi_k (UI) for a unit phase step of the reference at sample 0, k = 0 .. n-1: the loop in time."""
    m, r = taps(d)
    phi = np.zeros(n)
    u = np.zeros(n)                  # Kd * fine word
    o = 0.0                          # divider edge phase, later = positive
    integ = 0.0
    for k in range(n):
        phi[k] = o - 1.0
        integ += b * phi[k]
        u[k] = a * phi[k] + integ
        u1 = u[k - m] if k >= m else 0.0
        u2 = u[k - m - 1] if k >= m + 1 else 0.0
        o -= (1 - r) * u1 + r * u2   # fine up = DCO faster = divider edges earlier
    return phi


HALF_POWER_DB = 10 * np.log10(0.5)


def bandwidth_peaking(f_ref, a, b, d=D):
    """Closed-loop -3 dB (half-power) bandwidth (Hz, the highest crossing) and peaking (dB, >= 0)."""
    f = np.logspace(3, np.log10(0.4999 * f_ref), 6000)
    h_db = 20 * np.log10(np.abs(closed(f, f_ref, a, b, d)[0]))
    above = np.where(h_db >= HALF_POWER_DB)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("closed loop has no -3 dB crossing below f_ref / 2")
    i = above[-1]
    g = lambda x: 20 * np.log10(abs(closed(x, f_ref, a, b, d)[0])) - HALF_POWER_DB
    bw = brentq(g, f[i], f[i + 1], xtol=1.0)
    return bw, max(0.0, float(h_db.max()))


def phase_margin(f_ref, a, b, d=D):
    f = np.logspace(3, np.log10(0.4999 * f_ref), 6000)
    lg = open_loop(f, f_ref, a, b, d)
    below = np.where(np.abs(lg) < 1)[0]
    if len(below) == 0:
        raise ValueError("open loop has no unity-gain crossing below f_ref / 2")
    i = below[0]
    return 180.0 + np.degrees(np.angle(lg[i]))


def worst(values, lo=None, hi=None):
    """The value nearest to (or furthest past) its limits: lowest margin to lo or hi."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"no finite values to judge: {values}")
    if lo is None and hi is None:
        raise ValueError("worst() needs a limit")

    def margin(v):
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m)

    return min(values, key=margin)
