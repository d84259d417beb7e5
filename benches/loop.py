#-------------------------------------------------------------------------------
# loop.py  Whole transistor loop, run until lock, checked outside
#-------------------------------------------------------------------------------
"""Bench `loop`: the whole Conrill loop in transistors on the 5.9375 GHz channel (N = 23.75).

In CI it runs the two-run form (main(), benches/lib/tworun.py, the same code as the lock bench): the
settling run fitted at tt, then the whole transistor loop from its settled state, a phase offset of about
0.3 UI, ten closed cycles compared with L(z) (step_error_pct), then W more for the power window, judged as
below. It prints form = 2; lock_ns has no meaning in this form and is not printed.

With CONRILL_LOOP_FULL=1 (make loop-full, outside CI) it runs the whole loop from preset codes to the held
lock flag (main_full()), as follows. Run by signoff (command bench, every leaf cell in `cell`) at one
corner and wire load, from the project's root. Three plain ngspice decks in $SIGNOFF_DIR:

1. cal: ref_buf and the converter alone, cal high, eight reference periods, the words read at each ref
   falling edge (the logic's capture) where no bit moves near it. cal_steps = P1[n] - P1[n-2] (the
   decode's equation: one whole reference period of stage 1), step = T_ref / cal_steps, k_hat = step
   f_ch, preset into the logic.
2. dco: the DCO alone: bands 16 to 31 at code 128 pick the band; then the start code is held from
   power-up and timed once settled, and 16 codes above it after the step's tail (doc/notes/lock-dco-fit.md).
   The fine word for the channel and K_DCO, which sets Kp (benches/behav/loop_lz.py; the logic's Ki is
   Kp/32), come from those two codes; the integrator starts at that fine word.
3. loop: analog/conrill_analog.sp with the logic (rtl/, d_cosim and Icarus), a 0.3 Vpp sine on the pad,
   0.5 pF on the clock output, the DCO enabled at a seeded random instant. It runs until the lock flag has
   held for the power window (W = 16 reference cycles, 64 ns: the lock detector's own window, about
   2.7 time constants of the proportional path, 1/a = 6 cycles), or to the cap.

Lock is judged inside and outside the logic, over the power window (W cycles from the first ref edge
one cycle after the flag rose):
  flag      the flag rose, stayed high and out_en stayed high over the window
  interval  ref -> div_rt, measured each cycle in the deck, against (phi_set + eps_acc) T_DCO, with
            eps_acc = k_hat y - phi - phi_set from the logic's trace (the value the logic used, two
            cycles late); |mean| <= 0.1 UI (the lock threshold) + 1 step (the front's two sides) +
            2 steps / W (shaped error telescoped), rms <= 0.15 UI (loop_phi_rms) + 1 step
  count     DCO edges over the window against N W: |err| <= 1 (edge quantisation) + 2 (the 1-1 MASH's
            eps_acc spans (-1, 1) UI) + 1 (phi at both ends) = 4
power_mw is printed only when all three hold; otherwise there is no power figure.

All three decks run at one largest step, 50 steps a DCO cycle at the channel; the loop deck at trtol 7,
vntol 100 uV and abstol 1 nA (doc/notes/loop-cost.md).
"""
import math
import os
import random
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches", "behav"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcobias  # noqa: E402
import dcotrim  # noqa: E402
import ngrun  # noqa: E402
from tdcword import ring_state  # noqa: E402
import loop_lz  # noqa: E402
import dco as dcobench  # noqa: E402
import tworun  # noqa: E402

#---- channel and loop ----------------------------------------------------------
F_REF = 250e6
T_REF = 1.0 / F_REF
N_INT, FRAC = 23, 0.75                 # 5.9375 GHz
N_CH = N_INT + FRAC
F_CH = N_CH * F_REF
T_DCO = 1.0 / F_CH
PHI_SET_S = 400e-12                    # architecture: ref -> div_rt held in lock
SEED = 20261220                        # "loop-seed-1": the DCO's start phase
NBANDS = 32

#---- run length ----------------------------------------------------------------
T_RST = 16e-9                          # DCO within 0.1 % of f by 11 ns
W = 16                                 # power window, reference cycles
CAP = 110                              # reference cycles after T_RST: a flag by cycle 92 keeps its window
T_CAP = T_RST + CAP * T_REF

