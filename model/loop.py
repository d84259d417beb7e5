#-------------------------------------------------------------------------------
# loop.py  Loop gain L(z), closed-loop transfers, bandwidth and peaking
#-------------------------------------------------------------------------------
#
#   Kd   = K_DCO / f_ref                                        UI per fine LSB per cycle
#   L(z) = (Kp + Ki / (1 - z^-1)) * Kd * ((1 - D) z^-1 + D z^-2) / (1 - z^-1)
#   H(z) = L / (1 + L)      reference-side sources to the output
#   E(z) = 1 / (1 + L)      DCO-side sources to the output
#
import numpy as np
from scipy.optimize import brentq

A = 0.16        # Kp * Kd, design value
B = 0.0048      # Ki * Kd
D = 0.9         # fine word registered 0.9 reference cycles after its divider edge
Q88 = 256.0     # kp and ki register codes


def gains(f_ref, kdco_meas):
    """Kp and Ki (fine LSB per UI) as the registers hold them: normalised by the measured K_DCO."""
    kp = round(A * f_ref / kdco_meas * Q88) / Q88
    ki = round(B * f_ref / kdco_meas * Q88) / Q88
    return kp, ki


def coefficients(f_ref, kp, ki, kdco, khat_err=0.0):
    """a = Kp Kd and b = Ki Kd of the running loop; a k_hat high by khat_err raises both."""
    kd = kdco / f_ref * (1.0 + khat_err)
    return kp * kd, ki * kd


def open_loop(f_hz, f_ref, a, b, d=D):
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_ref)
    zi = 1.0 / z
    return (a + b / (1 - zi)) * ((1 - d) * zi + d * zi ** 2) / (1 - zi)


def closed(f_hz, f_ref, a, b, d=D):
    lg = open_loop(f_hz, f_ref, a, b, d)
    return lg / (1 + lg), 1 / (1 + lg)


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
    i = np.where(np.abs(lg) < 1)[0][0]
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
