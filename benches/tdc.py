#-------------------------------------------------------------------------------
# tdc.py  Converter bench: 40-cycle read in CI, 1,024 by hand
#-------------------------------------------------------------------------------
"""Bench `tdc`: the 1-1 MASH gated-ring converter (analog/tdc.sp).

A command bench (cells tdc_front, tdc_gro, tdc_cnt, tdc_resid). At each corner and wire load it reads one
named mismatch draw (a different one at each of the six points, DRAW_OF below).

In CI it reads one segment of CI_CYCLES analysed cycles: settle, step, stage-1 and MASH errors, power, but
not inband_err_ps or slope_db_per_dec, which the specification reads over 1,024 cycles. That read costs
1,100 to 1,900 M device evaluations a point against the architecture's 200 M (doc/notes/tdc-full-run.md),
so it runs outside CI only, with CONRILL_TDC_FULL=1 (make tdc-full). Its 1,024 analysed cycles
run as four segments of 256, each its own ngspice deck in its own folder ($SIGNOFF_DIR/segK) with eight
warm-up cycles of its own, side by side with the tighter read (CONRILL_TDC_JOBS runs at once, default 5).
Each deck holds $SIGNOFF_HEADER, $SIGNOFF_NETLIST, analog/tdc.sp and the drive; ngspice runs one thread
through benches/lib/ngrun.py. Figures, printed as `name = number`:

  inband_err_ps      rms of (y * step + offset - true interval) within 10 MHz: the four segments'
                     Hann-windowed periodograms (256 points at 250 MHz) averaged, bins 1 to 10. y is
                     decoded with the equations of rtl/conrill_tdc_decode.sv; step and offset from one
                     least-squares fit of the interval against y over all 1,024 cycles.
  slope_db_per_dec   slope of that averaged spectrum from 5 to 50 MHz: power averaged in 8 bands equally
                     spaced in log f, a least-squares line through 10 log10(power) against log10(f).
  settle_ns          latest crossing of vdd/2 by any word bit (sgn, c1, p1, p2) after a ref rising edge,
                     searched up to the next ref rising edge (words written at every time point). A crossing
                     after the capture (ckl, 1.8 ns) minus a 50 ps setup is counted in late_crossings and
                     shows in settle_ns as it is (above the row's 1.4 ns).
  en_glitches        cycles in which en1 or en2 rose above vdd/2 between 1.2 ns after ref and the next
                     ref (a window opening out of its place moves a held ring)
  step_ps, err_rms_ps            the decoded word's fitted step and full-band rms error
  stage1_step_ps, stage1_err_ps  the same for stage 1 alone (y1): a first-order quantizer reads
                                 step / sqrt(6) when it counts every edge
  power_mw           mean power from vdd over the analysed cycles (the drive's own supply excluded)
  c1_rise_ps, c1_fall_ps, c1_dir_ps, c1_spread_ps
                     the residue path's C1 (en2 rising - ring 1's last node crossing of vdd/2 before en1
                     falls, 40 ps of gating delay allowed) by the direction of that crossing, their
                     difference (rise - fall; the architecture asks <= 1 ps) and the rms within a direction
  stage2_step_ps, stage2_err_ps  en2's width fitted against stage 2's count (stage 2 alone)
  en2_resid_err_ps   rms of en2's width minus the true residue (en1 falling - that last crossing), mean
                     removed: the error the residue path adds before stage 2 counts
  resid_gain, resid_track_ps, stop_spread_ps
                     stage 2's input against stage 1's error, with no last edge defined: the slope of en2's
                     width, window to window, against minus stage 1's error (1 when stage 2 sees the whole
                     residue), the rms of what is left, and the rms place of ring 1's last crossing after
                     en1 falls (step / sqrt(12) for a ring that stops at once)
  held_drift_ps, held_drift_mean_ps
                     ring 1's held phase moving over the idle span: the part-way node's change from 50 ps
                     after en1 falls to 5 ps before it rises again, over the ring nodes' slew at mid-rail,
                     in ps forward; rms about the mean (unshaped) and the mean (an offset)
  mash_*             the MASH word's (stage 1 plus stage 2's first difference) step, rms error, in-band
                     error and slope, for the second order's progress (the RTL's SECOND_ORDER = 0 word
                     is stage 1 alone)
  tight_*            a 64-cycle read (segment 0's first 64 analysed cycles) at a tighter step setting
                     (TIGHT) beside the same cycles at the bench's setting: the decoded word's and the
                     MASH word's rms errors (the bench's step and offset fits), and tight_agree = 1
                     when each pair differs by less than three times the
                     spread of a 64-cycle rms estimate (about 1/sqrt(2 * 64) of the figure)
  devices / newton_iters / device_evals_m   the cost of every run of the point (all segments and the
                     tight read); evals_per_cycle_m over all simulated cycles

Stimulus (the 5.9375 GHz channel, N = 23.75): the interval ref -> div_rt of cycle k is
  x[k] = 400 ps + eps_acc[k] * T_DCO + 30 ps * sin(2 pi * 3 k / 1024)
with eps_acc the second-order MASH 1-1 accumulated error as rtl/conrill_mash.sv computes it (accumulators
cleared before cycle 0 of the warm-up), T_DCO = 1 / 5.9375 GHz.
Drive: ref and div_rt come through two kit inverters each, of the sizes of the last two stages of ref_buf
(4 and 8 fins) and of retime_ff (2 and 4 fins), RVT like the converter, each fed from a 0-to-vdd PWL
(30 ps edges) behind 1 kohm with 2 fF on the inverter's input; ref is a 50 % square,
div_rt high for 500 ps (one prescaler period). Word loads: 0.5 fF each
(a logic flop's input) beyond the parent's 1f*wire nets.
Mismatch: each converter device's delvtrand from N(0, 15 mV / sqrt(nfin)), one value per flattened instance
(names sorted), from python random.Random(seed); the drive has none.

Simulation (doc/notes/tdc-sim-steps.md): trap, rshunt 1e12, uic with the rings' nodes set by .ic; STEP
below sets xmu, the charge tolerance, the truncation tolerance and the largest step (a setting may
also name the method and extra options: doc/notes/tdc-step-agreement.md). No `interp`: in the
long steps of the idle spans it wrote values far outside the rails; the words are written at every time
point and read by linear interpolation at the capture instants.

A bench that cannot measure a figure stops with a message on stderr and a non-zero exit: an ngspice error,
a missing or short waveform, or a decode that leaves no samples is never printed as a figure.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402
from mismatch import read_subckts, flat_devices, draw_alters  # noqa: E402
from tdcword import ring_state  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TDC_SP = os.path.join(ROOT, "analog", "tdc.sp")

# ---- stimulus and read --------------------------------------------------------
F_REF        = 250e6
T_REF        = 1.0 / F_REF
T_DCO        = 1.0 / 5.9375e9
FRAC         = 0.75                    # N = 23.75
PHI_SET      = 400e-12
SINE_PS      = 30e-12
SINE_CYCLES  = 3                       # 3 periods in 1,024 cycles: 732 kHz
N_CYC        = 1024                    # analysed cycles (the locked rows)
N_SEG        = 4                       # segments of N_CYC / N_SEG cycles
N_WARM       = 8                       # warm-up cycles of each segment, not analysed
N_TIGHT      = 64                      # analysed cycles of the tighter-step read
CI_CYCLES    = 40                      # analysed cycles of the CI read
T0           = 2.2e-9                  # first ref rising edge
T_SAMPLE     = 1.8e-9                  # capture: ckl rises 1.8 ns after ref (45 % duty)
T_SETUP      = 50e-12
T_QUIET      = 1.2e-9                  # en1 and en2 stay low from here to the next ref (a high is a glitch)
T_EDGE       = 30e-12
R_SRC        = 1e3                     # source: 1 kohm and 2 fF (an upstream stage's output)
C_SRC        = 2e-15
STOP_HIGH    = 500e-12
T_PRINT      = 25e-12                  # tran's print step (the words are written at every time point)
F_BAND       = 10e6
SLOPE_F      = (5e6, 50e6)
SLOPE_BANDS  = 8
RUN_TIMEOUT  = 28 * 60                 # s, one ngspice run

# ---- step settings: (chgtol C, trtol, largest step s) -------------------------
STEP  = {"chgtol": 1e-17, "trtol": 7, "tmax": 10e-12, "xmu": 0.4}
TIGHT = {"chgtol": 2e-18, "trtol": 7, "tmax": 5e-12, "xmu": 0.4}
# a run that stops on "timestep too small" is run again with these changes, in turn (the stop comes and
# goes with xmu or the largest step alone: doc/notes/tdc-sim-steps.md); the bench prints how many runs
# it repeated, and their iterations count in its cost
RETRIES = ({"xmu": 0.5}, {"tmax": 5e-12})

# ---- one named draw at each point ----------------------------------------------
DRAW_OF = {("tt", 1): ("draw1", 1), ("tt", 2): ("draw2", 2),
           ("ss_hot", 1): ("draw3", 3), ("ss_hot", 2): ("draw4", 4),
           ("ff_cold", 1): ("draw5", 5), ("ff_cold", 2): ("draw6", 6),
           # the corner crossings (signoff/crossings.toml, make crossings; wire = 1 only)
           ("ss_cold", 1): ("draw7", 7), ("ff_hot", 1): ("draw8", 8),
           ("ss_rc_fast", 1): ("draw9", 9), ("ff_rc_slow", 1): ("draw10", 10)}

WORDS = (["sgn"] + [f"c1_{k}" for k in range(6)] + [f"p1_{k}" for k in range(5)]
         + [f"p2_{k}" for k in range(5)])


# ---- stimulus -----------------------------------------------------------------

def mash_eps(n, frac=FRAC, bits=20):
    """eps_acc[k] = e2[k-1] - e2[k] in UI, as rtl/conrill_mash.sv (accumulators cleared at k = -1)."""
    full = 1 << bits
    f = int(round(frac * full))
    acc1 = acc2 = 0
    out = []
    for _ in range(n):
        s1 = acc1 + f
        e1 = s1 % full
        s2 = acc2 + e1
        e2 = s2 % full
        out.append((acc2 - e2) / full)
        acc1, acc2 = e1, e2
    return np.array(out)


def intervals(n_total):
    k = np.arange(n_total)
    return PHI_SET + mash_eps(n_total) * T_DCO + SINE_PS * np.sin(2 * np.pi * SINE_CYCLES * k / N_CYC)


def pwl_text(edges, high, v):
    """0-to-v PWL: a pulse of `high` (50 % points) at each rising edge mid-time in `edges`."""
    lo, hi = 0, v
    pts = [f"0 {lo}"]
    for e in edges:
        a = e - T_EDGE / 2
        b = e + high - T_EDGE / 2
        pts += [f"{a:.6e} {lo}", f"{a + T_EDGE:.6e} {hi}", f"{b:.6e} {hi}", f"{b + T_EDGE:.6e} {lo}"]
    lines = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return "\n+ ".join(lines)


# ---- deck ---------------------------------------------------------------------

def deck(vdd, x, alters, step):
    n_total = len(x)
    starts = T0 + T_REF * np.arange(n_total)
    stops = starts + x
    t_stop = T0 + T_REF * n_total
    ic = []
    for g in ("xgro1", "xgro2"):
        ic.append(f".ic v(x1.{g}.n0)=0 v(x1.{g}.n1)={vdd} v(x1.{g}.n2)=0 v(x1.{g}.n3)={vdd} "
                  f"v(x1.{g}.n4)={vdd / 2}")
    lines = [
        "* tdc: 1-1 MASH gated-ring converter, MASH-dithered interval, one mismatch draw",
        ngrun.header_includes().rstrip(),
        f".include {TDC_SP}",
        f".option method={step.get('method', 'trap')} rshunt=1e12 xmu={step['xmu']:.3g} chgtol={step['chgtol']:.3g} "
        f"trtol={step['trtol']:.3g} vntol={step.get('vntol', 1e-6):.3g} {step.get('extra', '')}",
        "*---- drive: the last two stages of ref_buf and of retime_ff, from 1 kohm sources",
        f"Vsr sr 0 PWL({pwl_text(starts, T_REF / 2, vdd)})",
        f"Vsd sd 0 PWL({pwl_text(stops, STOP_HIGH, vdd)})",
        f"Rsr sr ri {R_SRC:g}",
        f"Rsd sd di {R_SRC:g}",
        f"Cri ri 0 {C_SRC:g}",
        f"Cdi di 0 {C_SRC:g}",
        "Nr1p rb ri vdd vdd pmos_rvt l=20n nfin=4",
        "Nr1n rb ri 0 0 nmos_rvt l=20n nfin=4",
        "Nr2p ref rb vdd vdd pmos_rvt l=20n nfin=8",
        "Nr2n ref rb 0 0 nmos_rvt l=20n nfin=8",
        "Nd1p db di vdd vdd pmos_rvt l=20n nfin=2",
        "Nd1n db di 0 0 nmos_rvt l=20n nfin=2",
        "Nd2p div_rt db vdd vdd pmos_rvt l=20n nfin=4",
        "Nd2n div_rt db 0 0 nmos_rvt l=20n nfin=4",
        "Vdd vdd 0 {vdd}",
        "Vdr vdr 0 {vdd}",
        "Vcal cal 0 0",
        "X1 ref div_rt cal " + " ".join(WORDS) + " vdr 0 tdc",
    ]
    lines += [f"Cl_{w} {w} 0 0.5f" for w in WORDS]
    lines += ic
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += alters
    t_a = T0 + T_REF * N_WARM
    lines += [
        f"tran {T_PRINT:.4g} {t_stop:.6g} 0 {step['tmax']:.4g} uic",
        f"meas tran iavg avg i(vdr) from={t_a:.6g} to={t_stop:.6g}",
        "print iavg",
        "wrdata words.txt " + " ".join(f"v({w})" for w in WORDS) + " v(x1.en1) v(x1.en2) "
        + " ".join(f"v(x1.xgro1.n{k})" for k in range(5)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- decode: the equations of rtl/conrill_tdc_decode.sv --------------------------

def mod_diff(a, b, m):
    return a - b if a >= b else a + m - b


SECOND_ORDER = False         # the RTL decode's default (parameter SECOND_ORDER)


def decode(bits):
    """bits: (cycles, 17) of sgn, c1[0..5], p1[0..4], p2[0..4]. Returns (y, y1, ym) per cycle from the
    third on (the decode needs two windows of history): y the decoded word as the RTL gives it, y1 stage
    1 alone, ym the MASH (y1 plus stage 2's first difference), all signed."""
    pos, s2 = [], []
    for b in bits:
        c1 = sum(int(b[1 + k]) << k for k in range(6))
        pos.append(10 * c1 + ring_state(b[7:12]))
        s2.append(ring_state(b[12:17]))
    y1s, yms = [], []
    for n in range(2, len(bits)):
        y1 = mod_diff(pos[n], pos[n - 1], 640)
        y2 = mod_diff(s2[n], s2[n - 1], 10)
        y2_d1 = mod_diff(s2[n - 1], s2[n - 2], 10)
        sg = -1 if bits[n][0] else 1
        y1s.append(sg * y1)
        yms.append(sg * (y1 + y2 - y2_d1))
    y1s, yms = np.array(y1s, dtype=float), np.array(yms, dtype=float)
    return (yms if SECOND_ORDER else y1s), y1s, yms


# ---- figures ------------------------------------------------------------------

def periodogram(err):
    """Hann-windowed two-sided power per bin, normalised by the mean of the window squared (without the
    window the leakage of the shaped high-frequency error fills the low bins)."""
    n = len(err)
    e = err - err.mean()
    w = np.hanning(n)
    p = np.abs(np.fft.rfft(e * w)) ** 2 / (n ** 2 * np.mean(w ** 2))
    f = np.arange(len(p)) * F_REF / n
    return f, p


def spectrum_figures(errs):
    """In-band rms and 5-50 MHz slope of the averaged periodogram of equal-length error segments."""
    f, p = periodogram(errs[0])
    for e in errs[1:]:
        p = p + periodogram(e)[1]
    p = p / len(errs)
    band = (f > 0) & (f <= F_BAND)
    inband = math.sqrt(2 * p[band].sum())
    edges = np.logspace(math.log10(SLOPE_F[0]), math.log10(SLOPE_F[1]), SLOPE_BANDS + 1)
    xs, ys = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        m = (f >= lo) & (f < hi)
        if m.sum() == 0:
            raise ngrun.BenchError(f"no FFT bin between {lo:.3g} and {hi:.3g} Hz")
        xs.append(math.log10(math.sqrt(lo * hi)))
        ys.append(10 * math.log10(p[m].mean()))
    slope = float(np.polyfit(xs, ys, 1)[0])
    return inband, slope


def settle(t, v, vdd, starts):
    """(latest crossing of vdd/2 by any word after each ref rising edge up to the next, the crossings
    after the capture minus setup as (cycle, word, ns))."""
    worst, late = 0.0, []
    hi = v > vdd / 2
    for cyc, t_ref in enumerate(starts):
        idx = np.nonzero((t >= t_ref) & (t < t_ref + T_REF - 1e-15))[0]
        if len(idx) < 10:
            raise ngrun.BenchError("too few word samples in a cycle")
        seg = hi[idx]
        for i, c in zip(*np.nonzero(seg[1:] != seg[:-1])):
            k = idx[i]
            v0, v1 = v[k, c], v[k + 1, c]
            tc = t[k] + (t[k + 1] - t[k]) * (vdd / 2 - v0) / (v1 - v0) - t_ref
            worst = max(worst, tc)
            if tc > T_SAMPLE - T_SETUP:
                late.append((cyc, WORDS[c], tc * 1e9))
    return worst, late


def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] of v through level, linearly interpolated."""
    hi = v > level
    out = []
    for i in np.nonzero(hi[1:] != hi[:-1])[0]:
        tc = t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])
        out.append((tc, 1 if hi[i + 1] else -1))
    return out


def residue_path(t, en, ring, vdd, starts):
    """Per analysed cycle: (C1, direction of ring 1's last edge, true residue, en2's width, held-phase
    drift), as the module's docstring defines them; NaN where a cycle has no such event."""
    mid = vdd / 2
    e1 = crossings(t, en[:, 0], mid)
    e2 = crossings(t, en[:, 1], mid)
    nodes = [crossings(t, ring[:, k], mid) for k in range(5)]
    slews = []
    for k in range(5):
        for tc, _ in nodes[k][:400]:
            i = np.searchsorted(t, tc)
            if 0 < i < len(t):
                slews.append(abs(ring[i, k] - ring[i - 1, k]) / (t[i] - t[i - 1]))
    slew = float(np.median(slews)) if slews else float("nan")
    rows = []
    for t_ref in starts:
        r1 = [tc for tc, d in e1 if t_ref <= tc < t_ref + T_QUIET and d > 0]
        f1 = [tc for tc, d in e1 if t_ref <= tc < t_ref + T_QUIET and d < 0]
        r2 = [tc for tc, d in e2 if t_ref <= tc < t_ref + T_QUIET and d > 0]
        f2 = [tc for tc, d in e2 if t_ref <= tc < t_ref + T_QUIET and d < 0]
        nxt = [tc for tc, d in e1 if t_ref + T_REF <= tc < t_ref + T_REF + T_QUIET and d > 0]
        if not (r1 and f1 and r2 and f2):
            rows.append((np.nan,) * 5)
            continue
        edges = [(tc, d) for k in range(5) for tc, d in nodes[k] if r1[0] <= tc < f1[-1] + 40e-12]
        if not edges:
            rows.append((np.nan,) * 5)
            continue
        t_last, d_last = max(edges)
        drift = np.nan
        if nxt:
            th, tn = f1[-1] + 50e-12, nxt[0] - 5e-12
            vh = np.array([np.interp(th, t, ring[:, k]) for k in range(5)])
            k = int(np.argmin(np.abs(vh - mid)))
            if 0.1 * vdd < vh[k] < 0.9 * vdd:
                heading = np.sign(vh[k] - np.interp(th - 60e-12, t, ring[:, k]))
                drift = heading * (np.interp(tn, t, ring[:, k]) - vh[k]) / slew
        rows.append((r2[0] - t_last, d_last, f1[-1] - t_last, f2[-1] - r2[0], drift))
    return np.array(rows)