#---- step control --------------------------------------------------------------
MAXSTEP = T_DCO / 50                   # 3.37 ps
XTRTOL = 7                             # ngspice's own default; XSPICE lowers it to 1
OPTIONS = ".option method=trap rshunt=1e12 vntol=1e-4 abstol=1e-9"
EDGE = 10e-12

#---- converter cal -------------------------------------------------------------
CAL_PERIODS = 8                        # three held cal_steps values from capture 4 on
CAL_WARM = 4                           # captures before the first cal_steps used (power-up)
CAL_HELD = 50e-12                      # s: no word bit moves this close to a capture (its setup)
CAL_SPREAD = 16                        # steps (4 %): successive windows alternate by up to 13 at tt

#---- DCO fit (step 2) -----------------------------------------------------------
SWEEP_BANDS = list(range(10, 27))      # the trim pick puts the channel within about 8 % of band 18, some
                                       # 3 bands; a channel outside bands 10 to 26 stops the bench at the
                                       # fine code check
KDCO_GUESS = 1.7e6                     # Hz a fine LSB: picks the start code only
FIT_SPAN = 16                          # LSB above the start code for K_DCO: the codes the closed cycles visit
FIT_WARM = 40e-9                       # s at the start code from power-up: the DCO alone at ss_hot rises
                                       # 0.3 LSB from 32 to 40 ns, then holds within 0.15 LSB (the closed
                                       # cycles of the lock bench run from 38 to 78 ns)
FIT_WAIT = 8e-9                        # s at the second code before its window: a step leaves about 4 % of
                                       # itself in the next 4 ns, 1 % in the 4 ns after

#---- judgement -----------------------------------------------------------------
LOCK_UI = 0.1                          # logic's lock threshold on the 16-cycle mean
RMS_UI = 0.15                          # row loop_phi_rms
COUNT_TOL = 4

TRACE = "cosim_trace.txt"
WAVES = "loop_waves.txt"
WAVE_VECS = ["v(ref)", "v(div_rt)", "v(xa.ckv)", "v(lock)", "v(out_en)", "v(mmd_rst)", "i(vdd)"]
CAL_BITS = [f"c1_{k}" for k in range(6)] + [f"p1_{k}" for k in range(5)]


def q(x, frac_bits):
    return int(round(x * (1 << frac_bits)))


#---- waveform and trace readers ------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: ngspice wrote no waveform file")
    with open(path) as f:
        head = f.readline().split()
        want = ["time"] + [n.lower() for n in names]
        if [h.lower() for h in head] != want:
            raise ngrun.BenchError(f"{path}: columns {head}, expected {want}")
        cols = [[] for _ in want]
        for line in f:
            fl = line.split()
            if len(fl) != len(want):
                raise ngrun.BenchError(f"{path}: unparsed line: {line.strip()}")
            for c, v in zip(cols, fl):
                c.append(float(v))
    if len(cols[0]) < 2:
        raise ngrun.BenchError(f"{path}: no samples")
    return cols


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear between samples)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def value_at(t, v, tx):
    """v at time tx (linear between samples)."""
    lo, hi = 0, len(t) - 1
    if not t[lo] <= tx <= t[hi]:
        raise ngrun.BenchError(f"no sample at {tx:.4e} s")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def read_trace(path):
    """The logic's trace, one line a ref rising edge: (t s, phi UI, y steps, sat, fine, lock)."""
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: the logic wrote no trace")
    rows = []
    for line in open(path):
        f = line.split()
        try:
            if len(f) != 6:
                raise ValueError
            rows.append((float(f[0]) * 1e-12, float(f[1]), int(f[2]), int(f[3]), int(f[4]), int(f[5])))
        except ValueError:
            raise ngrun.BenchError(f"{path}: unparsed trace line: {line.strip()}") from None
    if not rows:
        raise ngrun.BenchError(f"{path}: empty trace")
    return rows


#---- converter decode (rtl/conrill_tdc_decode.sv) ------------------------------

def p1_position(c1, p1):
    """P1 = 10 c1 + s1, modulo 640."""
    return 10 * c1 + ring_state(p1)


