#-------------------------------------------------------------------------------
# model_measure.py  Block measurements for the phase-domain model
#-------------------------------------------------------------------------------
# measure() runs plain ngspice decks at the corner and wire load that signoff set, through
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and returns the model's parameter dict. ngspice's devices are
# silent in transient: every noise figure here is an estimate from .noise at frozen bias points and
# from simulated sensitivities (the DCO's impulse sensitivity, the buffers' input slopes).
# Running this file directly is for development only (see dev_main).
import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import dco  # noqa: E402
import div as divb  # noqa: E402
import tdc as tdcb  # noqa: E402
import dcobias  # noqa: E402
import dcotrim  # noqa: E402
import ngrun  # noqa: E402
from tdcword import ring_state  # noqa: E402
from ngrun import BenchError  # noqa: E402
from model.params import DCO_GROUPS  # noqa: E402
from model.channels import SPUR_CHANNELS, F as FRAC_ONE  # noqa: E402

F_REF = 250e6
F_CHANNEL = 5.9375e9
NBANDS = 32
TUNING_CODES = (0, 128, 255)
OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
NOISE_GAP_DEC = 0.5         # widest step of a noise run's frequencies across the offsets
CLOAD = "3f"                # divider and out_buf on ckv, as the dco bench
RAMP = 100e-12              # power-up ramp of vdd and en
WARM = 6e-9                 # f within 0.1 % by 5 ns with vf started at its level (benches/lib/dcobias.py)
WARM_DYN = 12e-9            # before the kicks: each kick is judged against its own neighbours

# DCO kicks: impulse sensitivity of ring node n1 and of the ring supply vv
KICK_Q = {"n1": 5e-15, "vv": 5e-15}
KICKS = {"n1": 16, "vv": 4}
KICK_GAP = {"n1": 6, "vv": 10}      # periods from one kick to the next
KICK_WAIT = {"n1": 2, "vv": 4}      # periods after a kick before the after-fit
KICK_FIT = 3                        # edges each side
KICK_WIDTH = 4e-12

# supply push: one slow triangle about vdd (quasi-static), then two tones together about vdd
AMP = 5e-3
TONES = (30e6, 100e6)
RECORD = 1 / 30e6
TRIANGLE = 40e-9            # period; its peaks are AMP
LEAD = 10e-9                # the tones' start-up settles in it

# converter
# evenly spaced intervals alias with the quantiser when the spacing is near a whole number of steps
# (55.6 ps against 9.34 ps at tt read a slow ramp): each is moved by a golden-ratio share of 45 ps,
# which leaves no gap over a quarter of a step in the quantiser's phase for steps of 6 to 15 ps
INTERVALS = (np.linspace(157.5e-12, 642.5e-12, 8)
             + ((np.arange(1, 9) * 0.6180339887) % 1.0 - 0.5) * 45e-12)
T0_TDC = 2.2e-9
T_SAMPLE = 1.8e-9
DV = 10e-3                  # supply offsets of the push copies and of the converter's cal windows

WORDS = (["sgn"] + [f"c1_{k}" for k in range(6)] + [f"p1_{k}" for k in range(5)]
         + [f"p2_{k}" for k in range(5)])


#-------------------------------------------------------------------------------
# arithmetic
#-------------------------------------------------------------------------------
def crossings(t, v, level, direction):
    """Times where v crosses level upward (+1) or downward (-1), linearly interpolated."""
    t = np.asarray(t, float)
    s = np.asarray(v, float) - level
    if direction > 0:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def period_from_edges(times):
    """Least-squares period of equally spaced edges."""
    times = np.asarray(times, float)
    if len(times) < 3:
        raise BenchError("too few edges for a period")
    k = np.arange(len(times))
    return float(np.polyfit(k, times, 1)[0])


def kick_shift(edges, t_kick, n_fit, wait):
    """Delay of the edges after a kick against the edges before it, both lines taken to the kick's
    instant (seconds, + when the kick made the edges later)."""
    before = edges[edges < t_kick][-n_fit:]
    after = edges[edges > t_kick][wait:wait + n_fit]
    if len(before) < n_fit or len(after) < n_fit:
        raise BenchError(f"kick at {t_kick * 1e9:.3f} ns: too few edges around it")
    per = 0.5 * (period_from_edges(before) + period_from_edges(after))
    # edge numbers counted from the last edge before the kick
    kb = np.arange(-n_fit + 1, 1)
    ka = np.arange(wait + 1, wait + 1 + n_fit)
    cb = np.mean(before - kb * per)
    ca = np.mean(after - ka * per)
    return float(ca - cb), per


def lstsq_scaled(cols, y):
    """Least squares with each column scaled to unit peak first (columns of very different size)."""
    scale = np.array([np.max(np.abs(c)) or 1.0 for c in cols])
    c, *_ = np.linalg.lstsq(np.column_stack(cols) / scale, y, rcond=None)
    return c / scale


def triangle_integral(t, t0, period, amp):
    """Integral from t0 to t of one period of a triangle about zero (0, +amp, -amp, 0), V s."""
    u = np.clip((np.asarray(t, float) - t0) / period, 0.0, 1.0)
    g = np.where(u < 0.25, 2 * u * u, np.where(u < 0.75, 2 * u - 2 * u * u - 0.25, 2 * (1 - u) ** 2))
    return amp * period * g


def fit_triangle(times, t0, period, amp):
    """Quasi-static push (signed, (df/f)/V) from edge times under a supply triangle o(t): the phase
    f0 (t + S G(t)), G the integral of o, gives t_k = c0 + c1 k + c2 k^2 - S G(t_k); c2 takes a
    slow drift of the frequency."""
    t = np.asarray(times, float)
    k = np.arange(len(t), dtype=float)
    return float(-lstsq_scaled([np.ones_like(k), k, k * k, triangle_integral(t, t0, period, amp)], t)[3])


def fit_tones(times, tones, t0, amp):
    """Push magnitude of each tone from edge times t_k = c0 + c1 k + sum_j (a_j sin + b_j cos)
    (w_j (t_k - t0)): the edge displacement's amplitude times w over the tone's amplitude."""
    t = np.asarray(times, float)
    k = np.arange(len(t), dtype=float)
    cols = [np.ones_like(k), k]
    for fr in tones:
        w = 2 * math.pi * fr
        cols += [np.sin(w * (t - t0)), np.cos(w * (t - t0))]
    c = lstsq_scaled(cols, t)
    return [2 * math.pi * fr * math.hypot(c[2 + 2 * j], c[3 + 2 * j]) / amp for j, fr in enumerate(tones)]


def edge_slope(t, v, level, t_from):
    """Mean slope (V/s) of v's rising crossings of level after t_from, from the samples either side."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[:-1] > t_from))[0]
    if len(idx) < 1:
        raise BenchError("no rising edge to take a slope from")
    sl = (v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx])
    if not np.all(sl > 0):
        raise BenchError("non-positive edge slope")
    return float(np.mean(sl))


def periodic_interp(x, xs, ys):
    """Linear interpolation of a 1-periodic function sampled at xs (any order, in [0, 1))."""
    xs = np.asarray(xs, float) % 1.0
    order = np.argsort(xs)
    xs, ys = xs[order], np.asarray(ys, float)[order]
    xe = np.concatenate([xs - 1, xs, xs + 1])
    ye = np.concatenate([ys, ys, ys])
    return np.interp(np.asarray(x, float) % 1.0, xe, ye)


def lag_of(v_ref, v, n):
    """Fraction of a period by which v lags v_ref (both sampled at n equal phases of one period)."""
    a = np.asarray(v_ref, float) - np.mean(v_ref)
    b = np.asarray(v, float) - np.mean(v)
    cc = [np.dot(a, np.roll(b, -s)) for s in range(n)]
    s = int(np.argmax(cc))
    # parabolic refinement of the peak
    y0, y1, y2 = cc[(s - 1) % n], cc[s], cc[(s + 1) % n]
    den = y0 - 2 * y1 + y2
    frac = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    return ((s + frac) / n) % 1.0


def l_from_diffusion(f0, c_white, flick, offsets):
    """Phase noise L(df) in dBc/Hz of an oscillator at f0 whose edge time diffuses with c_white
    (s^2/s: var = c t; one value, or one an offset) plus a flicker part flick(df) (s^2/s at df):
    L = f0^2 (c + flick) / df^2."""
    c_white = np.broadcast_to(np.asarray(c_white, float), (len(offsets),))
    out = []
    for df, cw, fl in zip(offsets, c_white, flick):
        lin = f0 * f0 * (cw + fl) / (df * df)
        if not lin > 0:
            raise BenchError("non-positive phase-noise density")
        out.append(10 * math.log10(lin))
    return out


def l_from_edge_noise(f_clk, s_tau_white, s_tau_flick, offsets):
    """Phase noise in dBc/Hz of a clock at f_clk whose edges carry a timing error of one-sided
    density s_tau (s^2/Hz): L = (2 pi f_clk)^2 s_tau / 2."""
    out = []
    for fl in s_tau_flick:
        lin = (2 * math.pi * f_clk) ** 2 * (s_tau_white + fl) / 2
        if not lin > 0:
            raise BenchError("non-positive phase-noise density")
        out.append(10 * math.log10(lin))
    return out


def white_edge_density(sigma, f_clk):
    """One-sided density (s^2/Hz) of a white timing error of sigma rms per edge, edges at f_clk."""
    return 2 * sigma * sigma / f_clk


#-------------------------------------------------------------------------------
# ngspice files
#-------------------------------------------------------------------------------
def read_wave(path, ncols):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): time and ncols columns."""
    if not os.path.isfile(path):
        raise BenchError(f"waveform {path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as e:
        raise BenchError(f"waveform {path} is garbled: {e}")
    if data.ndim != 2 or data.shape[1] != ncols + 1 or data.shape[0] < 10:
        raise BenchError(f"waveform {path} has shape {data.shape}, {ncols + 1} columns expected")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"waveform {path} holds non-finite values or time running back")
    return data


