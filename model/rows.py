#-------------------------------------------------------------------------------
# rows.py  The model's figures over the channel set
#-------------------------------------------------------------------------------
import numpy as np

from . import channels, loop, noise, spur, supply

BW_MIN, BW_MAX = 5e6, 15e6
# residual errors of the two normalisations: k_hat after LMS convergence, K_DCO through the converter
KHAT_ERR = 0.01
KDCO_ERR = 0.01


def bandwidth_peaking(params, ch):
    """Worst bandwidth (Hz) against 5 to 15 MHz and largest peaking (dB) over both normalisations'
    residual errors, each at -1, 0 and +1 %."""
    f_ref = params["f_ref_hz"]
    bws, pks = [], []
    for km in (-KDCO_ERR, 0.0, KDCO_ERR):
        kp, ki = loop.gains(f_ref, ch.kdco_meas_hz * (1 + km))
        for kh in (-KHAT_ERR, 0.0, KHAT_ERR):
            a, b = loop.coefficients(f_ref, kp, ki, ch.kdco_hz, kh)
            bw, pk = loop.bandwidth_peaking(f_ref, a, b)
            bws.append(bw)
            pks.append(pk)
    return loop.worst(bws, BW_MIN, BW_MAX), max(pks)


def evaluate(params, seed=1, ncyc=1 << 16):
    """One dict of figures for each channel of the channel set, then the spur set's spurs."""
    out = []
    for n_int, frac in channels.CHANNELS:
        ch = channels.select(params, n_int, frac)
        bw, pk = bandwidth_peaking(params, ch)
        jit, by = noise.jitter(params, ch, KHAT_ERR)
        dev, f_dev = supply.peak(params, ch, (-KHAT_ERR, KHAT_ERR))
        out.append({"channel": ch, "bw_mhz": bw / 1e6, "peaking_db": pk, "jitter_ps": jit * 1e12,
                    "jitter_by_source_ps": {k: v * 1e12 for k, v in by.items()},
                    "supply_dev_ps": dev * 1e12, "supply_worst_mhz": f_dev / 1e6})
    spurs = []
    for n_int, frac in channels.SPUR_CHANNELS:
        ch = channels.select(params, n_int, frac)
        dbc, f_spur = spur.worst_spur(params, ch, (-KHAT_ERR, KHAT_ERR), ncyc=ncyc, seed=seed)
        spurs.append({"channel": ch, "spur_dbc": dbc, "spur_mhz": f_spur / 1e6})
    for r in out + spurs:
        for k, v in r.items():
            if isinstance(v, float) and not np.isfinite(v):
                raise ValueError(f"{k} is not finite at {r['channel'].label}")
    return out, spurs
