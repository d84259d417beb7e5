#-------------------------------------------------------------------------------
# rows.py  The model's figures over the channel set
#-------------------------------------------------------------------------------
import numpy as np

from . import channels, loop, noise, spur, supply

BW_MIN, BW_MAX = 5e6, 15e6
# Residual errors of the two normalisations where the logic was not run (--no-lock, development only):
# k_hat after LMS convergence, K_DCO through the converter. With the logic's readings they are not used.
KHAT_ERR = 0.01
KDCO_ERR = 0.01


def loop_figures(f_ref, a, b, ds):
    """Worst bandwidth (Hz) against 5 to 15 MHz, largest peaking (dB), least phase margin (deg) over ds."""
    bws, pks, pms = [], [], []
    for d in ds:
        bw, pk = loop.bandwidth_peaking(f_ref, a, b, d)
        bws.append(bw)
        pks.append(pk)
        pms.append(loop.phase_margin(f_ref, a, b, d))
    return loop.worst(bws, BW_MIN, BW_MAX), max(pks), min(pms)


def bandwidth_peaking(params, ch):
    """Worst bandwidth (Hz), largest peaking (dB) and least phase margin (deg) of the channel: at the
    logic's own gains over the latencies the reference duty allows; without a reading, over both
    normalisations' residual errors, each at -1, 0 and +1 %, at the design latency."""
    f_ref = params["f_ref_hz"]
    if ch.reading is not None:
        return loop_figures(f_ref, ch.reading.a, ch.reading.b, ch.reading.d_set)
    out = []
    for km in (-KDCO_ERR, 0.0, KDCO_ERR):
        kp, ki = loop.gains(f_ref, ch.kdco_meas_hz * (1 + km))
        for kh in (-KHAT_ERR, 0.0, KHAT_ERR):
            a, b = loop.coefficients(f_ref, kp, ki, ch.kdco_hz, kh)
            out.append(loop_figures(f_ref, a, b, (loop.D,)))
    return (loop.worst([o[0] for o in out], BW_MIN, BW_MAX), max(o[1] for o in out), min(o[2] for o in out))


def evaluate(params, seed=1, ncyc=1 << 16, readings=None):
    """One dict of figures for each channel of the channel set, then the spur set's spurs. readings:
    the logic's Reading for each channel of the set, in order (None: the design gains and latency)."""
    if readings is not None and len(readings) != len(channels.CHANNELS):
        raise ValueError(f"{len(readings)} readings for {len(channels.CHANNELS)} channels")
    out = []
    by_n = {}
    for i, (n_int, frac) in enumerate(channels.CHANNELS):
        ch = channels.select(params, n_int, frac)
        if readings is not None:
            if readings[i] is None:
                raise ValueError(f"no reading of the logic at {ch.label}")
            ch.reading = readings[i]
        by_n[(n_int, frac)] = ch.reading
        bw, pk, pm = bandwidth_peaking(params, ch)
        jit, by = noise.jitter(params, ch, KHAT_ERR)
        dev, f_dev = supply.peak(params, ch, (-KHAT_ERR, KHAT_ERR))
        out.append({"channel": ch, "bw_mhz": bw / 1e6, "peaking_db": pk, "pm_deg": pm, "jitter_ps": jit * 1e12,
                    "jitter_by_source_ps": {k: v * 1e12 for k, v in by.items()},
                    "supply_dev_ps": dev * 1e12, "supply_worst_mhz": f_dev / 1e6})
    spurs = []
    for n_int, frac in channels.SPUR_CHANNELS:
        ch = channels.select(params, n_int, frac)
        ch.reading = by_n.get((n_int, frac))
        dbc, f_spur = spur.worst_spur(params, ch, (-KHAT_ERR, KHAT_ERR), ncyc=ncyc, seed=seed)
        spurs.append({"channel": ch, "spur_dbc": dbc, "spur_mhz": f_spur / 1e6})
    for r in out + spurs:
        for k, v in r.items():
            if isinstance(v, float) and not np.isfinite(v):
                raise ValueError(f"{k} is not finite at {r['channel'].label}")
    return out, spurs