def read_raw_ascii(path):
    """An ngspice ascii raw file: {vector name: array}."""
    if not os.path.isfile(path):
        raise BenchError(f"raw file {path} was not written")
    lines = open(path, errors="replace").read().splitlines()
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as e:
        raise BenchError(f"raw file {path} is garbled: {e}")
    names = [lines[iv + 1 + j].split()[1] for j in range(nvar)]
    vals = []
    for ln in lines[ival + 1:]:
        ln = ln.strip()
        if ln:
            vals.append(ln.split()[-1])
    if len(vals) != nvar * npts:
        raise BenchError(f"raw file {path}: {len(vals)} values for {nvar} x {npts}")
    try:
        arr = np.array([float(v.split(",")[0]) for v in vals]).reshape(npts, nvar)
    except ValueError as e:
        raise BenchError(f"raw file {path} is garbled: {e}")
    out = {}
    for j, n in enumerate(names):
        out.setdefault(n, arr[:, j])
    return out


def read_noise(path, offsets=OFFSETS):
    """A noise1 raw file (frequency, onoise_spectrum, each device's parts). Every density must be finite
    and >= 0, and the frequencies must reach from the lowest offset to the highest with no step over
    NOISE_GAP_DEC decades between them, so that no offset is extrapolated."""
    raw = read_raw_ascii(path)
    for key in ("frequency", "onoise_spectrum"):
        if key not in raw:
            raise BenchError(f"{path} holds no {key}: not a noise spectrum")
    f = raw["frequency"]
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BenchError(f"{path}: frequencies not positive, finite and rising")
    for n, a in raw.items():
        if n.startswith("onoise_"):
            if not np.all(np.isfinite(a)):
                raise BenchError(f"{path}: non-finite density in {n}")
            if np.any(a < 0):
                raise BenchError(f"{path}: negative density in {n}")
    lo, hi = min(offsets), max(offsets)
    if len(f) < 10 or f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise BenchError(f"{path}: {len(f)} points over {f[0]:.4g} to {f[-1]:.4g} Hz, where the offsets "
                         f"need ten or more over {lo:.4g} to {hi:.4g} Hz")
    a = np.searchsorted(f, lo * (1 + 1e-9), side="right") - 1
    b = np.searchsorted(f, hi * (1 - 1e-9), side="left")
    gap = float(np.max(np.diff(np.log10(f[a:b + 1]))))
    if gap > NOISE_GAP_DEC:
        raise BenchError(f"{path}: frequencies {gap:.2f} decades apart across the offsets "
                         f"(at most {NOISE_GAP_DEC})")
    return raw


def run(text, work, tag, cost, want=(), retry=True):
    figs, dev, it, _ = ngrun.run(text, work, tag, want=want, retry=retry)
    cost.add(dev, it)
    return figs


def log_cost(path):
    """(devices, iterations) of a run that stopped, read from its log (zero where it printed none)."""
    if not os.path.isfile(path):
        return 0, 0
    return ngrun.log_cost(open(path, errors="replace").read())


def head(title):
    return [f"* {title}", ngrun.header_includes().rstrip()]