def cal_step(positions, t_ref=T_REF, warm=CAL_WARM, spread=CAL_SPREAD, held=None):
    """Step (s) from P1 at successive captures in cal mode: cal_steps = P1[n] - P1[n-2] mod 640, from
    pairs of held words only (held[n]: no word bit moved near capture n)."""
    if held is None:
        held = [True] * len(positions)
    cs = [(positions[n] - positions[n - 2]) % 640 for n in range(max(2, warm), len(positions))
          if held[n] and held[n - 2]]
    if len(cs) < 2:
        raise ngrun.BenchError(f"cal: {len(cs)} cal_steps values, need at least 2")
    if max(cs) - min(cs) > spread:
        raise ngrun.BenchError(f"cal: cal_steps spread {min(cs)}..{max(cs)} over {spread} steps")
    return t_ref * len(cs) / sum(cs), cs


#---- lock judgement ------------------------------------------------------------

def nearest(ts, x):
    return min(ts, key=lambda t: abs(t - x))


def judge(ref_r, div_r, ckv_r, rows, t_from, khat_ui, phiset_ui, step_s, w=W, n_ch=N_CH,
          t_dco=T_DCO, t_ref=T_REF):
    """Outside measures over w cycles from the first ref rising edge at or after t_from.
    ref_r, div_r, ckv_r: rising-edge times (s); rows: read_trace rows. Returns a dict of figures and
    the judgement of each."""
    starts = [t for t in ref_r if t >= t_from]
    if len(starts) < w + 1:
        raise ngrun.BenchError(f"window: {len(starts)} ref edges after {t_from * 1e9:.1f} ns, need {w + 1}")
    r0, rw = starts[0], starts[w]
    errs, tdc_errs, phis = [], [], []
    for k in range(w):
        tr = starts[k]
        row = [r for r in rows if abs(r[0] - (tr + t_ref)) < t_ref / 4]
        if len(row) != 1:
            raise ngrun.BenchError(f"trace: {len(row)} lines for the window at {tr * 1e9:.3f} ns")
        _, phi, y, _, _, _ = row[0]
        eps = khat_ui * y - phi - phiset_ui
        td = nearest(div_r, tr) - tr
        errs.append(td - (phiset_ui + eps) * t_dco)
        tdc_errs.append(td - khat_ui * y * t_dco)
        phis.append(phi)
    count = sum(1 for t in ckv_r if r0 <= t < rw)
    mean = sum(errs) / w
    rms = math.sqrt(sum(e * e for e in errs) / w)
    tol_mean = LOCK_UI * t_dco + step_s + 2 * step_s / w
    tol_rms = RMS_UI * t_dco + step_s
    f = {
        "t_a": r0, "t_b": rw,
        "interval_err_mean_ps": mean * 1e12,
        "interval_err_rms_ps": rms * 1e12,
        "interval_tol_mean_ps": tol_mean * 1e12,
        "interval_tol_rms_ps": tol_rms * 1e12,
        "tdc_err_rms_ps": math.sqrt(sum(e * e for e in tdc_errs) / w) * 1e12,
        "count": count,
        "count_err": count - n_ch * w,
        "phi_mean_ui": sum(phis) / w,
        "phi_rms_ui": math.sqrt(sum(p * p for p in phis) / w),
    }
    f["interval_ok"] = abs(mean) <= tol_mean and rms <= tol_rms
    f["count_ok"] = abs(f["count_err"]) <= COUNT_TOL
    return f


#---- step 1: converter step ----------------------------------------------------