def residue_figures(rs, y2):
    """C1 by direction, stage 2 alone against en2's width, en2's width against the true residue, and the
    held-phase drift (ps). No row reads these: a figure that a read cannot give (too few last edges of one
    direction, stage 2's count constant, no part-way node) is left out with a message on stderr."""
    ok = ~np.isnan(rs[:, 0])
    c1, d, res, w2 = rs[ok, 0], rs[ok, 1], rs[ok, 2], rs[ok, 3]
    out = {}
    if (d > 0).sum() >= 2 and (d < 0).sum() >= 2:
        out["c1_rise_ps"] = float(c1[d > 0].mean()) * 1e12
        out["c1_fall_ps"] = float(c1[d < 0].mean()) * 1e12
        out["c1_dir_ps"] = out["c1_rise_ps"] - out["c1_fall_ps"]
        out["c1_spread_ps"] = float(np.sqrt(0.5 * (c1[d > 0].var() + c1[d < 0].var()))) * 1e12
    else:
        print(f"tdc: C1 by direction not measured: {(d > 0).sum()} rising and {(d < 0).sum()} falling "
              "last edges", file=sys.stderr)
    yy = y2[ok]
    if len(yy) > 2 and np.ptp(yy) > 0:
        a2, b2 = np.polyfit(yy, w2, 1)
        out["stage2_step_ps"] = float(a2) * 1e12
        out["stage2_err_ps"] = float(np.sqrt(np.mean((a2 * yy + b2 - w2) ** 2))) * 1e12
    else:
        print("tdc: stage 2 alone not measured: its count did not change", file=sys.stderr)
    if len(w2) > 2:
        out["en2_resid_err_ps"] = float((w2 - res).std()) * 1e12
    dr = rs[:, 4][~np.isnan(rs[:, 4])]
    if len(dr) > 2:
        out["held_drift_mean_ps"] = float(dr.mean()) * 1e12
        out["held_drift_ps"] = float(dr.std()) * 1e12
    else:
        print("tdc: held-phase drift not measured: no part-way node", file=sys.stderr)
    return out


