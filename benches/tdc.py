"""Bench `tdc`: the 1-1 MASH gated-ring converter (analog/tdc.sp) over 1,024 reference cycles, two draws.

Two forms (see main): CI runs the short form, 32 analysed cycles of draw1, which prints settle_ns,
step_ps, power_mw, err_rms_ps (full-band rms error over those cycles), analysed_cycles and
evals_per_cycle_m, and not the two 1,024-cycle figures; CONRILL_TDC_FULL=1 (make tdc-full) runs the whole
form described below.

A command bench (signoff's `command`, cells tdc_front, tdc_gro, tdc_cnt, tdc_resid). For each named
mismatch draw it writes one plain ngspice deck into $SIGNOFF_DIR ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, then
analog/tdc.sp), runs it one thread through benches/lib/ngrun.py, reads the converter's words once a
reference cycle and prints, as `name = number`:

  inband_err_ps      for each draw: rms of (y * step + offset - true interval) within 10 MHz (Hann-windowed
                     FFT of 1,024 cycles at 250 MHz, bins 1 to 40; the mean is the fit's offset, not an
                     error). y is decoded
                     from the words with the equations of rtl/conrill_tdc_decode.sv (same names below); step
                     and offset come from a least-squares fit of the true interval against y over the run
                     (not from a cal run).
  slope_db_per_dec   for each draw: slope of that error's spectrum from 5 to 50 MHz: the periodogram's
                     power averaged in 8 bands equally spaced in log f, a least-squares line through the
                     bands' 10 log10(power) against log10(band centre).
  settle_ns          for each draw: the latest instant, after ref rising, at which any word bit (sgn, c1,
                     p1, p2) last crossed vdd/2, over the run (from the words sampled every 50 ps).
  step_ps            for each draw: the fitted step (ps per count of y).
  power_mw           for each draw: mean power from vdd over the run (the ideal ref and div_rt sources
                     charge the two input gates themselves: not included).
  devices / newton_iters / device_evals_m   the cost of both runs.

Stimulus: ref is an ideal 0-to-vdd square, 250 MHz, 15 ps edges (50 % duty, the ref buffer's output);
div_rt an ideal 0-to-vdd pulse with 15 ps edges, high for 500 ps (the retiming flop's output is high for
one prescaler period, about three DCO periods), rising at ref + x[n]:
  x[n] = 400 ps + eps_acc[n] * T_DCO + 30 ps * sin(2 pi * 3 n / 1024)
eps_acc is the 5.9375 GHz channel's (N = 23.75) second-order MASH 1-1 accumulated error, as
rtl/conrill_mash.sv computes it from cleared accumulators (eps_acc[k] = e2[k-1] - e2[k], within -1..1 UI),
T_DCO = 1 / 5.9375 GHz. Eight cycles run first (the counter and rings start from the .ic state) and are
not analysed. Word loads: 0.5 fF each (a logic flop's input) beyond the parent's 1f*wire nets.

Mismatch: each device's delvtrand drawn from N(0, 15 mV / sqrt(nfin)), one value per flattened instance
(names sorted), from python random.Random(seed) with the named seeds draw1 = 1 and draw2 = 2, set by
`alter` before the transient.

Simulation: trap, chgtol 1e-17 (the default 1e-14 C is far above the charge of a 0.15 fF node, so the
step would not follow the ring's edges at all), xmu 0.4 (pure trap also stopped on the held rings'
floating nodes), rshunt 1e12 (the held rings' floating nodes), largest step 10 ps (with longer steps runs
stopped with "timestep too small", even two inverters and a PULSE; 20 ps stopped one draw at 180 ns:
doc/notes/tdc-sim-steps.md), uic with the rings' nodes set by .ic (the operating point with held rings
did not converge); the words are written every 50 ps by `.option interp`.

A bench that cannot measure a figure stops with a message on stderr and a non-zero exit: an ngspice
error, a missing or short waveform, or a decode that leaves no samples is never printed as a figure.
"""
import math
import os
import random
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TDC_SP = os.path.join(ROOT, "analog", "tdc.sp")