def code_sources(band, code, vdd, trim=None):
    """Band and fine code lines; the range trim's too unless None (dcobias.deck_lines holds it)."""
    out = [f"Vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(5)]
    out += [f"Vf{k} f{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(8)]
    if trim is not None:
        out += dcobias.trim_sources(trim, vdd)
    return out


def dco_leaves(n1="n1", n2="n2", n3="n3", vv="vv"):
    """The DCO's leaves wired as analog/dco.sp wires them, with the ring nodes named, so that a noise
    deck can hold them."""
    return [
        f"Xhdr vdd {vv} en rel f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 0 dco_header",
        f"Xring {vv} {n1} {n2} {n3} 0 dco_ring",
        f"Xbank {n1} {n2} {n3} b0 b1 b2 b3 b4 vdd 0 dco_bank",
        f"Xtap {n1} ckv vdd 0 dco_tap",
        f"Cvv {vv} 0 '1f*wire'", f"Cn1 {n1} 0 '1f*wire'", f"Cn2 {n2} 0 '1f*wire'",
        f"Cn3 {n3} 0 '1f*wire'", "Cck ckv 0 '1f*wire'",
    ]


#-------------------------------------------------------------------------------
# DCO tuning
#-------------------------------------------------------------------------------
def dco_tuning(work, vdd, corner, cost, trim, speed=None):
    """Every band at TUNING_CODES, range trim `trim`: f (Hz), bands by codes."""
    if speed is None:
        # dco.f_guess_ghz(.., trim) against the corner's expected speed
        speed = dco.SPEED.get(corner, 0.8)
    pairs = [(b, c) for b in range(NBANDS) for c in TUNING_CODES]
    ncyc = 2
    segs, t_end = dco.schedule(pairs, ncyc, WARM, speed, trim)
    fmax = max(dco.f_guess_ghz(b, c, trim) for b, c in pairs) * 1.1e9 * speed
    text, names = dco.deck(segs, vdd, ncyc, tran_end=t_end + dco.TAIL, maxstep=1 / (50 * fmax),
                           filter_ic=dcobias.start_ic(work, vdd, cost, trim=trim), trim=trim)
    figs = run(text, work, f"mm_tuning_t{trim}", cost, want=names)
    dco.check_windows(segs, names, figs, ncyc)
    f = np.zeros((NBANDS, len(TUNING_CODES)))
    for (b, c, _, _), n in zip(segs, names):
        per = figs[n] / ncyc
        if not per > 0:
            raise BenchError(f"tuning: non-positive period at band {b} code {c}")
        f[b, TUNING_CODES.index(c)] = 1.0 / per
    if np.any(np.diff(f, axis=1) <= 0):
        raise BenchError("tuning: frequency not rising with the fine code in some band")
    if np.any(np.diff(f[:, 0]) <= 0):
        raise BenchError("tuning: frequency not rising with the band code")
    return f


def channel_band(f):
    holding = [b for b in range(NBANDS) if f[b, 0] <= F_CHANNEL <= f[b, -1]]
    if not holding:
        raise BenchError(f"no band holds {F_CHANNEL / 1e9} GHz")
    return min(holding, key=lambda b: abs(F_CHANNEL - f[b, TUNING_CODES.index(128)]))


#-------------------------------------------------------------------------------
# DCO kicks and supply push (one transient at the channel's band, code 128)
#-------------------------------------------------------------------------------
def dco_dynamic(work, vdd, band, f_est, cost, trim):
    """Kicks of charge into n1 and vv at spread phases, then vdd with a slow ramp and two tones."""
    t_est = 1.0 / f_est
    kicks = []
    t = WARM_DYN + 6 * t_est
    for node in ("n1", "vv"):
        for j in range(KICKS[node]):
            kicks.append((node, t + (j / KICKS[node]) * t_est))
            t += KICK_GAP[node] * t_est
    # one triangle from t_tri, then the tones from t_tone (each from its zero), both about vdd
    t_tri = t + 2 * t_est
    t_tone = t_tri + TRIANGLE
    t_stop = t_tone + LEAD + RECORD + 2 * t_est
    records = {"triangle": (t_tri, t_tone), "tones": (t_tone + LEAD, t_tone + LEAD + RECORD),
               "t_tri": t_tri, "t_tone": t_tone}
    tri = [(t_tri, 0.0), (t_tri + TRIANGLE / 4, AMP), (t_tri + 3 * TRIANGLE / 4, -AMP), (t_tone, 0.0)]

    tones = " + ".join(f"{AMP}*sin({2 * math.pi * fr:.8e}*(time-{t_tone:.8e}))" for fr in TONES)
    lines = head("model_measure: DCO kicks, then a supply triangle, then supply tones")
    lines += [f"Vdd vdd vtri PWL(0 0 {RAMP:.3e} {vdd})",
              "Vtri vtri vrip PWL(0 0 " + " ".join(f"{a:.8e} {b:.6e}" for a, b in tri) + ")",
              f"Brip vrip 0 V = time < {t_tone:.8e} ? 0 : {tones}",
              f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    # bias filters released and settled, as in lock (benches/lib/dcobias.py)
    lines += dcobias.deck_lines("rel", "xhdr", vdd, dcobias.start_ic(work, vdd, cost, trim=trim), trim=trim)
    lines += code_sources(band, 128, vdd) + dco_leaves() + [f"Cl ckv 0 {CLOAD}"]
    for i, (node, tk) in enumerate(kicks):
        peak = 2 * KICK_Q[node] / KICK_WIDTH          # triangle of charge q
        lines.append(f"Ik{i} 0 {node} PWL(0 0 {tk - KICK_WIDTH / 2:.9e} 0 {tk:.9e} {peak:.6e} "
                     f"{tk + KICK_WIDTH / 2:.9e} 0)")
    maxstep = t_est / 60
    lines += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {maxstep:.3e} {t_stop:.6e} 0 {maxstep:.3e} uic",
              "wrdata mm_dco_wave.txt v(ckv) v(n1) v(n2) v(n3) v(vv) v(vdd)",
              ".endc", ".end"]
    run("\n".join(lines) + "\n", work, "mm_dco", cost)
    w = read_wave(os.path.join(work, "mm_dco_wave.txt"), 6)
    if w[-1, 0] < t_stop * 0.999:
        raise BenchError("DCO run ended early")
    return w, kicks, records


def isf(w, kicks, vdd):
    """Sensitivities h(x) = edge delay / injected charge (s/C) at each kicked phase x (cycles after a
    rising ckv edge), per node, and the unkicked period's waveforms at the n1 kick phases."""
    t = w[:, 0]
    rise = crossings(t, w[:, 1], vdd / 2, +1)
    fall = crossings(t, w[:, 1], vdd / 2, -1)
    out = {"n1": ([], []), "vv": ([], [])}
    pers = []
    for node, tk in kicks:
        shift, per = kick_shift(rise, tk, KICK_FIT, KICK_WAIT[node])
        shift_f, _ = kick_shift(fall, tk, KICK_FIT, KICK_WAIT[node])
        pers.append(per)
        r0 = rise[rise <= tk][-1]
        out[node][0].append(((tk - r0) / per) % 1.0)
        out[node][1].append(0.5 * (shift + shift_f) / KICK_Q[node])
    per = float(np.median(pers))
    # one unkicked period, just before the first kick, sampled at the n1 kick phases
    tk0 = kicks[0][1]
    r0 = rise[rise < tk0 - 2 * per][-1]
    xs = np.array(out["n1"][0])
    ts = r0 + xs * per
    bias = {name: np.interp(ts, t, w[:, col]) for name, col in (("n1", 2), ("n2", 3), ("n3", 4),
                                                                ("vv", 5))}
    # the same period, finely sampled, for the ring's node-to-node lags
    fine = r0 + np.arange(240) / 240 * per
    wf = {name: np.interp(fine, t, w[:, col]) for name, col in (("n1", 2), ("n2", 3), ("n3", 4))}
    lag2 = lag_of(wf["n1"], wf["n2"], 240)
    lag3 = lag_of(wf["n1"], wf["n3"], 240)
    return out, per, xs, bias, (lag2, lag3)


def push_from_wave(w, records, vdd):
    t = w[:, 0]
    fall = crossings(t, w[:, 1], vdd / 2, -1)
    sel = {}
    for name in ("triangle", "tones"):
        a, b = records[name]
        sel[name] = fall[(fall >= a) & (fall <= b)]
        if len(sel[name]) < 100:
            raise BenchError(f"supply push: only {len(sel[name])} edges in the {name} record")
    return (fit_triangle(sel["triangle"], records["t_tri"], TRIANGLE, AMP),
            fit_tones(sel["tones"], TONES, records["t_tone"], AMP))


def dco_noise_deck(vdd, band, phases, bias, h, trim):
    """One .noise a phase: the ring nodes and vv held at that phase's values by voltage sources whose
    currents (the noise injected into each node) are summed with the node's sensitivity as weight.
    KLU breaks .noise: the deck asks for the sparse solver. A direct Newton start, and gmin stepping
    too, met singular matrices at some phases (internal nodes of idle header devices), so every
    operating point comes from source stepping; rshunt (1 Gohm, 4kT/R far below any device's noise)
    holds the bank's floating switch nodes."""
    lines = head("model_measure: DCO device noise at the cycle's bias points")
    lines += [".option sparse noopiter gminsteps=0 rshunt=1e9", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
              "Vrel rel 0 {vdd}"]
    lines += code_sources(band, 128, vdd, trim=trim)
    lines += dco_leaves()
    lines.append(f"Cl ckv 0 {CLOAD}")
    nodes = ("n1", "n2", "n3", "vv")
    for n in nodes:
        lines += [f"Vh{n} {n} 0 dc {bias[n][0]:.6f}", f"Hs{n} s{n} 0 Vh{n} 1"]
    # u = sum of h_k * i_k (the edge delay's rate, dimensionless)
    lines += [f"Eun1 u m1 sn1 0 {h['n1'][0]:.6e}", f"Eun2 m1 m2 sn2 0 {h['n2'][0]:.6e}",
              f"Eun3 m2 m3 sn3 0 {h['n3'][0]:.6e}", f"Euvv m3 0 svv 0 {h['vv'][0]:.6e}",
              "Vdum dum 0 dc 0 ac 1", "Rdum dum 0 1k noisy=0"]
    lines += [".control", "set filetype=ascii"]
    for j in range(len(phases)):
        for n in nodes:
            lines.append(f"alter vh{n} dc={bias[n][j]:.6f}")
            gname = {"n1": "eun1", "n2": "eun2", "n3": "eun3", "vv": "euvv"}[n]
            lines.append(f"alter @{gname}[gain]={h[n][j]:.6e}")
        lines += ["noise v(u) vdum dec 10 1e4 1e10 1", "setplot previous", f"write mm_dconz_{j}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


#-------------------------------------------------------------------------------
# DCO noise read at each offset, by source
#-------------------------------------------------------------------------------
HEADER_SP = os.path.join(ROOT, "analog", "dco_header.sp")
RING_INSTANCES = ("xring", "xbank", "xtap")
HEADER_SECTIONS = {
    "enable": "bias_reference", "reference": "bias_reference",
    "start-up": "bias_reference", "off state": "bias_reference",
    "base bias replica and range trim": "bias_reference",
    "base filter": "filter",
    "base cell": "base_cell",
    "cascode bias": "cascode",
    "fine bias": "fine_cells", "fine cells": "fine_cells",
    "local nets": None,
}
SECTION_TITLE = re.compile(r"^\*-{2,}\s*(\S.*?)\s*-{2,}\s*$")


def header_groups(path=None):
    """{device name: group} of the dco_header subcircuit, each device in the group of the ruled section
    title it stands under; the local nets' capacitors map to None."""
    path = path or HEADER_SP
    if not os.path.isfile(path):
        raise BenchError(f"header {path} is missing")
    out, section, inside = {}, None, False
    for ln in open(path, errors="replace").read().splitlines():
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt") and low.split()[1:2] == ["dco_header"]:
            inside = True
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        m = SECTION_TITLE.match(s)
        if m:
            section = m.group(1).lower()
            if section not in HEADER_SECTIONS:
                raise BenchError(f"{path}: unknown section '{m.group(1)}': no noise group for it")
            continue
        if not s or s[0] in "*.+$":
            continue
        name = s.split()[0].lower()
        if section is None:
            raise BenchError(f"{path}: device {name} stands under no section title")
        group = HEADER_SECTIONS[section]
        if group is None and not name.startswith("c"):
            raise BenchError(f"{path}: {name} under 'local nets', which holds capacitors only")
        if name in out:
            raise BenchError(f"{path}: device {name} named twice")
        out[name] = group
    if not inside:
        raise BenchError(f"{path} holds no subcircuit dco_header")
    return out


def device_group(dev, hdr):
    """Group of a device as a noise file names it (type letter, then its path: n.xhdr.nr1a)."""
    parts = dev.partition(".")[2].split(".")
    if len(parts) >= 2 and parts[0] in RING_INSTANCES:
        return "ring"
    if len(parts) == 2 and parts[0] == "xhdr" and hdr.get(parts[1]):
        return hdr[parts[1]]
    if len(parts) == 2 and parts[0] == "xhdr":
        where = "under 'local nets'" if parts[1] in hdr else "not in the header's file"
        raise BenchError(f"noisy header device {dev} is {where}: no noise group")
    raise BenchError(f"noisy device {dev} belongs to no noise group")


def device_spectra(raw, path):
    """{device: (thermal power, 1/f amplitude)} of a noise1 raw file, from each device's total
    onoise_<dev> and its onoise_<dev>_1overf. The other parts (_id, _igd, _igs twice each, a resistor's
    _thermal) are in the total already and are never summed again."""
    names = [n for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
    have = set(names)
    start = len("onoise_") + 1
    totals = [n for n in names if not any(n[i] == "_" and n[:i] in have for i in range(start, len(n)))]
    out = {}
    sum_sq = np.zeros_like(raw["frequency"])
    for n in totals:
        tot = raw[n]
        fl = raw.get(n + "_1overf", np.zeros_like(tot))
        th = tot ** 2 - fl ** 2
        if np.any(th < -1e-9 * tot ** 2):
            raise BenchError(f"{path}: {n}'s 1/f part exceeds its total")
        sum_sq += tot ** 2
        out[n[len("onoise_"):]] = (np.maximum(th, 0.0), fl)
    if not out:
        raise BenchError(f"{path} holds no device noise")
    if not np.allclose(sum_sq, raw["onoise_spectrum"] ** 2, rtol=1e-6, atol=0.0):
        raise BenchError(f"{path}: the devices' totals do not add up to onoise_spectrum")
    return out


def loglog_at(f, y, at):
    """y (>= 0) at the frequencies `at`, on straight lines of log y against log f between the run's
    points (of y against log f where a neighbour is zero); no point outside the run."""
    f, y, at = np.asarray(f, float), np.asarray(y, float), np.asarray(at, float)
    if np.any(at < f[0] * (1 - 1e-9)) or np.any(at > f[-1] * (1 + 1e-9)):
        raise BenchError("offset outside the noise run's frequencies")
    lf, la = np.log(f), np.log(at)
    k = np.clip(np.searchsorted(lf, la, side="right") - 1, 0, len(f) - 2)
    u = np.clip((la - lf[k]) / (lf[k + 1] - lf[k]), 0.0, 1.0)
    y0, y1 = y[k], y[k + 1]
    both = (y0 > 0) & (y1 > 0)
    g0, g1 = np.log(np.where(both, y0, 1.0)), np.log(np.where(both, y1, 1.0))
    return np.where(both, np.exp(g0 + u * (g1 - g0)), y0 + u * (y1 - y0))


def dco_pn_read(paths, f0, header=None, offsets=OFFSETS):
    """Phase noise of the DCO (dBc/Hz at each offset) from one noise1 raw file a phase of its cycle, in all
    and by source group, each device's density read at the offset itself:
      thermal  <S_th>   mean over the phases in power (the ring's cyclostationary white noise)
      1/f      <A_1/f>^2  mean of the amplitudes, squared (coherent: exact for the header's steady
               devices, an upper bound for the ring's)
      L(df) = f0^2 (c_th + c_1/f) / df^2, c = S / 2.
    Also each device's share of the total at 1 MHz (thermal, 1/f), in percent."""
    header = header or HEADER_SP
    hdr = header_groups(header)
    th, fl, group = {}, {}, {}
    for j, p in enumerate(paths):
        raw = read_noise(p, offsets)
        devs = device_spectra(raw, p)
        if j and set(devs) != set(group):
            raise BenchError(f"{p}: not the devices of {paths[0]}")
        for d, (t, a) in devs.items():
            if d not in group:
                group[d] = device_group(d, hdr)
            th.setdefault(d, []).append(loglog_at(raw["frequency"], t, offsets))
            fl.setdefault(d, []).append(loglog_at(raw["frequency"], a, offsets))
    empty = [g for g in DCO_GROUPS if g not in group.values()]
    if empty:
        raise BenchError(f"no noisy device in group(s) {', '.join(empty)} (sections of {header})")
    c_th = {d: np.mean(th[d], axis=0) / 2 for d in group}
    c_fl = {d: np.mean(fl[d], axis=0) ** 2 / 2 for d in group}
    by_c = {g: sum(c_th[d] + c_fl[d] for d in group if group[d] == g) for g in DCO_GROUPS}
    zeros = np.zeros(len(offsets))
    by_source = {g: l_from_diffusion(f0, by_c[g], zeros, offsets) for g in DCO_GROUPS}
    total = l_from_diffusion(f0, sum(c_th.values()), sum(c_fl.values()), offsets)
    k = list(offsets).index(1e6)
    c_all = sum(by_c.values())[k]
    share = {d: [100 * float(c_th[d][k] / c_all), 100 * float(c_fl[d][k] / c_all)] for d in group}
    return total, by_source, share, group


def dco_pn(work, vdd, band, cost, w, kicks, trim):
    sens, per, xs, bias, (lag2, lag3) = isf(w, kicks, vdd)
    f0 = 1.0 / per
    h_n1 = np.array(sens["n1"][1])
    # ring symmetry: n2 and n3 carry n1's sensitivity delayed by their measured lags
    h = {"n1": h_n1,
         "n2": periodic_interp(xs - lag2, sens["n1"][0], sens["n1"][1]),
         "n3": periodic_interp(xs - lag3, sens["n1"][0], sens["n1"][1]),
         "vv": periodic_interp(xs, sens["vv"][0], sens["vv"][1])}
    text = dco_noise_deck(vdd, band, xs, bias, h, trim)
    run(text, work, "mm_dco_noise", cost)
    paths = [os.path.join(work, f"mm_dconz_{j}.raw") for j in range(len(xs))]
    l_dbc, by_source, share, group = dco_pn_read(paths, f0)
    k = OFFSETS.index(1e6)
    top = sorted(share, key=lambda d: -sum(share[d]))[:10]
    by_group = {g: [sum(share[d][i] for d in share if group[d] == g) for i in (0, 1)] for g in DCO_GROUPS}
    info = {"f0": f0, "h_n1_rms": float(np.sqrt(np.mean(h_n1 ** 2))),
            "h_vv_mean": float(np.mean(sens["vv"][1])), "lags": (lag2, lag3),
            "pct_1mhz_by_source": by_group, "pct_1mhz_top_devices": {d: share[d] for d in top}}
    return {"f_hz": f0, "offsets_hz": list(OFFSETS), "l_dbc_hz": l_dbc,
            "by_source": by_source, "l_1mhz_6ghz_dbc_hz": l_dbc[k] + 20 * math.log10(6e9 / f0)}, info


#-------------------------------------------------------------------------------
# buffers: delay push (two supply copies) and edge noise (.noise at the trip point)
#-------------------------------------------------------------------------------
REF_SINE = (0.2, 0.15)          # reference pad: 0.3 Vpp sine, the slowest input the buffer takes
RT_LOAD = "0.5f"                # converter's stop input beyond the 1f*wire net
REF_LOAD = "5f"                 # as the bufs bench


def ref_push_deck(vdd):
    t_stop = 6 / F_REF
    lines = head("model_measure: ref_buf delay push") + [
        ".option method=trap noopiter",
        f"Vsin sin 0 sin({REF_SINE[0]} {REF_SINE[1]} {F_REF:.6e} 0 0 0)"]
    for tag, dv in (("l", -DV), ("h", DV)):
        lines += [f"Rs{tag} sin in_{tag} 50", f"Vdd{tag} vdd_{tag} 0 {{vdd{dv:+.4f}}}",
                  f"Xr{tag} in_{tag} out_{tag} vdd_{tag} 0 ref_buf",
                  f"Cl{tag} out_{tag} 0 {REF_LOAD}", f"Cw{tag} out_{tag} 0 '1f*wire'",
                  f".nodeset v(xr{tag}.a)={{vdd/2}} v(xr{tag}.b)={{vdd/2}} v(xr{tag}.c)={{vdd/2}}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran 1p {t_stop:.6e} 0 4p", "wrdata mm_ref_wave.txt v(out_l) v(out_h) v(sin)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def fast_push_deck(vdd, f_ck):
    """retime_ff and out_buf, each at vdd - DV and vdd + DV, from one clock at the channel's frequency."""
    t = 1.0 / f_ck
    n_cyc = 28
    t_stop = n_cyc * t
    # ckp: the prescaler's output, ckv / 2 about 25 ps late; d: the MMD's output, one ckp period high
    # in four, changing just after a falling ckp (a whole ckp period of setup)
    d_pts = ["0 0"]
    for k in range(2, n_cyc // 2, 4):
        a = (2 * k + 1) * t + 25e-12 + 30e-12
        b = a + 2 * t
        d_pts += [f"{a:.6e} 0", f"{a + 15e-12:.6e} {{vdd}}", f"{b:.6e} {{vdd}}", f"{b + 15e-12:.6e} 0"]
    lines = head("model_measure: retime_ff and out_buf delay push") + [
        ".option method=trap noopiter",
        f"Vck ckv 0 pulse(0 {{vdd}} 0 15p 15p {t / 2 - 15e-12:.6e} {t:.6e})", "Cwck ckv 0 '1f*wire'",
        f"Vckp ckp 0 pulse(0 {{vdd}} 25p 15p 15p {t - 15e-12:.6e} {2 * t:.6e})", "Cwckp ckp 0 '1f*wire'",
        f"Vd d 0 PWL({' '.join(d_pts)})", "Cwd d 0 '1f*wire'",
        f"Ven en 0 PWL(0 0 {4 * t:.6e} 0 {4 * t + 20e-12:.6e} {{vdd}})"]
    for tag, dv in (("l", -DV), ("h", DV)):
        lines += [f"Vdd{tag} vdd_{tag} 0 {{vdd{dv:+.4f}}}",
                  f"Xt{tag} d ckp ckv q_{tag} vdd_{tag} 0 retime_ff",
                  f"Cq{tag} q_{tag} 0 {RT_LOAD}", f"Cwq{tag} q_{tag} 0 '1f*wire'",
                  f"Xo{tag} ckv en out_{tag} vdd_{tag} 0 out_buf",
                  f"Co{tag} out_{tag} 0 '0.5p*cscale'", f"Cwo{tag} out_{tag} 0 '1f*wire'"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran 1p {t_stop:.6e} 0 2p uic",
              "wrdata mm_fast_wave.txt v(q_l) v(q_h) v(out_l) v(out_h) v(ckv)", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def copy_shift(t, v_lo, v_hi, vdd, t_from, direction=+1, n_min=2):
    """Mean delay of the high-supply copy's edges against the low one's (each at its own vdd/2)."""
    lo = crossings(t, v_lo, (vdd - DV) / 2, direction)
    hi = crossings(t, v_hi, (vdd + DV) / 2, direction)
    lo, hi = lo[lo > t_from], hi[hi > t_from]
    n = min(len(lo), len(hi))
    if n < n_min:
        raise BenchError(f"only {n} edges to compare between the supply copies")
    d = hi[:n] - lo[:n]
    if np.max(np.abs(d)) > 50e-12:
        raise BenchError("supply copies' edges do not pair up")
    return float(np.mean(d))


def bufs_push(work, vdd, f_ck, cost):
    text, t_stop = ref_push_deck(vdd)
    run(text, work, "mm_ref_push", cost)
    w = read_wave(os.path.join(work, "mm_ref_wave.txt"), 3)
    t = w[:, 0]
    push = {"ref_buf": copy_shift(t, w[:, 1], w[:, 2], vdd, 2 / F_REF, n_min=3) / (2 * DV)}
    slope_ref_out = edge_slope(t, w[:, 1], (vdd - DV) / 2, 2 / F_REF)
    text, t_stop = fast_push_deck(vdd, f_ck)
    run(text, work, "mm_fast_push", cost)
    w = read_wave(os.path.join(work, "mm_fast_wave.txt"), 5)
    t = w[:, 0]
    push["retime_ff"] = copy_shift(t, w[:, 1], w[:, 2], vdd, 4 / f_ck) / (2 * DV)
    push["out_buf"] = copy_shift(t, w[:, 3], w[:, 4], vdd, 12 / f_ck, n_min=10) / (2 * DV)
    return push, slope_ref_out


RAMP_IN = "Vramp {src}0 0 PWL(0 0 {t_ramp} {vdd})"
NOISE_BLOCKS = {
    # tag: (block, instance lines, input source, output node, trip search)
    "ref": ("ref_buf", ["Vin rin 0 dc {ref_dc} ac 1", "Rs rin rin2 50 noisy=0", "Xr rin2 rout vdd 0 ref_buf",
                        f"Cl rout 0 {REF_LOAD}", "Cw rout 0 '1f*wire'",
                        ".nodeset v(xr.a)={vdd/2} v(xr.b)={vdd/2} v(xr.c)={vdd/2}"], "vin", "rout", False),
    "rt": ("retime_ff", ["Vin tck tck0 dc 0 ac 1", RAMP_IN.format(src="tck", t_ramp="{t_ramp}", vdd="{vdd}"),
                         "Vtp tckp 0 dc 0", "Vtd td 0 dc 0", "Xt td tckp tck tq vdd 0 retime_ff",
                         f"Ctq tq 0 {RT_LOAD}", "Cwq tq 0 '1f*wire'"], "vin", "xt.r1", True),
    "ob": ("out_buf", ["Vin ock ock0 dc 0 ac 1", RAMP_IN.format(src="ock", t_ramp="{t_ramp}", vdd="{vdd}"),
                       "Voe oen 0 {vdd}", "Xo ock oen oout vdd 0 out_buf", "Coo oout 0 '0.5p*cscale'",
                       "Cwo oout 0 '1f*wire'"], "vin", "xo.ckb", True),
    "fr": ("tdc_front", ["Vin fst fst0 dc 0 ac 1", RAMP_IN.format(src="fst", t_ramp="{t_ramp}", vdd="{vdd}"),
                         "Vfs fsp 0 dc 0", "Vfc fcal 0 dc 0", "Xf fst fsp fcal fen fsgn vdd 0 tdc_front",
                         "Cfe fen 0 '1f*wire'"], "vin", "xf.r1", True),
}


NOISE_OP = {"ref": "noopiter", "rt": "", "ob": "", "fr": ""}
T_RAMP = 10e-9
FIRST_STAGE_LEVEL = 0.6     # of vdd: the first stage switching, the next one not yet


def bufs_trip_deck(vdd, tag):
    """A slow ramp of the block's input: the input level where its first stage's output has fallen to
    0.6 vdd (switching; the stages after it are not), and every node's voltage along the ramp."""
    name, inst, src, out, _ = NOISE_BLOCKS[tag]
    lines = head(f"model_measure: {name} switching point on a slow input ramp")
    lines += [".option rshunt=1e9", "Vdd vdd 0 {vdd}"]
    lines += [x.replace("{t_ramp}", f"{T_RAMP:.3e}") for x in inst]
    lines += [".control", "set filetype=ascii", f"tran 5p {T_RAMP:.3e}",
              f"meas tran ttrip when v({out})={FIRST_STAGE_LEVEL * vdd:.5f} fall=1",
              f"let vtrip = ttrip / {T_RAMP:.3e} * {vdd}", "print ttrip", "print vtrip",
              f"write mm_trip_{tag}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_nodeset(raw, t_at):
    """.nodeset of every node voltage of a ramp run at t_at (device-internal nodes left out)."""
    t = raw.get("time")
    if t is None:
        raise BenchError("ramp run holds no time vector")
    sets = []
    for n, v in raw.items():
        low = n.lower()
        if low == "time" or "#" in low or low.startswith("i(") or low.endswith("branch"):
            continue
        node = low[2:-1] if low.startswith("v(") else low
        sets.append(f"v({node})={float(np.interp(t_at, t, v)):.6f}")
    if not sets:
        raise BenchError("ramp run holds no node voltages")
    return [".nodeset " + " ".join(sets[i:i + 6]) if i == 0 else "+ " + " ".join(sets[i:i + 6])
            for i in range(0, len(sets), 6)]


def bufs_noise_deck(vdd, tag, op=None, vtrip=None, nodeset=()):
    """.noise of one block's first stage, its input held at the DC level found on a slow ramp where
    that stage's output has fallen to 0.6 vdd (bufs_trip_deck), so the stages after it are in a plain
    logic state: with every stage at its trip point the chain's gain made the operating point fail.
    Newton starts from the ramp's node voltages at that instant (.nodeset): at ff_cold, without them,
    retime_ff's held TSPC nodes gave no operating point by any stepping (doc/notes/
    model-measure-retime-ff-cold.md). The nodesets only start the iteration; the point is the circuit's
    own. ref_buf is AC-coupled and self-biased: its chain sits at its trip points by itself and is
    taken whole."""
    name, inst, src, out, search = NOISE_BLOCKS[tag]
    lines = head(f"model_measure: {name} noise at the switching point")
    lines += [f".option sparse {NOISE_OP[tag] if op is None else op} rshunt=1e9", "Vdd vdd 0 {vdd}"]
    for x in inst:
        x = x.replace("{ref_dc}", f"{REF_SINE[0]}").replace("{t_ramp}", f"{T_RAMP:.3e}")
        if search and x.startswith("Vin "):
            x = x.replace("dc 0 ac 1", f"dc {vtrip:.6f} ac 1")
        lines.append(x)
    lines += list(nodeset)
    lines += [".control", "set filetype=ascii"]
    lines += [f"noise v({out}) {src} dec 4 1e4 1e10 1", "setplot previous", f"write mm_nz_{tag}.raw",
              f"ac lin 1 {F_REF:.6e} {F_REF:.6e}", f"let g_{tag} = mag(v({out}))", f"print g_{tag}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_sigma(raw, gain):
    """Input-referred white (thermal) rms and 1/f density of a trip-point .noise run."""
    f = raw["frequency"]
    tot = raw["onoise_spectrum"] ** 2
    fl = sum(a ** 2 for n, a in raw.items() if n.startswith("onoise_") and n.endswith("_1overf"))
    if isinstance(fl, int):
        fl = np.zeros_like(f)
    white = np.maximum(tot - fl, 0.0)
    var = float(np.trapezoid(white, f)) / gain ** 2
    return math.sqrt(var), f, fl / gain ** 2


def bufs_noise(work, vdd, slopes, f_clk, cost):
    out, sig = {}, {}
    for tag, name in (("ref", "ref_buf"), ("rt", "retime_ff"), ("ob", "out_buf"), ("fr", "tdc_front")):
        vtrip, nodeset = None, ()
        if NOISE_BLOCKS[tag][4]:
            figs = run(bufs_trip_deck(vdd, tag), work, f"mm_trip_{tag}", cost, want=("ttrip", "vtrip"))
            vtrip = figs["vtrip"]
            nodeset = ramp_nodeset(read_raw_ascii(os.path.join(work, f"mm_trip_{tag}.raw")), figs["ttrip"])
        # the same operating point by the first way that runs clean; every try's iterations count
        tried = []
        for op in dict.fromkeys([NOISE_OP[tag], "noopiter", "noopiter gminsteps=0"]):
            try:
                figs = run(bufs_noise_deck(vdd, tag, op, vtrip, nodeset), work, f"mm_noise_{tag}", cost,
                           want=(f"g_{tag}",))
                break
            except BenchError as e:
                cost.add(*log_cost(os.path.join(work, f"mm_noise_{tag}.log")))
                tried.append(f"[{op or 'newton'}] {e}")
        else:
            raise BenchError(f"{name}: no clean operating point: " + "; ".join(tried))
        gain = figs[f"g_{tag}"]
        if not gain > 1e-3:
            raise BenchError(f"{name}: no gain from its input at the trip point ({gain:g})")
        raw = read_noise(os.path.join(work, f"mm_nz_{tag}.raw"))
        s_in, f, fl_in = edge_sigma(raw, gain)
        slope = slopes[name]
        sigma = s_in / slope
        sig[name] = sigma
        if name == "tdc_front":
            continue
        fl_tau = np.interp(np.log(OFFSETS), np.log(f), fl_in) / slope ** 2
        out[name] = {"f_hz": f_clk[name], "offsets_hz": list(OFFSETS),
                     "l_dbc_hz": l_from_edge_noise(f_clk[name], white_edge_density(sigma, f_clk[name]),
                                                   fl_tau, OFFSETS)}
    return out, sig


#-------------------------------------------------------------------------------
# converter: stage-1 words against interval at two supplies, smooth fit
#-------------------------------------------------------------------------------
def stage1_position(bits):
    """P1 = 10 c1 + s1 (modulo 640) from sgn, c1[0..5], p1[0..4], p2[0..4]."""
    c1 = sum(int(bits[1 + k]) << k for k in range(6))
    return 10 * c1 + ring_state([int(b) for b in bits[7:12]])


def fit_step(intervals, y1):
    """Least squares interval = step * y1 + offset; the error of each word against its interval."""
    y1 = np.asarray(y1, float)
    x = np.asarray(intervals, float)
    if len(set(y1.tolist())) < 3:
        raise BenchError("converter: fewer than three distinct words over the intervals")
    step, off = np.polyfit(y1, x, 1)
    if not step > 0:
        raise BenchError(f"converter: word does not rise with the interval (step {step:g})")
    return float(step), float(off), step * y1 + off - x


X_MID, X_HALF = 400e-12, 250e-12    # the curve's terms are Legendre polynomials over 150..650 ps


def curve_terms(x):
    u = (np.asarray(x, float) - X_MID) / X_HALF
    return np.column_stack([(3 * u * u - 1) / 2, (5 * u ** 3 - 3 * u) / 2])


def fit_words(chains):
    """Smooth fit of stage-1 words read in chains at two supplies.

    A chain is (intervals, words) of consecutive windows; the ring holds its phase between windows, so
    a word is y = g x + o + c2 P2(u) + c3 P3(u) + q[n] - q[n-1], q the held phase's fraction in [0, 1).
    Summed along a chain the quantisation telescopes to q[n] - q[0]: the fit is made on those running
    sums, where a single read's scatter of up to one step is bounded for the whole chain. g and o are the
    chain's own (its supply), c2 and c3 are shared. Returns (g per chain in steps/s, o per chain in steps,
    (c2, c3) in steps, each read's residual, each running sum's residual), residuals in steps."""
    nch = len(chains)
    rows, rhs = [], []
    for j, (x, y) in enumerate(chains):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if len(x) != len(y) or len(x) < 4:
            raise BenchError("converter: a chain needs four or more reads")
        terms = np.cumsum(curve_terms(x), axis=0)
        sx, n = np.cumsum(x), np.arange(1, len(x) + 1)
        csum = np.cumsum(y)
        for k in range(-1, len(x)):
            r = np.zeros(3 * nch + 2)
            if k >= 0:
                r[j], r[nch + j], r[2 * nch:2 * nch + 2] = sx[k], n[k], terms[k]
            r[2 * nch + 2 + j] = 1.0
            rows.append(r)
            rhs.append(csum[k] if k >= 0 else 0.0)
    a, b = np.array(rows), np.array(rhs)
    scale = np.max(np.abs(a), axis=0)
    scale[scale == 0] = 1.0
    c, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    c = c / scale
    g, o, cc = c[:nch], c[nch:2 * nch], c[2 * nch:2 * nch + 2]
    if not np.all(g > 0):
        raise BenchError(f"converter: word does not rise with the interval (gain {g})")
    cum_res = b - a @ c
    read_res = []
    for j, (x, y) in enumerate(chains):
        x = np.asarray(x, float)
        read_res += list(np.asarray(y, float) - (g[j] * x + o[j] + curve_terms(x) @ cc))
    return g, o, cc, np.array(read_res), cum_res


def tdc_deck(vdd, x, t_step, st=None):
    """Stage 1 over the intervals x, one a reference cycle; the converter's supply steps from vdd - DV
    to vdd + DV at t_step. Drive as the tdc bench drives it: ref and div_rt through two kit inverters
    each, fed from 0-to-vdd sources behind 1 kohm and 2 fF, the drive on its own supply."""
    starts = T0_TDC + np.arange(len(x)) / F_REF
    stops = starts + x
    t_stop = starts[-1] + T_SAMPLE + 2 * T_QUIET
    st = tdcb.STEP if st is None else st
    lines = head("model_measure: converter words against interval at two supplies")
    lines += [f".include {ROOT}/analog/tdc.sp",
              f".option method=trap rshunt=1e12 xmu={st['xmu']:.3g} chgtol={st['chgtol']:.3g} "
              f"trtol={st['trtol']:.3g} vntol={st.get('vntol', 1e-6):.3g}",
              f"Vsr sr 0 PWL({tdcb.pwl_text(starts, 0.5 / F_REF, vdd)})",
              f"Vsd sd 0 PWL({tdcb.pwl_text(stops, tdcb.STOP_HIGH, vdd)})",
              f"Rsr sr ri {tdcb.R_SRC:g}", f"Rsd sd di {tdcb.R_SRC:g}",
              f"Cri ri 0 {tdcb.C_SRC:g}", f"Cdi di 0 {tdcb.C_SRC:g}",
              "Nr1p rb ri vdd vdd pmos_rvt l=20n nfin=4", "Nr1n rb ri 0 0 nmos_rvt l=20n nfin=4",
              "Nr2p ref rb vdd vdd pmos_rvt l=20n nfin=8", "Nr2n ref rb 0 0 nmos_rvt l=20n nfin=8",
              "Nd1p db di vdd vdd pmos_rvt l=20n nfin=2", "Nd1n db di 0 0 nmos_rvt l=20n nfin=2",
              "Nd2p div_rt db vdd vdd pmos_rvt l=20n nfin=4", "Nd2n div_rt db 0 0 nmos_rvt l=20n nfin=4",
              "Vdd vdd 0 {vdd}",
              f"Vdr vdr 0 PWL(0 {{vdd-{DV}}} {t_step:.6e} {{vdd-{DV}}} {t_step + 50e-12:.6e} {{vdd+{DV}}})",
              "Vcal cal 0 0",
              "X1 ref div_rt cal " + " ".join(WORDS) + " vdr 0 tdc"]
    lines += [f"Cl_{w} {w} 0 0.5f" for w in WORDS]
    for g in ("xgro1", "xgro2"):
        lines.append(f".ic v(x1.{g}.n0)=0 v(x1.{g}.n1)={vdd} v(x1.{g}.n2)=0 v(x1.{g}.n3)={vdd} "
                     f"v(x1.{g}.n4)={vdd / 2}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=7",
              f"tran {tdcb.T_PRINT:.4g} {t_stop:.6e} 0 {st['tmax']:.4g} uic",
              "wrdata mm_tdc_words.txt " + " ".join(f"v({w})" for w in WORDS), ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


TDC_WARM = 1
TDC_ORDER_SEED = 7
T_QUIET = 200e-12           # no word bit moves this close to a sample instant


def tdc_plan():
    """Intervals of the run: warm-up reads at 400 ps, then every interval once at vdd - DV and once at
    vdd + DV, each in its own shuffled order; the supply steps in the idle span after the last low read."""
    rng = np.random.default_rng(TDC_ORDER_SEED)
    order_lo, order_hi = rng.permutation(len(INTERVALS)), rng.permutation(len(INTERVALS))
    x = np.concatenate([np.full(TDC_WARM, 400e-12), INTERVALS[order_lo], INTERVALS[order_hi]])
    n_lo = TDC_WARM + len(INTERVALS)
    t_step = T0_TDC + (n_lo - 1) / F_REF + T_SAMPLE + 2 * T_QUIET
    return x, n_lo, t_step


def tdc_measure(work, vdd, cost):
    x, n_lo, t_step = tdc_plan()
    # a run that stops on a time step too small is run again with the tdc bench's changes, in turn;
    # the stopped runs' iterations count
    tried = []
    for change in ({},) + tuple(tdcb.RETRIES):
        text, starts = tdc_deck(vdd, x, t_step, {**tdcb.STEP, **change})
        try:
            run(text, work, "mm_tdc", cost, retry=False)
            break
        except BenchError as e:
            log = os.path.join(work, "mm_tdc.log")
            if not os.path.isfile(log) or "timestep too small" not in open(log, errors="replace").read().lower():
                raise
            cost.add(*log_cost(log))
            tried.append(f"{change or 'bench setting'}: {e}")
    else:
        raise BenchError("converter: every step setting stopped: " + "; ".join(tried))
    if tried:
        print(f"# converter deck repeated {len(tried)} time(s) after a time step too small", file=sys.stderr)
    return tdc_analyse(work, vdd, x, starts, n_lo)


def held_words(t, w, vdd, ts):
    """Bits at each sample instant (linear interpolation between time points), and whether every bit
    stays on its side of vdd/2 within T_QUIET of the instant."""
    bits, quiet = [], []
    for tsi in ts:
        v = np.array([np.interp(tsi, t, w[:, j]) for j in range(w.shape[1])])
        hi = v > vdd / 2
        m = (t >= tsi - T_QUIET) & (t <= tsi + T_QUIET)
        near = w[m] > vdd / 2
        bits.append(hi.astype(int))
        quiet.append(bool(np.all(near == hi)) and m.sum() >= 2)
    return np.array(bits), quiet


def tdc_analyse(work, vdd, x, starts, n_lo):
    w = read_wave(os.path.join(work, "mm_tdc_words.txt"), len(WORDS))
    t = w[:, 0]
    ts = starts + T_SAMPLE
    if t[-1] < ts[-1] + T_QUIET:
        raise BenchError("converter run ended before its last sample")
    bits, quiet = held_words(t, w[:, 1:], vdd, ts)
    if not all(quiet[TDC_WARM - 1:]):
        late = [n for n in range(TDC_WARM - 1, len(ts)) if not quiet[n]]
        raise BenchError(f"converter: words still moving at their sample instants (cycles {late})")
    n_read = len(x) - TDC_WARM
    wrong = int(sum(bits[n][0] for n in range(TDC_WARM, len(x))))
    if wrong:
        raise BenchError(f"converter: sign set on {wrong} of {n_read} late divider edges "
                         f"(150..650 ps after ref): its words do not follow the interval")
    pos = [stage1_position(b) for b in bits]
    y1 = np.array([(pos[n] - pos[n - 1]) % 640 for n in range(TDC_WARM, len(x))], float)
    k = n_lo - TDC_WARM
    chains = [(x[TDC_WARM:n_lo], y1[:k]), (x[n_lo:], y1[k:])]
    for cx, cy in chains:
        fit_step(cx, cy)                # raises on words that do not follow the interval
    g, o, cc, read_res, cum_res = fit_words(chains)
    step = 2.0 / (g[0] + g[1])
    # the 400 ps interval's reading, in seconds, per volt of the converter's supply
    read400 = g * 400e-12 + o
    push = step * (read400[1] - read400[0]) / (2 * DV)
    xs = np.sort(INTERVALS)
    err = step * (curve_terms(xs) @ cc)
    return {"step_s": float(step), "err_curve": {"interval_s": xs.tolist(), "err_s": err.tolist()},
            "push": float(push), "offset_s": float(-step * 0.5 * (o[0] + o[1])),
            "fit": {"steps_lo_hi_s": [float(1 / g[0]), float(1 / g[1])],
                    "curve_steps": [float(c) for c in cc],
                    "read_residual_rms_steps": float(np.sqrt(np.mean(read_res ** 2))),
                    "read_residual_peak_steps": float(np.max(np.abs(read_res))),
                    "sum_residual_pp_steps": float(np.ptp(cum_res)),
                    "single_read_err_rms_s": float(np.sqrt(np.mean(np.concatenate(
                        [fit_step(cx, cy)[2] ** 2 for cx, cy in chains]))))}}


#-------------------------------------------------------------------------------
# the parameter dict
#-------------------------------------------------------------------------------
SOURCES = {
    "method": "measured by benches/model_measure.py at this corner and wire load (transistors); "
              "noise figures are estimates from .noise and simulated sensitivities",
    "tuning": "every band at fine codes 0, 128, 255, two periods a segment, at the range trim the logic "
              "picks for 5.9375 GHz (trims.table_trim); the DCO's kicks, push and noise at the same trim",
    "trims": "the logic's trim pick on transistors (benches/lib/dcotrim.py): the DCO at band 18, code 128 "
             "at each trim the pick reads for the channels (centre_hz); a channel picked onto another trim "
             "uses the table scaled by the two trims' centre-band ratio; trim_ratio, only where the cycle plant "
             "reads it, from the trims read and trim 0 (read for it), the others between read ones geometrically",
    "dco_push": "band holding 5.9375 GHz, code 128: 1 MHz is the quasi-static push from one 40 ns "
                "triangle of 5 mV peaks about vdd; 30 and 100 MHz from 5 mV tones applied together about "
                "vdd, read after 10 ns",
    "delay_push_s_per_v": "ref_buf (0.3 Vpp sine in), retime_ff (ckv to q) and out_buf: copies at "
                          "vdd -+ 10 mV; tdc: change of the 400 ps interval's reading (step and offset)",
    "dco_pn": f"impulse sensitivity from charge kicks ({KICKS['n1']} on n1, {KICKS['vv']} on vv; n2, "
              f"n3 by the ring's lags), device noise from .noise at {KICKS['n1']} bias points of the "
              "cycle (10 points a decade), each device's density read at each offset (log-log between "
              "the run's points): thermal part averaged over the cycle in power, 1/f part coherent "
              "over the cycle (an upper bound for the ring's devices); by_source groups the devices "
              "by block and by the header's section titles; the tap's own edge noise is not included",
    "dco_release_step": "the header's current released against bypassed, from two operating points of the "
                        "header alone (benches/lib/dcobias.py), taken as the frequency's step at the release",
    "div_release": "the div bench's release deck (benches/div.py release_delay): the first divider edge "
                   "after the MMD's release, from the falling ckv edge that aligns it, at 3.9375 and "
                   "5.9375 GHz and both phases of the free-running prescaler; fixed part and DCO periods "
                   "through the two frequencies",
    "buf_pn": "input-referred .noise of the first stage at its switching point over the input "
              "edge's slope, per rising edge (ref_buf: the whole self-biased chain)",
    "tdc": f"stage-1 words at {len(INTERVALS)} intervals in 150..650 ps, each read once at vdd - 10 mV "
           "and once at vdd + 10 mV in chains of consecutive windows; step, offset and a Legendre cubic "
           "error curve fitted to the chains' running sums, where the held ring's quantisation "
           "telescopes (residual in diagnostics.tdc_fit); push from the 400 ps reading at the two "
           "supplies; drive as the tdc bench's; noise "
           "from the front's first stage, twice (window opening and closing); the ring's own jitter "
           "over the window is not included",
}


def plant_takes_trims():
    """Whether the cycle plant (model/plant.py) reads trim_ratio."""
    import inspect
    from model import plant
    return "trim_ratio" in inspect.getsource(plant)


def trim_picks(centre):
    """{N: trim} the logic picks for every channel of the model (benches/lib/dcotrim.py), from one
    CentreFreq, so that each trim is read once."""
    return {n_int + frac / FRAC_ONE: centre.pick((n_int + frac / FRAC_ONE) * F_REF / 1e9)
            for n_int, frac in SPUR_CHANNELS}


def trim_ratio(read):
    """Eight factors, trim 0 = 1, from the centre frequencies read. A trim not read is the geometric mean
    of its neighbours, or the nearest step repeated beyond the last one read; trim 0's own value only
    normalises, and cancels in the plant's ratio between any two trims, which for the trims read is as
    measured."""
    if len(read) < 2:
        raise BenchError("trim ratios: fewer than two trims read")
    f = dict(read)
    for k in range(dcotrim.TRIMS):
        if k in f:
            continue
        lo = [j for j in f if j < k]
        hi = [j for j in f if j > k]
        if lo and hi:
            a, b = max(lo), min(hi)
        elif hi:
            a, b = sorted(hi)[:2]
        else:
            b, a = sorted(lo)[-1], sorted(lo)[-2]
        f[k] = f[a] * (f[b] / f[a]) ** ((k - a) / (b - a))
    return [float(f[k] / f[0]) for k in range(dcotrim.TRIMS)]


def measure_blocks(work, vdd, cost):
    """Everything but the converter: the trim picks, tuning, the DCO's push and phase noise, the buffers.
    The DCO is measured at the trim the logic picks for the 5.9375 GHz channel."""
    centre = dcotrim.CentreFreq(work, vdd, cost)
    picks = trim_picks(centre)
    # a pick that ends on trim 0 after three reads above it never reads trim 0 itself, but the
    # channel's table is scaled by its trim's frequency: read every trim picked
    for k in sorted(set(picks.values())):
        centre(k)
    trim = picks[F_CHANNEL / F_REF]
    takes = plant_takes_trims()
    # windows sized from the centre band's frequency that the pick read at this trim
    speed = centre(trim) / dco.f_guess_ghz(dcotrim.CENTRE_BAND, dcotrim.CENTRE_CODE, trim)
    f = dco_tuning(work, vdd, ngrun.env("SIGNOFF_CORNER"), cost, trim, speed=speed)
    band = channel_band(f)
    f_mid = f[band, TUNING_CODES.index(128)]

    w, kicks, records = dco_dynamic(work, vdd, band, f_mid, cost, trim)
    s_dc, s_tones = push_from_wave(w, records, vdd)
    pn, info = dco_pn(work, vdd, band, cost, w, kicks, trim)
    slope_ckv = edge_slope(w[:, 0], w[:, 1], vdd / 2, WARM_DYN)

    delay_push, slope_ref = bufs_push(work, vdd, f_mid, cost)
    slopes = {"ref_buf": 2 * math.pi * F_REF * REF_SINE[1], "retime_ff": slope_ckv, "out_buf": slope_ckv,
              "tdc_front": slope_ref}
    f_clk = {"ref_buf": F_REF, "retime_ff": F_REF, "out_buf": f_mid}
    buf_pn, sigma = bufs_noise(work, vdd, slopes, f_clk, cost)
    release = dcobias.released_level(work, vdd, cost, trim=trim)["step"]
    trims = {"table_trim": trim, "centre_band": dcotrim.CENTRE_BAND, "centre_code": dcotrim.CENTRE_CODE,
             "centre_hz": {str(k): v * 1e9 for k, v in sorted(centre.f.items())},
             "channel_trim": [[n, k] for n, k in sorted(picks.items())]}
    if takes:
        trims["trim_ratio"] = trim_ratio(centre.f)
    return {
        "tuning": {"codes": list(TUNING_CODES), "f_hz": f.tolist()},
        "trims": trims,
        "dco_push": {"f_hz": [1e6] + list(TONES), "s_per_v": [abs(s_dc)] + list(s_tones)},
        "delay_push_s_per_v": delay_push,
        "dco_pn": pn,
        "buf_pn": buf_pn,
        "fine_lsb_hz": float((f[band, -1] - f[band, 0]) / 255),
        "dco_release_step": release,
        "diagnostics": {"band": band, "s_dc_signed_per_v": s_dc, "h_n1_rms_s_per_c": info["h_n1_rms"],
                        "h_vv_mean_s_per_c": info["h_vv_mean"], "ring_lags": list(info["lags"]),
                        "dco_pn_pct_1mhz_by_source": info["pct_1mhz_by_source"],
                        "dco_pn_pct_1mhz_top_devices": info["pct_1mhz_top_devices"],
                        "edge_sigma_s": sigma},
    }


def measure(work, vdd, cost):
    """Measure the blocks at this corner and wire load; return the model's parameter dict and write
    it as model_params.json in work. Raises BenchError on any failed measure."""
    blocks = measure_blocks(work, vdd, cost)
    release = divb.release_delay(work, cost, vdd)
    tdc = tdc_measure(work, vdd, cost)
    blocks["delay_push_s_per_v"]["tdc"] = tdc["push"]
    # opening and closing edges of the window, the closing one taken equal to the opening one
    tdc_noise = math.sqrt(2) * blocks["diagnostics"]["edge_sigma_s"]["tdc_front"]
    blocks["diagnostics"].update({"tdc_fit": tdc["fit"], "tdc_offset_s": tdc["offset_s"]})
    params = {
        "corner": ngrun.env("SIGNOFF_CORNER"), "wire": float(ngrun.env("SIGNOFF_WIRE")), "vdd": vdd,
        "temp_c": float(ngrun.env("SIGNOFF_TEMP")), "f_ref_hz": F_REF,
        "tuning": blocks["tuning"],
        "trims": blocks["trims"],
        "dco_push": blocks["dco_push"],
        "delay_push_s_per_v": blocks["delay_push_s_per_v"],
        "dco_pn": blocks["dco_pn"],
        "buf_pn": blocks["buf_pn"],
        "tdc": {"step_s": tdc["step_s"], "noise_s_rms": tdc_noise, "err_curve": tdc["err_curve"]},
        "fine_lsb_hz": blocks["fine_lsb_hz"],
        "dco_release_step": blocks["dco_release_step"],
        "div_release": release,
        "sources": SOURCES,
        "diagnostics": blocks["diagnostics"],
    }
    check_finite(params, "params")
    with open(os.path.join(work, "model_params.json"), "w") as fh:
        json.dump(params, fh, indent=1)
    return params


def check_finite(x, where):
    if isinstance(x, dict):
        for k, v in x.items():
            check_finite(v, f"{where}.{k}")
    elif isinstance(x, (list, tuple)):
        for i, v in enumerate(x):
            check_finite(v, f"{where}[{i}]")
    elif isinstance(x, float) and not math.isfinite(x):
        raise BenchError(f"{where} is not finite")


#-------------------------------------------------------------------------------
# development driver
#-------------------------------------------------------------------------------
CORNERS = {"tt": ("TT", 0.70, 25, 1.0), "ss_hot": ("SS", 0.665, 125, 1.2),
           "ff_cold": ("FF", 0.735, -40, 0.8)}
LEAVES = ("ref_buf", "dco_header", "dco_ring", "dco_bank", "dco_tap", "div_presc", "div_mmd", "retime_ff",
          "div_cnt", "tdc_front", "tdc_gro", "tdc_cnt", "tdc_resid", "out_buf")


def dev_env(work, corner, wire, temp=None):
    """Header, netlist and environment as signoff gives a command bench (development only); temp: the
    corner's own unless given."""
    proc, vdd, t_corner, scale = CORNERS[corner]
    temp = t_corner if temp is None else temp
    os.makedirs(work, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hdr = os.path.join(work, "header.spice")
    with open(hdr, "w") as f:
        f.write(f"* {corner} {temp:+g} C wire={wire}\n.include {pdk}/asap7/models/ngspice/7nm_{proc}.pm\n"
                f".option seed=1 method=trap\n.temp {temp}\n.param vdd={vdd}\n.param rscale={scale}\n"
                f".param cscale={scale}\n.param wire={wire}\n")
    net = os.path.join(work, "cells.spice")
    with open(net, "w") as f:
        for c in LEAVES:
            f.write(open(os.path.join(ROOT, "analog", f"{c}.sp")).read() + "\n")
    os.environ.update({"SIGNOFF_DIR": work, "SIGNOFF_HEADER": hdr, "SIGNOFF_NETLIST": net,
                       "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                       "SIGNOFF_WIRE": str(wire)})
    return vdd


def dev_main():
    """python3 benches/model_measure.py [corner] [wire] [--blocks] [--sections=FILE]: measure() (or all but
    the converter) in build/model_measure/<point>, with the header and netlist that signoff would give.
    --sections takes the DCO noise groups from FILE's section titles in place of analog/dco_header.sp's
    (the netlist is analog/'s all the same)."""
    global HEADER_SP
    for a in sys.argv[1:]:
        if a.startswith("--sections="):
            HEADER_SP = os.path.abspath(a.split("=", 1)[1])
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    corner = args[0] if args else "tt"
    wire = float(args[1]) if len(args) > 1 else 1.0
    work = os.path.join(ROOT, "build", "model_measure", f"{corner}_wire_{wire:g}")
    vdd = dev_env(work, corner, wire)
    cost = ngrun.Cost()
    try:
        if "--blocks" in sys.argv:
            # everything but the converter, for a point where the converter fails
            b = measure_blocks(work, vdd, cost)
            print(json.dumps({k: b[k] for k in ("dco_pn", "diagnostics")}, indent=1))
            cost.report()
            return
        p = measure(work, vdd, cost)
    except BenchError as e:
        cost.report()
        ngrun.fail(str(e))
    print(json.dumps({k: p[k] for k in ("dco_push", "delay_push_s_per_v", "dco_pn", "diagnostics")},
                     indent=1))
    print(f"tdc step_s = {p['tdc']['step_s']:.4e}, noise_s_rms = {p['tdc']['noise_s_rms']:.4e}")
    cost.report()


if __name__ == "__main__":
    dev_main()