def cal_run(work, vdd, cost):
    t_end = (CAL_PERIODS + 0.75) * T_REF
    text = "\n".join([
        "* Conrill loop bench, step 1: converter step in cal mode (ref_buf and tdc alone)",
        ngrun.header_includes(),
        f".include {ROOT}/analog/ref_buf.sp",
        f".include {ROOT}/analog/tdc.sp",
        f"Vdd vdd 0 PWL(0 0 {dcobench.RAMP:.3e} {vdd:.4f})",
        f"Vref ref_in 0 sin(0.35 0.15 {F_REF:.6g} 0 0 0)",
        "Ecal cal 0 vdd 0 1",
        "Vdrt div_rt 0 0",
        "Xref ref_in ref vdd 0 ref_buf",
        "Xtdc ref div_rt cal sgn " + " ".join(f"c1_{k}" for k in range(6)) + " "
        + " ".join(f"p1_{k}" for k in range(5)) + " " + " ".join(f"p2_{k}" for k in range(5)) + " vdd 0 tdc",
        "Cref ref 0 '1f*wire'",
        f".ic v(xref.a)={0.47 * vdd:.4f} v(xref.b)={0.47 * vdd:.4f} v(ref_in)={0.5 * vdd:.4f}",
    ] + [f".ic v(xtdc.{g}.n0)=0 v(xtdc.{g}.n1)={vdd:.4f} v(xtdc.{g}.n2)=0 "
         f"v(xtdc.{g}.n3)={vdd:.4f} v(xtdc.{g}.n4)={vdd / 2:.4f}" for g in ("xgro1", "xgro2")] + [
        OPTIONS,
        f".tran {MAXSTEP:.3e} {t_end:.6e} 0 {MAXSTEP:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata cal_words.txt v(ref) " + " ".join(f"v({b})" for b in CAL_BITS),
        ".endc",
        ".end",
    ]) + "\n"
    _, dev, it, _ = ngrun.run(text, work, "cal")
    cost.add(dev, it)
    cols = read_wrdata(os.path.join(work, "cal_words.txt"), ["v(ref)"] + [f"v({b})" for b in CAL_BITS])
    t = cols[0]
    caps = crossings(t, cols[1], vdd / 2, rising=False)
    if len(caps) < CAL_PERIODS - 1:
        raise ngrun.BenchError(f"cal: {len(caps)} ref falling edges in {CAL_PERIODS} periods")
    # In cal mode the window runs one whole reference period every other period, so every other capture
    # meets the ring and the counter running: only words with no bit moving within CAL_HELD of the capture
    # are read.
    edges = [crossings(t, c, vdd / 2, True) + crossings(t, c, vdd / 2, False) for c in cols[2:]]
    pos, held = [], []
    for tc in caps:
        bits = [1 if value_at(t, c, tc) > vdd / 2 else 0 for c in cols[2:]]
        c1 = sum(b << k for k, b in enumerate(bits[:6]))
        pos.append(p1_position(c1, bits[6:]))
        held.append(not any(abs(x - tc) < CAL_HELD for e in edges for x in e))
    return cal_step(pos, held=held)


#---- step 2: DCO ---------------------------------------------------------------

def fine_fit(segs, figs, ncyc):
    """The fit deck's figures: segs[0] the start code, segs[1] the second code's tail (not timed),
    segs[2] the second code; figs e{i}_{k}, the falling-edge times. Returns ({code: f}, K_DCO Hz a LSB)."""
    fk = {}
    for i in (0, 2):
        b, c, t0, t1 = segs[i]
        try:
            times = [figs[f"e{i}_{k}"] for k in range(ncyc + 1)]
        except KeyError as e:
            raise ngrun.BenchError(f"fit deck: edge {e} of code {c} was not printed") from None
        if any(x <= y for x, y in zip(times[1:], times)) or times[0] < t0 or times[-1] > t1:
            raise ngrun.BenchError(f"band {b} code {c}: edges not in order within the segment")
        fk[c] = 1.0 / dcobench.ls_period(times)
    (c_lo, f_lo), (c_hi, f_hi) = sorted(fk.items())
    kdco = (f_hi - f_lo) / (c_hi - c_lo)
    if not kdco > 0:
        raise ngrun.BenchError(f"fine code does not raise the frequency at band {segs[0][0]}")
    return fk, kdco