def tracking_figures(dw2, err1, resid):
    """What the MASH needs of stage 2, read without defining the last edge: window to window, en2's width
    must change by minus stage 1's error (err1 = fitted y1 * step + offset - interval = e1[n-1] - e1[n]).
    dw2, err1: (s) pairs of consecutive analysed windows; resid: (s) en1 falling - ring 1's last crossing.
    resid_gain is the slope of dw2 against -err1 (1 when stage 2 sees the whole residue), resid_track_ps
    the rms of dw2 + err1 (what the MASH leaves before stage 2's own quantization), stop_spread_ps the
    rms of the last crossing's place: step / sqrt(12) for a ring that stops at once, more for one that
    runs on after en1 falls and slows."""
    out = {}
    ok = ~(np.isnan(dw2) | np.isnan(err1))
    if ok.sum() > 2 and np.ptp(err1[ok]) > 0:
        out["resid_gain"] = float(np.polyfit(-err1[ok], dw2[ok], 1)[0])
        out["resid_track_ps"] = float(np.sqrt(np.mean((dw2[ok] + err1[ok]) ** 2))) * 1e12
    else:
        print("tdc: stage 2's tracking of the residue not measured: too few windows with en2", file=sys.stderr)
    r = resid[~np.isnan(resid)]
    if len(r) > 2:
        out["stop_spread_ps"] = float(r.std()) * 1e12
    return out


