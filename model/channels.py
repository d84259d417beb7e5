#-------------------------------------------------------------------------------
# channels.py  Channel set, band and fine word, local DCO gain
#-------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

FRAC_BITS = 20
F = 1 << FRAC_BITS

# channel set (architecture, "Loop"): (n_int, frac)
CHANNELS = [(16, 0),
            (16, F >> 6),
            (20, (F >> 1) + (F >> 6)),
            (23, 3 * F >> 2),
            (23, F - (F >> 6)),
            (24, 0)]
# The spur set adds fractions 2^-10 and 1/2 + 2^-8 with no integer part named: 20 is used, mid-range.
SPUR_CHANNELS = CHANNELS + [(20, F >> 10), (20, (F >> 1) + (F >> 8))]

# lock-time sweep over the whole channel range: N = 16.0 to 24.0 in steps of 1/4, three plant seeds each
LOCK_SWEEP = [(16 + k // 4, (k % 4) * (F >> 2)) for k in range(33)]
LOCK_SWEEP_SEEDS = (1, 2, 3)

KDCO_SPAN = 64       # K_DCO read at the lock code +-1/4 of the range (architecture, "Logic")


def trim_scale(params, n):
    """(trim, factor) of channel N: the logic's pick, and the factor from the table's trim to it (the
    two trims' measured centre-band ratio); (None, 1) where the parameters give no picks."""
    tr = params.get("trims")
    if tr is None:
        return None, 1.0
    near = [k for m, k in tr["channel_trim"] if abs(m - n) < 1e-9]
    if not near:
        raise ValueError(f"no trim pick for N = {n} in the parameters")
    k = near[0]
    return k, tr["centre_hz"][k] / tr["centre_hz"][tr["table_trim"]]


@dataclass
class Channel:
    n_int: int
    frac: int
    n: float            # N = n_int + frac / 2^20
    f_hz: float         # output frequency
    band: int
    code: float         # fine code that holds f, unquantised
    kdco_hz: float      # local gain df/dcode at code, Hz per LSB
    kdco_meas_hz: float # gain the logic measures: secant over code +-KDCO_SPAN
    curve: object       # f(code) of this band
    trim: object = None # range trim the logic picks (None: not in the parameters)
    reading: object = None  # the logic's lock time, gains and latency at this channel (None: not run)

    @property
    def label(self):
        return f"N={self.n:.6f}"


def band_curve(params, band, scale=1.0):
    t = params["tuning"]
    return PchipInterpolator(t["codes"], scale * t["f_hz"][band])


def select(params, n_int, frac):
    """The band and fine word a band search ends on: the band whose fine code for f is nearest mid-code."""
    n = n_int + frac / F
    f = n * params["f_ref_hz"]
    trim, scale = trim_scale(params, n)
    t = params["tuning"]
    lo, hi = t["codes"][0], t["codes"][-1]
    mid = 0.5 * (lo + hi)
    best = None
    for b in range(t["f_hz"].shape[0]):
        row = scale * t["f_hz"][b]
        if not row[0] <= f <= row[-1]:
            continue
        curve = band_curve(params, b, scale)
        grid = np.linspace(lo, hi, 2041)
        code = float(np.interp(f, curve(grid), grid))
        if best is None or abs(code - mid) < abs(best[1] - mid):
            best = (b, code, curve)
    if best is None:
        raise ValueError(f"no band of the tuning table holds {f / 1e9:.4f} GHz (N = {n})")
    b, code, curve = best
    kdco = float(curve(code, 1))
    c_lo, c_hi = max(lo, code - KDCO_SPAN), min(hi, code + KDCO_SPAN)
    kmeas = float((curve(c_hi) - curve(c_lo)) / (c_hi - c_lo))
    return Channel(n_int, frac, n, f, b, code, kdco, kmeas, curve, trim)