def dco_run(work, vdd, cost, trim, f_centre_ghz):
    """Band and fine word for the channel, and K_DCO: the dco bench's decks at the loop's step, at range
    trim `trim`, their windows sized from the centre band's frequency that the pick read there."""
    speed = f_centre_ghz / dcobench.f_guess_ghz(18, 128, trim)
    segs, t_end = dcobench.schedule([(b, 128) for b in SWEEP_BANDS], dcobench.NCYC,
                                    dcobench.WARM_SWEEP, speed, trim)
    filter_ic = dcobias.start_ic(work, vdd, cost, trim=trim)
    text, names = dcobench.deck(segs, vdd, dcobench.NCYC, tran_end=t_end + dcobench.TAIL,
                                maxstep=MAXSTEP, filter_ic=filter_ic, trim=trim)
    figs, dev, it, _ = ngrun.run(text, work, "dco_bands", want=names)
    cost.add(dev, it)
    dcobench.check_windows(segs, names, figs, dcobench.NCYC)
    f128 = {b: dcobench.NCYC / figs[n] for b, n in zip(SWEEP_BANDS, names)}
    for b in SWEEP_BANDS[:-1]:
        if not f128[b + 1] > f128[b]:
            raise ngrun.BenchError(f"DCO band code not monotonic at {b} -> {b + 1}")
    band = min(SWEEP_BANDS, key=lambda b: abs(f128[b] - F_CH))
    # the fit: the start code held from power-up, timed once settled, then FIT_SPAN codes above it after
    # the step's tail (doc/notes/lock-dco-fit.md)
    c0 = int(round(128 + (F_CH - f128[band]) / KDCO_GUESS))
    c0 = min(max(c0, 16), 239 - FIT_SPAN)
    codes = [c0, c0 + FIT_SPAN]
    w0 = dcobench.seg_len(band, codes[0], dcobench.NCYC_DETAIL, speed, trim)
    w1 = dcobench.seg_len(band, codes[1], dcobench.NCYC_DETAIL, speed, trim)
    t_a = FIT_WARM + w0
    segs2 = [(band, codes[0], FIT_WARM, t_a),
             (band, codes[1], t_a, t_a + FIT_WAIT),                    # the step's tail: not timed
             (band, codes[1], t_a + FIT_WAIT, t_a + FIT_WAIT + w1)]
    text2, names2 = dcobench.deck(segs2, vdd, dcobench.NCYC_DETAIL, tran_end=segs2[-1][3] + dcobench.TAIL,
                                  maxstep=MAXSTEP, edges=True, filter_ic=filter_ic, trim=trim)
    figs2, dev2, it2, _ = ngrun.run(text2, work, "dco_fine", want=names2)
    cost.add(dev2, it2)
    fk, kdco = fine_fit(segs2, figs2, dcobench.NCYC_DETAIL)
    fine0 = codes[0] + (F_CH - fk[codes[0]]) / kdco
    if not 16 <= fine0 <= 239:
        raise ngrun.BenchError(f"band {band} reaches {F_CH / 1e9:.4f} GHz only at fine code {fine0:.0f}")
    return band, int(round(fine0)), kdco, fk


#---- step 3: the loop ----------------------------------------------------------

def loop_deck(vdd, band, fine0, kdco, khat, t_en, vvp, filter_ic, trim):
    kp = loop_lz.gains_q88(kdco)[0]
    phiset = q(PHI_SET_S * F_CH, 16)
    args = [vvp, f"+band={band}", f"+fine={fine0}", f"+integ={fine0}", f"+khat={khat}", f"+kp={kp}",
            f"+nint={N_INT}", f"+frac={q(FRAC, 20)}", f"+phiset={phiset}", f"+trim={trim}",
            "+trace"]
    sim_args = " ".join(f'"{a}"' for a in args)
    h = vdd / 2
    lines = [
        "* Conrill loop bench, step 3: the whole transistor loop, N = 23.75, logic through d_cosim",
        ngrun.header_includes(),
        f".include {ROOT}/analog/conrill_analog.sp",
        f"Vdd vdd 0 PWL(0 0 {dcobench.RAMP:.3e} {vdd:.4f})",
        "Vzero zero 0 0",
        "*---- pad: 0.3 Vpp 250 MHz sine (the buffer's worst input)",
        f"Vref ref_in 0 sin(0.35 0.15 {F_REF:.6g} 0 0 0)",
        f"Ven en_dco 0 PWL(0 0 {t_en:.6e} 0 {t_en + EDGE:.6e} {vdd:.4f})",
        f"Vrst rst_n 0 PWL(0 0 {T_RST:.6e} 0 {T_RST + EDGE:.6e} {vdd:.4f})",
    ] + tworun.loop_core(vdd, sim_args, filter_ic, trim) + [
        OPTIONS,
        f".tran {MAXSTEP:.3e} {T_CAP:.6e} 0 {MAXSTEP:.3e} uic",
        ".control",
        f"set xtrtol={XTRTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(v if not v.startswith("v(") else v[2:-1] for v in WAVE_VECS),
        "*---- run to the lock flag, then W + 2 cycles more (or to the cap)",
        f"stop when v(lock) > {h:.4f}",
        "run",
        "let t_flag = time[length(time) - 1]",
        f"if t_flag < {T_CAP - MAXSTEP:.6e}",
        f"  let t_end = t_flag + {(W + 2) * T_REF:.6e}",
        "  delete all",
        "  stop when time > $&t_end",
        "  resume",
        "end",
        "let t_last = time[length(time) - 1]",
        "print t_flag t_last",
        f"wrdata {WAVES} " + " ".join(WAVE_VECS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_run(work, vdd, band, fine0, kdco, khat, trim, cost):
    vvp = os.path.join(ROOT, "build", "cosim", "conrill_cosim.vvp")
    subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "benches/cosim/Makefile"), vvp],
                   check=True, stdout=sys.stderr)
    if not os.path.isfile(vvp):
        raise ngrun.BenchError(f"{vvp} was not built")
    rng = random.Random(SEED)
    t_en = 1e-9 + rng.random() * T_REF
    text = loop_deck(vdd, band, fine0, kdco, khat, t_en, vvp,
                     dcobias.start_ic(work, vdd, cost, t_en=t_en, trim=trim), trim)
    figs, dev, it, _ = ngrun.run(text, work, "loop", want=["t_flag", "t_last"])
    cost.add(dev, it)
    return figs