F_REF = 250e6
T_REF = 1.0 / F_REF
T_DCO = 1.0 / 5.9375e9
FRAC = 0.75                 # N = 23.75
PHI_SET = 400e-12
SINE_PS = 30e-12
SINE_CYCLES = 3             # 250 MHz * 3 / 1024 = 732 kHz
N_CYC = 1024                # analysed cycles (the locked rows)
N_SHORT = 32                # analysed cycles of the short form that CI runs (see main)
N_WARM = 8                  # cycles run first, not analysed
T0 = 2.2e-9                 # first ref rising edge; words sampled at ref + 1.8 ns = multiples of 4 ns
T_SAMPLE = 1.8e-9
T_EDGE = 15e-12
STOP_HIGH = 500e-12
T_GRID = 50e-12             # interp grid of the written words
T_MAX = 10e-12              # largest time step (see the module notes)
SIGMA_1FIN = 0.015          # V, threshold sigma of a one-fin device
DRAWS = (("draw1", 1), ("draw2", 2))
F_BAND = 10e6
SLOPE_F = (5e6, 50e6)
SLOPE_BANDS = 8

WORDS = (["sgn"] + [f"c1_{k}" for k in range(6)] + [f"p1_{k}" for k in range(5)]
         + [f"p2_{k}" for k in range(5)])


# ---- stimulus -----------------------------------------------------------------------------------------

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


def pwl_text(edges, high):
    """0-to-1 V PWL: a pulse of `high` (50 % points) at each rising edge mid-time in `edges`."""
    pts = ["0 0"]
    for e in edges:
        a = e - T_EDGE / 2
        b = e + high - T_EDGE / 2
        pts += [f"{a:.6e} 0", f"{a + T_EDGE:.6e} 1", f"{b:.6e} 1", f"{b + T_EDGE:.6e} 0"]
    lines, row = [], []
    for p in pts:
        row.append(p)
        if len(row) == 8:
            lines.append(" ".join(row))
            row = []
    if row:
        lines.append(" ".join(row))
    return "\n+ ".join(lines)


# ---- netlist walk (for the mismatch draws) ------------------------------------------------------------

def read_subckts(paths):
    """{name: (ports, body lines)} from SPICE files (first definition wins, as in ngspice)."""
    subs = {}
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        cur = None
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            low = line.lower()
            if low.startswith(".subckt"):
                f = line.split()
                cur = f[1].lower()
                body = []
                if cur in subs:
                    cur = "_ignored_"
                    continue
                subs[cur] = (f[2:], body)
            elif low.startswith(".ends"):
                cur = None
            elif cur and cur != "_ignored_":
                subs[cur][1].append(line)
    return subs


def flat_devices(subs, top_sub, prefix):
    """[(ngspice instance path, nfin)] of every BSIM-CMG device under an instance of top_sub."""
    out = []
    for line in subs[top_sub][1]:
        f = line.split()
        name = f[0].lower()
        if name.startswith("n"):
            m = re.search(r"nfin\s*=\s*(\d+)", line, re.I)
            if not m:
                raise ngrun.BenchError(f"device without nfin: {line}")
            out.append((f"n.{prefix}.{name}", int(m.group(1))))
        elif name.startswith("x"):
            sub = f[-1].lower()
            if sub not in subs:
                raise ngrun.BenchError(f"subcircuit {sub} is not defined")
            out += flat_devices(subs, sub, f"{prefix}.{name}")
    return out


# ---- deck ---------------------------------------------------------------------------------------------

