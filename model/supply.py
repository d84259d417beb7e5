#-------------------------------------------------------------------------------
# supply.py  Output phase deviation for sinusoidal supply ripple
#-------------------------------------------------------------------------------
#
# Ripple A sin(2 pi fm t) on vdd, output edge deviation amplitude (s):
#   DCO        A S(fm) / (2 pi fm) |E(fm)|                   push integrated, high-passed
#   delays     A |H(fm) (p_ref_buf - p_tdc - p_retime_ff) + p_out_buf|
#   dev(fm)    sum of the two: the push's phase against the delays' is not measured, so they add
# A later ref_buf edge delays the output; a longer converter reading or a later div_rt advances it.
#
import numpy as np

from . import loop

RIPPLE_V = 5e-3
F_SWEEP = np.logspace(6, 8, 241)


def push_at(params, fm):
    """DCO push S at fm (/V): straight lines on log frequency, held beyond the ends."""
    dp = params["dco_push"]
    return np.interp(np.log10(fm), np.log10(dp["f_hz"]), dp["s_per_v"])


def deviation(params, ch, khat_err=0.0, fm=F_SWEEP, amplitude=RIPPLE_V):
    """Peak output deviation (s) at each ripple frequency: total, DCO part, delay part, and by block."""
    f_ref = params["f_ref_hz"]
    a, b = loop.channel_ab(f_ref, ch, khat_err)
    h, e = loop.closed(fm, f_ref, a, b, loop.channel_d(ch))
    p = params["delay_push_s_per_v"]
    dco = amplitude * np.abs(push_at(params, fm)) / (2 * np.pi * fm) * np.abs(e)
    parts = {"dco": dco,
             "ref_buf": amplitude * np.abs(h * p["ref_buf"]),
             "tdc": amplitude * np.abs(h * p["tdc"]),
             "retime_ff": amplitude * np.abs(h * p["retime_ff"]),
             "out_buf": amplitude * np.abs(p["out_buf"]) * np.ones_like(fm)}
    delays = amplitude * np.abs(h * (p["ref_buf"] - p["tdc"] - p["retime_ff"]) + p["out_buf"])
    return dco + delays, parts


def peak(params, ch, khat_errs=(-0.01, 0.01)):
    """Largest deviation (s) over the sweep and k_hat's residual errors, and where it falls (Hz)."""
    best = (0.0, 0.0)
    for k in khat_errs:
        dev, _ = deviation(params, ch, k)
        i = int(np.argmax(dev))
        best = max(best, (float(dev[i]), float(F_SWEEP[i])))
    return best