def assess(work, vdd, khat, step_s, t_last):
    """Everything judged from the loop run's waveforms and trace."""
    cols = read_wrdata(os.path.join(work, WAVES), WAVE_VECS)
    t, ref, drt, ckv, lock, oen, mrst, idd = cols
    h = vdd / 2
    rows = read_trace(os.path.join(work, TRACE))
    rel = crossings(t, mrst, h, rising=False)
    if not rel:
        raise ngrun.BenchError("the MMD was never released")
    r = {"t_rel": rel[0], "t_lock": None, "window": None, "fine_end": rows[-1][4]}
    if len(rows) < W:
        raise ngrun.BenchError(f"trace: {len(rows)} lines, fewer than the window's {W}")
    tail = [row[1] for row in rows[-W:]]
    r["phi_mean_ui"] = sum(tail) / W
    r["phi_rms_ui"] = math.sqrt(sum(p * p for p in tail) / W)
    lock_up = crossings(t, lock, h)
    if not lock_up:
        return r
    r["t_lock"] = lock_up[0]
    t_from = lock_up[0] + T_REF
    ref_r = crossings(t, ref, h)
    if len([x for x in ref_r if x >= t_from]) < W + 1 or t_last < t_from + W * T_REF:
        return r
    jd = judge(ref_r, crossings(t, drt, h), crossings(t, ckv, h), rows, t_from,
               khat / 65536.0, q(PHI_SET_S * F_CH, 16) / 65536.0, step_s)
    i_a = [i for i in range(len(t)) if jd["t_a"] <= t[i] <= jd["t_b"]]
    jd["flag_held"] = min(lock[i] for i in range(len(t)) if t[i] >= r["t_lock"]) > h
    jd["out_en_held"] = min(oen[i] for i in i_a) > h
    e = 0.0
    for i in i_a[1:]:
        e += 0.5 * (idd[i] + idd[i - 1]) * (t[i] - t[i - 1])
    jd["power_mw"] = -vdd * e / (t[i_a[-1]] - t[i_a[0]]) * 1e3
    r["window"] = jd
    return r


