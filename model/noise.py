#-------------------------------------------------------------------------------
# noise.py  Noise sources, their transfer to the output, jitter
#-------------------------------------------------------------------------------
#
# Every source is an output time-jitter density S_x(f), one-sided, s^2/Hz:
#   phase noise L(f) of a clock at f_c        S_x = 2 10^(L/10) / (2 pi f_c)^2
#   reference side (ref, ref_buf, converter, retime_ff, MASH residue)   times |H|^2
#   DCO side (DCO, fine quantisation)                                   times |E|^2
#   out_buf                                                             as it is
#   jitter = sqrt( integral S_x df ),  10 kHz to 100 MHz
#
import numpy as np
from scipy.signal import welch

from . import channels, loop, spur

F_LO, F_HI = 1e4, 1e8
GRID = np.logspace(np.log10(F_LO), np.log10(F_HI), 1200)

# Reference: an assumption, not a measurement (architecture, jitter table): -150 dBc/Hz floor,
# -135 dBc/Hz at 10 kHz, rising 10 dB a decade below the corner.
REF_FLOOR_DBC = -150.0
REF_10K_DBC = -135.0

SOURCES = ("dco", "tdc_inband", "tdc_outband", "fine_quant", "mash_residue", "reference",
           "ref_buf", "retime_ff", "out_buf")


def l_to_sx(l_dbc, f_c):
    return 2 * 10 ** (np.asarray(l_dbc) / 10) / (2 * np.pi * f_c) ** 2


def sx_to_l(sx, f_c):
    return 10 * np.log10(np.maximum(np.asarray(sx), 1e-300) * (2 * np.pi * f_c) ** 2 / 2)


def interp_l(spec, f):
    """L at f: straight lines on log offset between the given offsets; the end segments continue."""
    lx, ly = np.log10(spec["offsets_hz"]), np.asarray(spec["l_dbc_hz"], dtype=float)
    x = np.log10(np.asarray(f, dtype=float))
    if len(lx) == 1:
        return np.full_like(x, ly[0])
    out = np.interp(x, lx, ly)
    lo, hi = x < lx[0], x > lx[-1]
    out[lo] = ly[0] + (x[lo] - lx[0]) * (ly[1] - ly[0]) / (lx[1] - lx[0])
    out[hi] = ly[-1] + (x[hi] - lx[-1]) * (ly[-1] - ly[-2]) / (lx[-1] - lx[-2])
    return out


def integrate(sx, f=GRID, lo=F_LO, hi=F_HI):
    """rms jitter (s) of S_x over lo..hi, trapezoidal on the log grid."""
    f = np.asarray(f)
    m = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if m.sum() < 2:
        return 0.0
    return float(np.sqrt(np.trapezoid(np.asarray(sx)[m] * f[m], np.log(f[m]))))


def reference_l(f):
    f = np.asarray(f, dtype=float)
    floor = 10 ** (REF_FLOOR_DBC / 10)
    return 10 * np.log10(floor + (10 ** (REF_10K_DBC / 10) - floor) * 1e4 / f)


def mash_residue_psd(params, ch, khat_err, n=1 << 15):
    """Converter-side residue of eps_acc after cancellation on Welch's linear grid (Hz, s^2/Hz):
    khat_err eps T_DCO + err(x0 + eps T_DCO). Its tones fall between the points of a log grid."""
    _, eps_raw = spur.mash(ch.n_int, ch.frac, n)
    t_dco = 1.0 / ch.f_hz
    x = spur.PHI_SET_S + eps_raw / (1 << 20) * t_dco
    r = khat_err * (x - spur.PHI_SET_S) + spur.err_of(params)(x)
    return welch(r, fs=params["f_ref_hz"], nperseg=1 << 13, detrend="constant", window="hann")


def mash_residue(params, ch, khat_err, a, b, d=loop.D):
    """Output jitter (s rms) of the residue, summed on its own grid, and its density on GRID."""
    fw, pw = mash_residue_psd(params, ch, khat_err)
    h = np.abs(loop.closed(np.maximum(fw, 1.0), params["f_ref_hz"], a, b, d)[0]) ** 2
    m = (fw >= F_LO) & (fw <= F_HI)
    rms = float(np.sqrt(np.sum(pw[m] * h[m]) * (fw[1] - fw[0])))
    return rms, np.interp(GRID, fw, pw * h)


def fine_lsb(params, ch):
    """Fine LSB (Hz) at this channel: the tuning table's slope, or the given LSB (read at the band
    holding 5.9375 GHz) moved by the ratio of the table's slopes."""
    if "fine_lsb_hz" not in params:
        return ch.kdco_meas_hz
    ref = channels.select(params, 23, 3 << 18)
    return params["fine_lsb_hz"] * ch.kdco_meas_hz / ref.kdco_meas_hz


def sources(params, ch, khat_err=0.01, f=GRID):
    """Output time-jitter density of every source (s^2/Hz at f), and the loop's bandwidth (Hz)."""
    f_ref = params["f_ref_hz"]
    a, b = loop.channel_ab(f_ref, ch, khat_err)
    d = loop.channel_d(ch)
    h, e = loop.closed(f, f_ref, a, b, d)
    h2, e2 = np.abs(h) ** 2, np.abs(e) ** 2
    bw, _ = loop.bandwidth_peaking(f_ref, a, b, d)
    zi = np.exp(-2j * np.pi * f / f_ref)
    nyq = f_ref / 2

    # DCO: the same time-jitter density at every channel (phase noise moves as 20 log f)
    pn = params["dco_pn"]
    s = {"dco": l_to_sx(interp_l(pn, f), pn["f_hz"]) * e2}

    # converter: shaped quantisation and white noise, split at the bandwidth
    step = params["tdc"]["step_s"]
    tdc = (step ** 2 / 12 * np.abs(1 - zi) ** 4 + params["tdc"]["noise_s_rms"] ** 2) / nyq * h2
    s["tdc_inband"] = np.where(f <= bw, tdc, 0.0)
    s["tdc_outband"] = np.where(f > bw, tdc, 0.0)

    # fine word: uniform rounding each cycle with its remainder fed back, so the frequency error is
    # shaped by |1 - z^-1|^2 and the DCO's integration 1 / |1 - z^-1|^2 leaves it white in phase
    lsb = fine_lsb(params, ch)
    s["fine_quant"] = (lsb / f_ref / ch.f_hz) ** 2 / 12 / nyq * e2

    s["mash_residue"] = mash_residue(params, ch, khat_err, a, b, d)[1]
    s["reference"] = l_to_sx(reference_l(f), f_ref) * h2
    for name in ("ref_buf", "retime_ff"):
        bp = params["buf_pn"][name]
        s[name] = l_to_sx(interp_l(bp, f), bp.get("f_hz", f_ref)) * h2
    ob = params["buf_pn"]["out_buf"]
    s["out_buf"] = l_to_sx(interp_l(ob, f), ob.get("f_hz", ch.f_hz))
    return s, bw


def jitter(params, ch, khat_err=0.01):
    """Integrated jitter (s rms) in all, and by source; the sources are uncorrelated."""
    s, _ = sources(params, ch, khat_err)
    by = {k: integrate(v) for k, v in s.items() if k != "mash_residue"}
    f_ref = params["f_ref_hz"]
    a, b = loop.channel_ab(f_ref, ch, khat_err)
    by["mash_residue"] = mash_residue(params, ch, khat_err, a, b, loop.channel_d(ch))[0]
    total = float(np.sqrt(sum(v ** 2 for v in by.values())))
    return total, by
