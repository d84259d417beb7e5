#-------------------------------------------------------------------------------
# spur.py  Per-cycle loop with MASH, converter and fine word
#-------------------------------------------------------------------------------
#
# Sampled at ref edge k, psi_k = theta_k - N k is the DCO's phase error (UI). Divider edge k ends at
# the count C_k = N k + eps_k + C0, so with f_k the DCO frequency over [ref_k, ref_k+1):
#   x_k      = (C0 + eps_k - psi_k) / f_k                interval ref -> div_rt, s
#   y_k      = Q2(x_k + err(x_k) + n_k) / step           MASH 1-1 converter, second-order shaped
#   phi_k    = k_hat y_k - eps_k - phi_set               UI (eps two cycles late: folded into k)
#   I_k      = clamp(I_k-1 + Ki phi_k, 0, 255)
#   F_k      = clamp(round(I_k + Kp phi_k + r_k-1), 0, 255)  registered at ref_k + M + R,
#   r_k      = I_k + Kp phi_k + r_k-1 - F_k (0 at a rail)   the rounding's remainder, fed back
#   psi_k+1  = psi_k + f_k / f_ref - N + w_k,    f_k = R f(F_k-M-1) + (1 - R) f(F_k-M)
# M + R = d + phi_set f_ref: the latency from the divider edge plus the edge's place after ref
# (1.5 with the fine word on ckl rising).
# w_k is the DCO's white frequency noise as a per-cycle phase step, from its phase noise at 10 MHz
# taken as -20 dB/dec there: var(w) = 10^(L/10) (2 pi f)^2 / f_ref / (2 pi)^2 UI^2.
#
import numpy as np
from scipy.signal.windows import blackmanharris

from . import loop
from .channels import F


def rnd(x):
    """Round half up, as the RTL's (x + 0.5) >>> 0."""
    return float(np.floor(x + 0.5))

PHI_SET_S = 400e-12     # mean interval ref -> div_rt in lock (architecture, "Frequency plan")


def mash(n_int, frac, n):
    """Ratios r and eps_acc (2^-20 UI) of rtl/conrill_mash.sv, bit for bit, for n steps after the clear."""
    acc1 = acc2 = c2_d = 0
    r = np.empty(n, dtype=np.int64)
    eps = np.empty(n, dtype=np.int64)
    for k in range(n):
        s1 = acc1 + frac
        s2 = acc2 + (s1 & (F - 1))
        c1, c2 = s1 >> 20, s2 >> 20
        r[k] = n_int + c1 + c2 - c2_d
        eps[k] = acc2 - (s2 & (F - 1))
        acc1, acc2, c2_d = s1 & (F - 1), s2 & (F - 1), c2
    return r, eps


def tone_dbc(phase_rad, skip=6, half=4):
    """Largest tone of a sampled phase (rad) in dBc: a sideband of beta sin(wt) is beta / 2.
    beta from the power in the Blackman-Harris main lobe (+-4 bins), so a tone between bins reads right."""
    x = np.asarray(phase_rad, dtype=float)
    if len(x) < 64 or not np.all(np.isfinite(x)):
        raise ValueError("phase record too short or not finite")
    k = np.arange(len(x))
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = blackmanharris(len(x))
    p = np.abs(np.fft.rfft(x * w)) ** 2
    i = skip + int(np.argmax(p[skip:]))
    lobe = p[max(i - half, 0):i + half + 1].sum()
    beta = np.sqrt(4 * lobe / (len(x) * np.sum(w ** 2)))
    return 20 * np.log10(max(beta, 1e-30) / 2), i / len(x)


def dco_step_ui(params, ch, f_off=10e6):
    """rms per-cycle phase step (UI) of the DCO's white frequency noise at this channel."""
    from .noise import interp_l
    pn = params["dco_pn"]
    l_dbc = float(interp_l(pn, np.array([f_off]))[0]) + 20 * np.log10(ch.f_hz / pn["f_hz"])
    return np.sqrt(10 ** (l_dbc / 10) * (2 * np.pi * f_off) ** 2 / params["f_ref_hz"]) / (2 * np.pi)


ERR_DEGREE = 3