def main_full():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        step_s, cal_steps = cal_run(work, vdd, cost)
        khat = q(step_s * F_CH, 16)
        centre = dcotrim.CentreFreq(work, vdd, cost)
        trim = centre.pick(F_CH / 1e9)
        band, fine0, kdco, fk = dco_run(work, vdd, cost, trim, centre(trim))
        c_fit = min(fk)
        figs = loop_run(work, vdd, band, fine0, kdco, khat, trim, cost)
        r = assess(work, vdd, khat, step_s, figs["t_last"])
    except (ngrun.BenchError, subprocess.CalledProcessError) as e:
        ngrun.fail(str(e))
    print(f"tdc_step_ps = {step_s * 1e12:.3f}")
    print(f"cal_steps = {sum(cal_steps) / len(cal_steps):.2f}")
    print(f"khat = {khat}")
    tworun.print_trim(trim, centre.f)
    print(f"band = {band}")
    print(f"fine0 = {fine0}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"fit_code = {c_fit}")
    print(f"f_fit_ghz = {fk[c_fit] / 1e9:.4f}")
    print(f"fine_end = {r['fine_end']}")
    print(f"sim_ns = {figs['t_last'] * 1e9:.1f}")
    jd = r["window"]
    if r["t_lock"] is not None:
        print(f"lock_ns = {(r['t_lock'] - r['t_rel']) * 1e9:.2f}")
    locked = False
    if jd is None:
        print(f"phi_mean_ui = {r['phi_mean_ui']:.4f}")
        print(f"phi_rms_ui = {r['phi_rms_ui']:.4f}")
    if jd is not None:
        print_judge(jd)
        locked = jd["flag_held"] and jd["out_en_held"] and jd["interval_ok"] and jd["count_ok"]
    print(f"locked = {int(locked)}")
    if locked:
        print(f"power_mw = {jd['power_mw']:.3f}")
    cost.report()


def print_judge(jd):
    """The outside measures of the power window (judge())."""
    for k in ("interval_err_mean_ps", "interval_err_rms_ps", "interval_tol_mean_ps",
              "interval_tol_rms_ps", "tdc_err_rms_ps", "phi_mean_ui", "phi_rms_ui"):
        print(f"{k} = {jd[k]:.4f}")
    print(f"count_err = {jd['count_err']:.2f}")
    print(f"flag_held = {int(jd['flag_held'])}")
    print(f"out_en_held = {int(jd['out_en_held'])}")
    print(f"interval_ok = {int(jd['interval_ok'])}")
    print(f"count_ok = {int(jd['count_ok'])}")


#---- two-run form (CI) ----------------------------------------------------------

def main():
    """The two-run form of benches/lib/tworun.py, W more closed cycles for the power window."""
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        fit, st, settled, rc, rows, cols = tworun.run(work, vdd, W, cost)
        t, ref, drt, ckv, lock, oen, mrst, idd = cols
        h = vdd / 2
        rows6 = [r[:6] for r in rows]
        t_from = rc["t_close"] + tworun.CLOSED * T_REF - T_REF / 4
        jd = judge(crossings(t, ref, h), crossings(t, drt, h), crossings(t, ckv, h), rows6, t_from,
                   settled["khat"], fit["phiset"] / 65536.0, fit["step_s"])
        # the flag is deposited on the ckl rising edge of the close and reaches the deck through
        # d_cosim's 20 ps and the bridge: judged from the next ref edge (the close's trace line) on
        t_c = rows[rc["i_close"]][0]
        jd["flag_held"] = min(lock[i] for i in range(len(t)) if t[i] >= t_c) > h
        i_a = [i for i in range(len(t)) if jd["t_a"] <= t[i] <= jd["t_b"]]
        jd["out_en_held"] = min(oen[i] for i in i_a) > h
        e = 0.0
        for i in i_a[1:]:
            e += 0.5 * (idd[i] + idd[i - 1]) * (t[i] - t[i - 1])
        jd["power_mw"] = -vdd * e / (t[i_a[-1]] - t[i_a[0]]) * 1e3
    except (ngrun.BenchError, subprocess.CalledProcessError) as e:
        ngrun.fail(str(e))
    tworun.print_lock(fit, st, settled, rc)
    print(f"step_error_pct = {rc['resp_err_pct']:.2f}")
    print(f"* power window: {W} reference cycles after the {tworun.CLOSED} closed ones "
          f"({jd['t_a'] * 1e9:.2f} to {jd['t_b'] * 1e9:.2f} ns)")
    print_judge(jd)
    locked = (rc["locked"] and jd["flag_held"] and jd["out_en_held"] and jd["interval_ok"]
              and jd["count_ok"])
    print(f"locked = {int(locked)}")
    if locked:
        print(f"power_mw = {jd['power_mw']:.3f}")
    cost.report()


if __name__ == "__main__":
    if os.environ.get("CONRILL_LOOP_FULL") == "1":
        main_full()
    else:
        main()