def header_param(name):
    text = open(ngrun.env("SIGNOFF_HEADER")).read()
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not m:
        raise ngrun.BenchError(f"no .param {name} in $SIGNOFF_HEADER")
    return float(m.group(1))


def run_segment(vdd, x, alters, step, workdir, tag):
    """One deck over x (warm-up included). Returns a dict of its decoded words and waveforms' figures."""
    reruns, lost = 0, 0
    while True:
        try:
            figs, ndev, iters, _ = ngrun.run(deck(vdd, x, alters, dict(step, **RETRIES[reruns - 1])
                                                  if reruns else step),
                                             workdir, tag, want=("iavg",), timeout_s=RUN_TIMEOUT)
            break
        except subprocess.TimeoutExpired:
            raise ngrun.BenchError(f"{workdir}/{tag}.sp: ngspice ran over {RUN_TIMEOUT // 60} minutes")
        except ngrun.BenchError as e:
            log = os.path.join(workdir, f"{tag}.log")
            if (reruns == len(RETRIES) or not os.path.isfile(log)
                    or "timestep too small" not in open(log, errors="replace").read().lower()):
                raise
            m = re.search(r"^\s*Total iterations\s*=\s*(\d+)", open(log, errors="replace").read(), re.M)
            if not m:
                raise ngrun.BenchError(f"{log}: the stopped run printed no iteration count")
            lost += int(m.group(1))
            os.replace(log, os.path.join(workdir, f"{tag}_stopped{reruns}.log"))
            print(f"tdc: {tag} stopped on a time step too small ({e}); run again with "
                  f"{RETRIES[reruns]}", file=sys.stderr)
            reruns += 1
    path = os.path.join(workdir, "words.txt")
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    os.replace(path, os.path.join(workdir, f"words_{tag}.txt"))
    if data.ndim != 2 or data.shape[1] != 8 + len(WORDS):
        raise ngrun.BenchError(f"{path}: unexpected shape {data.shape}")
    t, v = data[:, 0], data[:, 1:1 + len(WORDS)]
    en, ring = data[:, 1 + len(WORDS):3 + len(WORDS)], data[:, 3 + len(WORDS):]
    n_total = len(x)
    starts = T0 + T_REF * np.arange(n_total)
    t_s = starts + T_SAMPLE
    if t[-1] < starts[-1] + T_REF - 1e-12:
        raise ngrun.BenchError(f"{tag}: the run ended before the last cycle")
    if np.any(np.diff(t) < 0):
        raise ngrun.BenchError(f"{tag}: the written time points go back")
    keep = np.append(np.diff(t) > 0, True)              # a time written twice (a breakpoint): the last
    t, v, en, ring = t[keep], v[keep], en[keep], ring[keep]
    bits = (np.column_stack([np.interp(t_s, t, v[:, c]) for c in range(len(WORDS))]) > vdd / 2).astype(int)
    y, y1, ym = decode(bits[N_WARM - 2:])
    xa = x[N_WARM:]
    if len(y) != len(xa) or len(y) == 0:
        raise ngrun.BenchError(f"{tag}: decode length mismatch")
    st, late = settle(t, v, vdd, starts[N_WARM:])
    glitches = []
    for cyc, t_ref in enumerate(starts[N_WARM:]):
        m = (t >= t_ref + T_QUIET) & (t < t_ref + T_REF)
        for k, name in enumerate(("en1", "en2")):
            if np.any(en[m, k] > vdd / 2):
                glitches.append((cyc, name, (t[m][np.argmax(en[m, k] > vdd / 2)] - t_ref) * 1e9))
    s2 = [ring_state(b[12:17]) for b in bits[N_WARM - 1:]]
    y2 = np.array([mod_diff(s2[n], s2[n - 1], 10) for n in range(1, len(s2))], dtype=float)
    resid = residue_path(t, en, ring, vdd, starts[N_WARM:])
    return {"y": y, "y1": y1, "ym": ym, "y2": y2, "x": xa, "resid": resid, "settle": st, "late": late,
            "glitches": glitches, "power": -figs["iavg"] * vdd,
            "devices": ndev, "iters": iters + lost, "reruns": reruns}