def err_of(params):
    """The converter's error against interval (s), as its least-squares cubic over the measured points.
    Single reads of a stage-1 count scatter by up to half a step about the smooth curve; that scatter is
    quantisation, which the MASH quantiser below carries already, so it must not be applied twice."""
    ec = params["tdc"]["err_curve"]
    xs, es = np.asarray(ec["interval_s"]), np.asarray(ec["err_s"])
    deg = min(ERR_DEGREE, len(xs) - 1)
    scale = 1e-9
    coef = np.polyfit(xs / scale, es, deg)
    lo, hi = xs[0], xs[-1]
    return lambda x: np.polyval(coef, np.clip(x, lo, hi) / scale)


def simulate(params, ch, khat_err=0.0, ncyc=1 << 16, settle=4096, seed=1,
             quantise=True, noise=True, quantise_fine=None):
    """Run the loop in lock for settle + ncyc cycles; the DCO's phase error psi (UI) of the last ncyc."""
    f_ref = params["f_ref_hz"]
    t_ref = 1.0 / f_ref
    step = params["tdc"]["step_s"]
    sigma = params["tdc"]["noise_s_rms"] if noise else 0.0
    err = err_of(params)
    n = ch.n
    if quantise_fine is None:
        quantise_fine = quantise
    rng = np.random.default_rng(seed)

    # fine word to frequency, whole codes and between
    f_code = ch.curve(np.arange(256.0))

    def f_of(word):
        i = min(int(word), 254)
        return f_code[i] + (word - i) * (f_code[i + 1] - f_code[i])

    # register values (Q8.8 gains, Q0.16 k_hat, Q4.16 phi_set)
    kp, ki = loop.gains(f_ref, ch.kdco_meas_hz) if ch.reading is None else ch.reading.gains_run
    k_hat = round(step * ch.f_hz * (1.0 + khat_err) * 65536) / 65536
    phi_set = round(PHI_SET_S * ch.f_hz * 65536) / 65536

    total = settle + ncyc
    _, eps_raw = mash(ch.n_int, ch.frac, total)
    eps16 = np.floor((eps_raw + 8) / 16) / 65536
    eps = eps_raw / F
    noise_s = rng.normal(0.0, sigma, total) if sigma > 0 else np.zeros(total)
    walk = rng.normal(0.0, dco_step_ui(params, ch), total) if noise else np.zeros(total)

    c0 = phi_set
    psi = 0.0
    integ = ch.code
    word = round(ch.code) if quantise_fine else ch.code
    t_reg = loop.D + PHI_SET_S * f_ref if ch.reading is None else ch.reading.t_reg
    m_reg, r_reg = loop.taps(t_reg)
    if m_reg < 1:
        raise ValueError(f"fine word registered {m_reg + r_reg:.2f} cycles after ref: within its own cycle")
    hist = [word] * (m_reg + 1)   # F_k-M-1 .. F_k-1
    ring1 = rng.random()          # stage-1 and stage-2 ring phases, steps
    ring2 = rng.random()
    y2_prev = 0
    r_fb = 0.0
    out = np.empty(ncyc)
    for k in range(total):
        f_k = r_reg * f_of(hist[-m_reg - 1]) + (1 - r_reg) * f_of(hist[-m_reg])
        x = (c0 + eps[k] - psi) / f_k
        v = (x + err(x) + noise_s[k]) / step
        if quantise:
            s_new = ring1 + v
            y1 = np.floor(s_new) - np.floor(ring1)
            ring1 = s_new
            t_new = ring2 + (s_new - np.floor(s_new))
            y2 = np.floor(t_new) - np.floor(ring2)
            ring2 = t_new
            y = y1 + y2 - y2_prev
            y2_prev = y2
        else:
            y = v
        phi = k_hat * y - eps16[k] - phi_set
        integ = min(max(integ + ki * phi, 0.0), 255.0)
        word_u = integ + kp * phi + r_fb
        word_new = min(max(rnd(word_u) if quantise_fine else word_u, 0.0), 255.0)
        r_fb = word_u - word_new if quantise_fine and 0.0 < word_new < 255.0 else 0.0
        if k >= settle:
            out[k - settle] = psi
        psi += f_k * t_ref - n + walk[k]
        hist = hist[1:] + [word_new]
    return out


def worst_spur(params, ch, khat_errs=(-0.01, 0.01), ncyc=1 << 16, seed=1):
    """Largest spur (dBc) over k_hat's residual errors after LMS convergence, and its frequency (Hz)."""
    found = []
    for e in khat_errs:
        psi = simulate(params, ch, khat_err=e, ncyc=ncyc, seed=seed)
        dbc, frel = tone_dbc(2 * np.pi * psi)
        found.append((dbc, frel * params["f_ref_hz"]))
    return max(found)