def deck(vdd, x, draw_seed, devs):
    n_total = len(x)
    starts = T0 + T_REF * np.arange(n_total)
    stops = starts + x
    t_stop = T0 + T_REF * (n_total - 1) + T_SAMPLE + T_GRID
    rng = random.Random(draw_seed)
    alters = [f"alter @{p}[delvtrand]={rng.gauss(0.0, SIGMA_1FIN / math.sqrt(nf)):.6e}"
              for p, nf in sorted(devs)]
    ic = []
    for g in ("xgro1", "xgro2"):
        ic.append(f".ic v(x1.{g}.n0)=0 v(x1.{g}.n1)={vdd} v(x1.{g}.n2)=0 v(x1.{g}.n3)={vdd} "
                  f"v(x1.{g}.n4)={vdd / 2}")
    lines = [
        "* tdc: 1-1 MASH gated-ring converter, MASH-dithered interval, one mismatch draw",
        ngrun.header_includes().rstrip(),
        f".include {TDC_SP}",
        ".option method=trap chgtol=1e-17 xmu=0.4 rshunt=1e12 interp",
        "* ideal 0/1 V edges scaled to the corner's vdd",
        f"Vru ru 0 PWL({pwl_text(starts, T_REF / 2)})",
        f"Vdu du 0 PWL({pwl_text(stops, STOP_HIGH)})",
        "Eref ref 0 ru 0 {vdd}",
        "Ediv div_rt 0 du 0 {vdd}",
        "Vcal cal 0 0",
        "Vdd vdd 0 {vdd}",
        "X1 ref div_rt cal " + " ".join(WORDS) + " vdd 0 tdc",
    ]
    lines += [f"Cl_{w} {w} 0 0.5f" for w in WORDS]
    lines += ic
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=7",
    ]
    lines += alters
    t_a = T0 + T_REF * N_WARM
    t_b = T0 + T_REF * n_total
    lines += [
        f"tran {T_GRID:.4g} {t_stop:.6g} 0 {T_MAX:.4g} uic",
        f"meas tran iavg avg i(vdd) from={t_a:.6g} to={t_b:.6g}",
        "print iavg",
        "wrdata words.txt " + " ".join(f"v({w})" for w in WORDS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- decode: the equations of rtl/conrill_tdc_decode.sv ------------------------------------------------

def ring_state(p):
    """State index 0..9 of a 5-stage ring from its state bits p[0..4] (p = not n)."""
    n = [1 - b for b in p]
    if n[0] == n[4]:
        j = 0
    elif n[1] == n[0]:
        j = 1
    elif n[2] == n[1]:
        j = 2
    elif n[3] == n[2]:
        j = 3
    else:
        j = 4
    return (4 if j == 0 else j - 1) + (5 if n[0] else 0)


def mod_diff(a, b, m):
    return a - b if a >= b else a + m - b


def decode(bits):
    """bits: array (cycles, 17) of sgn, c1[0..5], p1[0..4], p2[0..4]. Returns y (signed steps) per cycle,
    from the third cycle on (the decode needs two windows of history)."""
    pos, s2 = [], []
    for b in bits:
        c1 = sum(int(b[1 + k]) << k for k in range(6))
        pos.append(10 * c1 + ring_state(b[7:12]))
        s2.append(ring_state(b[12:17]))
    y = []
    for n in range(2, len(bits)):
        y1 = mod_diff(pos[n], pos[n - 1], 640)
        y2 = mod_diff(s2[n], s2[n - 1], 10)
        y2_d1 = mod_diff(s2[n - 1], s2[n - 2], 10)
        mag = y1 + y2 - y2_d1
        y.append(-mag if bits[n][0] else mag)
    return np.array(y, dtype=float)


# ---- figures ------------------------------------------------------------------------------------------

def spectrum_figures(err):
    """In-band rms and 5-50 MHz slope of an error sequence. Hann window (power normalised by the mean of
    the window squared): without it the rectangular window's leakage from the shaped high-frequency
    error fills the low-frequency bins: a synthetic (1 - z^-1)^2 of a uniform error (9.3 ps step, 64 runs
    of 1,024) fits 39.9 dB/dec with the window and 31.1 without; a first difference fits 19.8."""
    n = len(err)
    e = err - err.mean()
    w = np.hanning(n)
    p = np.abs(np.fft.rfft(e * w)) ** 2 / (n ** 2 * np.mean(w ** 2))   # two-sided power per bin
    f = np.arange(len(p)) * F_REF / n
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
    """Latest crossing of vdd/2 by any word after each ref rising edge, up to the sample instant."""
    worst = 0.0
    for t_ref in starts:
        m = (t >= t_ref) & (t <= t_ref + T_SAMPLE + 1e-15)
        idx = np.nonzero(m)[0]
        if len(idx) < 10:
            raise ngrun.BenchError("too few word samples in a cycle")
        seg = v[idx] > vdd / 2
        change = np.nonzero(np.any(seg[1:] != seg[:-1], axis=1))[0]
        if len(change) == 0:
            continue
        i = idx[change[-1]]
        cols = np.nonzero(seg[change[-1] + 1] != seg[change[-1]])[0]
        for c in cols:
            v0, v1 = v[i, c], v[i + 1, c]
            tc = t[i] + (t[i + 1] - t[i]) * (vdd / 2 - v0) / (v1 - v0)
            worst = max(worst, tc - t_ref)
    return worst


def header_vdd():
    text = open(ngrun.env("SIGNOFF_HEADER")).read()
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not m:
        raise ngrun.BenchError("no .param vdd in $SIGNOFF_HEADER")
    return float(m.group(1))


def run_draw(vdd, x, name, seed, devs, workdir, cost, n_cyc=N_CYC):
    text = deck(vdd, x, seed, devs)
    figs, ndev, iters, _ = ngrun.run(text, workdir, f"tdc_{name}", want=("iavg",))
    cost.add(ndev, iters)
    path = os.path.join(workdir, "words.txt")
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    os.replace(path, os.path.join(workdir, f"words_{name}.txt"))
    if data.ndim != 2 or data.shape[1] != 1 + len(WORDS):
        raise ngrun.BenchError(f"{path}: unexpected shape {data.shape}")
    t, v = data[:, 0], data[:, 1:]
    n_total = len(x)
    starts = T0 + T_REF * np.arange(n_total)
    t_s = starts + T_SAMPLE
    if t[-1] < t_s[-1] - 1e-13:
        raise ngrun.BenchError("the run ended before the last sample")
    i_s = np.searchsorted(t, t_s - 1e-13)
    if np.max(np.abs(t[i_s] - t_s)) > 1e-13:
        raise ngrun.BenchError("word samples are not on the sample instants")
    bits = (v[i_s] > vdd / 2).astype(int)
    # the decode needs two windows of history: y[k] belongs to window k + 2 of the run
    y = decode(bits[N_WARM - 2:])
    xa = x[N_WARM:]
    if len(y) != n_cyc or len(xa) != n_cyc:
        raise ngrun.BenchError("decode length mismatch")
    a, b = np.polyfit(y, xa, 1)
    err = a * y + b - xa
    inband, slope = spectrum_figures(err) if n_cyc == N_CYC else (float("nan"), float("nan"))
    st = settle(t, v, vdd, starts[N_WARM:])
    power = -figs["iavg"] * vdd
    np.savetxt(os.path.join(workdir, f"decoded_{name}.txt"), np.column_stack([xa * 1e12, y, err * 1e12]),
               header="x_ps y err_ps", fmt="%.4f")
    return {"inband_err_ps": inband * 1e12, "slope_db_per_dec": slope, "settle_ns": st * 1e9,
            "err_rms_ps": float(np.sqrt(np.mean(err ** 2))) * 1e12,
            "step_ps": a * 1e12, "power_mw": power * 1e3}


def main():
    """CI runs the short form: N_SHORT analysed cycles of draw1, which measure the settling, the step,
    the power and the cost a cycle, and leave the two locked rows (in-band error and slope over 1,024
    cycles) unmeasured: a 1,024-cycle draw of this converter costs about 820 M device evaluations, 5.5
    times the bench's budget, and CI holds neither the 12 draws (3 corners x 2 wire loads x 2 draws)
    nor their time. CONRILL_TDC_FULL=1 (make tdc-full, outside CI) runs the 1,024 cycles of both draws
    and prints every figure; CONRILL_TDC_FULL=draw1 (or draw2) runs that draw alone."""
    workdir = ngrun.env("SIGNOFF_DIR")
    vdd = header_vdd()
    subs = read_subckts([ngrun.env("SIGNOFF_NETLIST"), TDC_SP])
    devs = flat_devices(subs, "tdc", "x1")
    mode = os.environ.get("CONRILL_TDC_FULL", "")
    full = mode != ""
    if full and mode != "1" and mode not in dict(DRAWS):
        raise ngrun.BenchError(f"CONRILL_TDC_FULL={mode}: give 1 (both draws) or one draw's name")
    n_cyc = N_CYC if full else N_SHORT
    if not full:
        draws = DRAWS[:1]
    elif mode == "1":
        draws = DRAWS
    else:
        draws = tuple(d for d in DRAWS if d[0] == mode)
    x = intervals(n_cyc + N_WARM)
    cost = ngrun.Cost()
    results = [run_draw(vdd, x, name, seed, devs, workdir, cost, n_cyc) for name, seed in draws]
    keys = ["settle_ns", "step_ps", "power_mw", "err_rms_ps"]
    if full:
        keys = ["inband_err_ps", "slope_db_per_dec"] + keys
    for key in keys:
        for r in results:
            print(f"{key} = {r[key]:.4f}")
    print(f"analysed_cycles = {n_cyc}")
    print(f"evals_per_cycle_m = {cost.evals / 1e6 / (len(draws) * (n_cyc + N_WARM)):.4f}")
    cost.report()
    if not full:
        print("tdc: short form (CI): inband_err_ps and slope_db_per_dec are not measured here; "
              "the 1,024-cycle draws run with CONRILL_TDC_FULL=1 (make tdc-full)", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