def fit(y, x):
    """Least-squares step and offset of the interval against a word, and the error sequence."""
    if np.ptp(y) == 0:
        raise ngrun.BenchError("the decoded word did not change over the read")
    a, b = np.polyfit(y, x, 1)
    return a, b, a * y + b - x


def main():
    workdir = ngrun.env("SIGNOFF_DIR")
    vdd = header_param("vdd")
    corner = ngrun.env("SIGNOFF_CORNER")
    wire = header_param("wire")
    key = (corner, int(round(wire)))
    chosen = os.environ.get("CONRILL_TDC_SEED", "")
    if chosen:
        # make mismatch: a named draw chosen from outside, at any point
        if not chosen.isdigit():
            raise ngrun.BenchError(f"CONRILL_TDC_SEED={chosen!r}: give a whole number")
        draw, seed = f"draw{chosen}", int(chosen)
    else:
        if key not in DRAW_OF or abs(wire - key[1]) > 1e-9:
            raise ngrun.BenchError(f"no named draw for corner {corner}, wire {wire}")
        draw, seed = DRAW_OF[key]
    devs = flat_devices(read_subckts([ngrun.env("SIGNOFF_NETLIST"), TDC_SP]), "tdc", "x1")
    alters = draw_alters(devs, seed)
    jobs = int(os.environ.get("CONRILL_TDC_JOBS", "5"))
    if not 1 <= jobs <= N_SEG + 1:
        raise ngrun.BenchError(f"CONRILL_TDC_JOBS={jobs}: give 1 to {N_SEG + 1}")
    full = os.environ.get("CONRILL_TDC_FULL", "") == "1"
    short = not full
    if short:
        n_seg, seg_len = 1, CI_CYCLES
    else:
        n_seg, seg_len = N_SEG, N_CYC // N_SEG
    x_all = intervals(N_WARM + n_seg * seg_len)
    tasks = [(f"seg{k}", x_all[k * seg_len: k * seg_len + N_WARM + seg_len], STEP) for k in range(n_seg)]
    if not short:
        tasks.append(("tight", x_all[:N_WARM + N_TIGHT], TIGHT))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {tag: pool.submit(run_segment, vdd, x, alters, step, os.path.join(workdir, tag), tag)
                for tag, x, step in tasks}
        res = {tag: f.result() for tag, f in futs.items()}
    segs = [res[f"seg{k}"] for k in range(n_seg)]
    y = np.concatenate([s["y"] for s in segs])
    y1 = np.concatenate([s["y1"] for s in segs])
    x = np.concatenate([s["x"] for s in segs])
    a, b, err = fit(y, x)
    a1, b1, err1 = fit(y1, x)
    ym = np.concatenate([s["ym"] for s in segs])
    am, bm, errm = fit(ym, x)
    out = {}
    if not short:
        out["inband_err_ps"], out["slope_db_per_dec"] = spectrum_figures(
            [err[k * seg_len:(k + 1) * seg_len] * 1e12 for k in range(n_seg)])
    out["settle_ns"] = max(s["settle"] for s in segs) * 1e9
    out["late_crossings"] = sum(len(s["late"]) for s in segs)
    out["en_glitches"] = sum(len(s["glitches"]) for s in segs)
    for k, sg in enumerate(segs):
        for cyc, w, tc in sg["late"][:5]:
            print(f"tdc: late crossing: segment {k}, cycle {cyc}, {w} at {tc:.3f} ns", file=sys.stderr)
        for cyc, w, tc in sg["glitches"][:5]:
            print(f"tdc: enable high out of its window: segment {k}, cycle {cyc}, {w} at {tc:.3f} ns",
                  file=sys.stderr)
    out["step_ps"] = a * 1e12
    out["err_rms_ps"] = float(np.sqrt(np.mean(err ** 2))) * 1e12
    out["stage1_step_ps"] = a1 * 1e12
    out["stage1_err_ps"] = float(np.sqrt(np.mean(err1 ** 2))) * 1e12
    out["mash_step_ps"] = am * 1e12
    out["mash_err_ps"] = float(np.sqrt(np.mean(errm ** 2))) * 1e12
    if not short:
        out["mash_inband_err_ps"], out["mash_slope_db_per_dec"] = spectrum_figures(
            [errm[k * seg_len:(k + 1) * seg_len] * 1e12 for k in range(n_seg)])
    out["power_mw"] = float(np.mean([s["power"] for s in segs])) * 1e3
    out.update(residue_figures(np.vstack([s["resid"] for s in segs]), np.concatenate([s["y2"] for s in segs])))
    dw2, e1p = [], []
    for k, sg in enumerate(segs):
        w2 = sg["resid"][:, 3]
        dw2.append(w2[1:] - w2[:-1])
        e1p.append(err1[k * seg_len:(k + 1) * seg_len][1:])
    out.update(tracking_figures(np.concatenate(dw2), np.concatenate(e1p),
                                np.concatenate([sg["resid"][:, 2] for sg in segs])))
    if not short:
        tt = res["tight"]
        n = N_TIGHT
        pairs = {"word": (err, tt["y"], a, b), "mash": (errm, tt["ym"], am, bm)}
        agree = 1
        for name, (e_all, yt, aa, bb) in pairs.items():
            r_ref = float(np.sqrt(np.mean(e_all[:n] ** 2)))
            r_t = float(np.sqrt(np.mean((aa * yt + bb - tt["x"]) ** 2)))
            out[f"tight_{name}_err_ps"] = r_t * 1e12
            out[f"bench_{name}_err64_ps"] = r_ref * 1e12
            if abs(r_t - r_ref) > 3 * r_ref / math.sqrt(2 * n):
                agree = 0
        out["tight_agree"] = agree
        out["tight_settle_ns"] = tt["settle"] * 1e9
    cost = ngrun.Cost()
    for r in res.values():
        cost.add(r["devices"], r["iters"])
    n_sim = sum(len(xx) for _, xx, _ in tasks)
    out["segments_rerun"] = sum(r["reruns"] for r in res.values())
    out["evals_per_cycle_m"] = cost.evals / 1e6 / n_sim
    print(f"draw = {seed}")
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"analysed_cycles = {n_seg * seg_len}")
    cost.report()
    print(f"tdc: {corner} wire {wire:g}: draw {draw}, {n_seg} segment(s) of {seg_len} cycles"
          + ("" if short else f", tight read of {N_TIGHT} cycles at chgtol {TIGHT['chgtol']:.3g}, "
             f"largest step {TIGHT['tmax'] * 1e12:.0f} ps against {STEP['chgtol']:.3g}, "
             f"{STEP['tmax'] * 1e12:.0f} ps"), file=sys.stderr)
    if short:
        print(f"tdc: CI read of {CI_CYCLES} cycles: inband_err_ps and slope_db_per_dec not measured "
              "(the 1,024-cycle read runs with CONRILL_TDC_FULL=1)", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
