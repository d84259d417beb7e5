#-------------------------------------------------------------------------------
# supply.py  DCO supply push at three fine codes
#-------------------------------------------------------------------------------
"""Bench `supply`: the DCO's supply push (df/f)/dV (transistors, command bench, cells dco_header
dco_ring dco_bank dco_tap).

The logic's trim pick for 5.9375 GHz first (benches/dco.py Picks, benches/lib/dcotrim.py), then, at that
trim, a short deck over the bands whose code 128 the pick's read puts within BAND_SPAN of the channel,
and the band nearest it. At that band, one deck: fine codes 32, 128 and 224 in turn, each with a 5 mV
sinusoid at 100 MHz on vdd and a 10 mV step, the bias filters released and settled at the trim.
`python3 benches/supply.py push` (signoff/crossings.toml) reads fine code 128 only, at the band whose
code 128 the pick's read puts nearest the channel (no band run), with a shorter warm-up and record.

Printed: s_per_v (one line a code and frequency: 1, 10, 30 MHz from the step, 100 MHz from the
sinusoid), the same by name, each edge's 100 MHz figure, the signed DC push, step_settle_ns,
base_drift_pct, trim, fcentre_t<k>_ghz (band 18, fine 128 at each trim read), f_mid_ghz (the band run;
not in push mode), f_c<code>_ghz (each code's baseline before its step), band, cost.
"""
import cmath
import math
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcobias  # noqa: E402
import ngrun  # noqa: E402

F_CHANNEL = 5.9375      # GHz
CODES = [32, 128, 224]
PUSH_CODES = [128]      # `push` mode (the crossings): mid code only
F_STEP = [1e6, 10e6, 30e6]   # from the step response
F_SINE = 100e6                # from a sinusoid: the tap's edges make the step read high here
AMP = 5e-3                    # V, the sinusoid's amplitude
SINE_PERIODS = 2
DV = 10e-3              # V, step vdd - 5 mV <-> vdd + 5 mV: the span of 5 mV ripple
RAMP = 100e-12          # s, power-up of vdd and en
EDGE = 20e-12           # s, supply step and code edges
WARM_BAND = 3e-9        # s, band order needs 0.5 %, not 0.01 %: within 0.5 % at 1 ns with vf started at its
                        # level (benches/lib/dcobias.py; scratch power-ups at tt, ss_hot and ff_cold)
WARM = 14e-9            # s, 0.01 % by 12 ns (the same power-ups); the checks take the rest
SETTLE_CODE = 12e-9     # s after a code change and a 10 mV fall
BASE = 8e-9             # s of baseline before each step
RECORD = 30e-9          # s after each step
SETTLE_CHECK = 15e-9    # s: response settled from here on
WARM_PUSH = 15e-9       # s, push mode: the reference settles with about 2.7 ns (tt) and 4.6 ns (ss_hot)
                        # time constants; base_drift_pct read 0.05 % of the response at 25 ns (tt)
RECORD_PUSH = 25e-9     # s, push mode: 128 periods at least (step_push); the step settled in 5.4 ns (tt)
TAIL_FRAC = 0.4         # last share of the record: the settled level
WIN = 32                # periods a window in the settle check
BAND_NCYC = 4
BAND_SPAN = (0.95, 1.06)  # candidate bands: guessed f within this share of the channel (the guess, scaled by
                          # the pick's read at band 18, within 0.3 % at bands 12 to 24, tt, trim 5)
CLOAD = "3f"            # prescaler and out_buf on ckv


# ---- transfer function from a step ------------------------------------------------------------------

def ls_period(times):
    n = len(times)
    km = (n - 1) / 2
    tm = sum(times) / n
    return sum((k - km) * (t - tm) for k, t in enumerate(times)) / sum((k - km) ** 2 for k in range(n))


def step_push(base, after, t_step, dv, t_rec):
    """Edge times before and after a supply step of dv at t_step; returns (S at each F_STEP,
    signed DC push, settle time, baseline drift as a share of the response)."""
    if len(base) < 8 or len(after) < 4 * WIN:
        raise ngrun.BenchError("step: too few edges")
    if base[-1] > t_step or after[0] < t_step or after[-1] > t_step + t_rec:
        raise ngrun.BenchError("step: edges outside their windows")
    t0 = ls_period(base)
    h = len(base) // 2
    drift = (ls_period(base[:h]) - ls_period(base[h:])) / t0
    # g(t) = (df/f)/dv a period, at each period's middle
    g, tm, dt = [], [], []
    for a, b in zip(after[:-1], after[1:]):
        g.append((t0 / (b - a) - 1) / dv)
        tm.append(0.5 * (a + b) - t_step)
        dt.append(b - a)
    dt[0] += after[0] - t_step
    tail = [x for x, t in zip(g, tm) if t >= (1 - TAIL_FRAC) * t_rec]
    if len(tail) < WIN:
        raise ngrun.BenchError("step: record too short for its settled level")
    g_inf = sum(tail) / len(tail)
    if g_inf == 0:
        raise ngrun.BenchError("step: no response")
    # settle: windows of WIN periods against the settled level
    late = 0.0
    for j in range(0, len(g) - WIN, WIN):
        gw = sum(g[j:j + WIN]) / WIN
        if abs(gw - g_inf) > 0.05 * abs(g_inf) + 0.01:
            late = max(late, tm[j + WIN - 1])
    # H(jw) = g_inf + jw int (g - g_inf) e^-jwt dt
    s = []
    for fr in F_STEP:
        w = 2 * math.pi * fr
        acc = sum((x - g_inf) * cmath.exp(-1j * w * t) * d for x, t, d in zip(g, tm, dt))
        s.append(abs(g_inf + 1j * w * acc))
    return s, g_inf, late, abs(drift * dv / (g_inf * dv))


def solve(a, b):
    """Gaussian elimination for a small dense system."""
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        m[c], m[p] = m[p], m[c]
        if m[c][c] == 0:
            raise ngrun.BenchError("singular fit")
        for r in range(n):
            if r != c:
                fct = m[r][c] / m[c][c]
                for j in range(c, n + 1):
                    m[r][j] -= fct * m[c][j]
    return [m[i][n] / m[i][i] for i in range(n)]


def sine_push(times, fr, amp):
    """Least squares t_k = c0 + c1 k + c2 k^2 + a sin(w t_k) + b cos(w t_k): the ripple moves the edges by
    (df/f)/w in time, so S = w sqrt(a^2 + b^2) / amp."""
    if len(times) < 20:
        raise ngrun.BenchError("sine: too few edges")
    w = 2 * math.pi * fr
    rows = [[1.0, float(k), float(k * k), math.sin(w * t), math.cos(w * t)] for k, t in enumerate(times)]
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(5)] for i in range(5)]
    aty = [sum(r[i] * t for r, t in zip(rows, times)) for i in range(5)]
    c = solve(ata, aty)
    return w * math.hypot(c[3], c[4]) / amp


# ---- decks ---------------------------------------------------------------------------------------------

def levels(pts, vdd):
    out = ["0", f"{pts[0][1] * vdd:.4f}"]
    last = pts[0][1]
    for t, lv in pts[1:]:
        if lv != last:
            out += [f"{t:.6e}", f"{last * vdd:.4f}", f"{t + EDGE:.6e}", f"{lv * vdd:.4f}"]
            last = lv
    return "PWL(" + " ".join(out) + ")"


def deck(vsrc, bands, codes, vdd, maxstep, tstop, meas, filter_ic, trim):
    """bands, codes: [(t, value)] from t = 0; filter_ic: vb's start at `trim` (benches/lib/dcobias.py)."""
    L = ["* Conrill supply bench", ngrun.header_includes().rstrip(), f".include {ROOT}/analog/dco.sp", vsrc,
         f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    for k in range(5):
        L.append(f"Vb{k} b{k} 0 {levels([(t, (b >> k) & 1) for t, b in bands], vdd)}")
    for k in range(8):
        L.append(f"Vf{k} f{k} 0 {levels([(t, (c >> k) & 1) for t, c in codes], vdd)}")
    # bias filters released and settled, as in lock: vdd's ripple reaches vb and vc through their capacitors
    L += dcobias.deck_lines("rel", "xd.xhdr", vdd, filter_ic, trim=trim)
    L += ["Xd en rel b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd 0 dco",
          f"Cl ckv 0 {CLOAD}",
          ".option method=trap",
          f".tran {maxstep:.3e} {tstop:.6e} 0 {maxstep:.3e} uic",
          ".control", "run"] + meas + [".endc", ".end"]
    return "\n".join(L) + "\n"


def edges(vdd, td, n, tag, way="fall"):
    L, names = [], []
    for k in range(n):
        L += [f"meas tran m{tag}{k} when v(ckv)={vdd / 2:.4f} {way}={k + 1} td={td:.6e}",
              f"let {tag}{k} = m{tag}{k}", f"print {tag}{k}"]
        names.append(f"{tag}{k}")
    return L, names


# ---- runs ----------------------------------------------------------------------------------------------

def find_band(work, cost, vdd, picks):
    """The logic's trim for the channel, then the band at that trim whose code 128 lies nearest it."""
    import dco as dcobench
    trim = picks.pick(F_CHANNEL)
    speed = picks.speed(trim)
    guess = {b: dcobench.f_guess_ghz(b, 128, trim) * speed for b in range(32)}
    cand = [b for b in range(31, -1, -1)
            if BAND_SPAN[0] * F_CHANNEL <= guess[b] <= BAND_SPAN[1] * F_CHANNEL]
    if not cand:
        raise ngrun.BenchError(f"no candidate band at trim {trim}")
    t, segs = WARM_BAND, []
    for b in cand:
        d = dcobench.seg_len(b, 128, BAND_NCYC, speed, trim)
        segs.append((b, t, t + d))
        t += d
    bands = [(0.0, cand[0])] + [(t0, b) for b, t0, _ in segs[1:]]
    meas, names = [], []
    for i, (b, t0, _) in enumerate(segs):
        td = t0 + dcobench.SETTLE
        meas += [f"meas tran tb{i} trig v(ckv) val={vdd / 2:.4f} fall=1 td={td:.6e} "
                 f"targ v(ckv) val={vdd / 2:.4f} fall={BAND_NCYC + 1} td={td:.6e}",
                 f"let pb{i} = tb{i}", f"print pb{i}"]
        names.append(f"pb{i}")
    fmax = max(guess[b] for b in cand) * 1.1e9
    text = deck(f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", bands, [(0.0, 128)], vdd, 1 / (50 * fmax),
                t + dcobench.TAIL, meas, dcobias.start_ic(work, vdd - DV / 2, cost, trim=trim), trim)
    figs, dev, it, _ = ngrun.run(text, work, "supply_band", want=names, retry=True)
    cost.add(dev, it)
    f = {}
    for (b, t0, t1), n in zip(segs, names):
        if t0 + dcobench.SETTLE + figs[n] * (BAND_NCYC + 1) / BAND_NCYC > t1:
            raise ngrun.BenchError(f"band {b}: periods ran past the segment")
        f[b] = 1e-9 * BAND_NCYC / figs[n]
    lo, hi = min(cand), max(cand)
    if f[lo] > F_CHANNEL and lo > 0:
        raise ngrun.BenchError(f"band {lo}, the lowest candidate, is above the channel: widen BAND_SPAN")
    if f[hi] < F_CHANNEL and hi < 31:
        raise ngrun.BenchError(f"band {hi}, the highest candidate, is below the channel: widen BAND_SPAN")
    band = min(cand, key=lambda b: abs(f[b] - F_CHANNEL))
    return trim, band, f[band]


def push_run(work, cost, vdd, trim, band, f_mid, codes=CODES, warm=WARM, record=RECORD):
    # each code: settle, sinusoid about vdd - 5 mV, baseline, step up to vdd + 5 mV, record
    lo, hi = vdd - DV / 2, vdd + DV / 2
    t_sine = SINE_PERIODS / F_SINE
    plan, t = [], warm
    for i, c in enumerate(codes):
        t_code = 0.0 if i == 0 else t
        t_sin = t if i == 0 else t + SETTLE_CODE
        t_base = t_sin + t_sine
        t_step = t_base + BASE
        plan.append((c, t_code, t_sin, t_base, t_step))
        t = t_step + record
    tstop = t
    pts = [(0.0, 0.0), (RAMP, lo)]
    n_sin = 40
    for i, (c, tc, tsn, _, ts) in enumerate(plan):
        if i:
            pts += [(tc, hi), (tc + EDGE, lo)]
        for k in range(SINE_PERIODS * n_sin + 1):
            x = tsn + k * t_sine / (SINE_PERIODS * n_sin)
            pts.append((x, lo + AMP * math.sin(2 * math.pi * F_SINE * (x - tsn))))
        pts += [(ts, lo), (ts + EDGE, hi)]
    vsrc = "Vdd vdd 0 PWL(" + " ".join(f"{a:.6e} {b:.6f}" for a, b in pts) + ")"
    n_sin_e = int(t_sine * f_mid * 1e9 * 0.93)  # code 32 runs up to 3 % below code 128
    n_base = int(BASE * f_mid * 1e9 * 0.93)
    n_rec = int(record * f_mid * 1e9 * 0.93)
    meas, names = [], {}
    for i, (c, _, tsn, tb, ts) in enumerate(plan):
        names[i] = []
        for way in ("fall", "rise"):
            mq, nq = edges(vdd, tsn, n_sin_e, f"q{i}{way[0]}", way)
            mb, nb = edges(vdd, tb, n_base, f"b{i}{way[0]}", way)
            ma, na = edges(vdd, ts, n_rec, f"a{i}{way[0]}", way)
            meas += mq + mb + ma
            names[i].append((nq, nb, na))
    # the supply ramps to lo, so the filters start at their released levels there (the band run, which
    # only picks a band, starts from the same levels)
    text = deck(vsrc, [(0.0, band)], [(tc, c) for c, tc, _, _, _ in plan], vdd, 1 / (50 * f_mid * 1.05e9),
                tstop, meas, dcobias.start_ic(work, lo, cost, trim=trim), trim)
    want = [n for v in names.values() for g in v for lst in g for n in lst]
    figs, dev, it, _ = ngrun.run(text, work, "supply_push", want=want, retry=True)
    cost.add(dev, it)
    out = {}
    for i, (c, _, tsn, tb, ts) in enumerate(plan):
        per_edge = []
        for nq, nb, na in names[i]:
            q = [figs[n] for n in nq]
            if q[0] < tsn or q[-1] > tb:
                raise ngrun.BenchError(f"code {c}: sinusoid edges outside their window")
            base = [figs[n] for n in nb]
            st = step_push(base, [figs[n] for n in na], ts, DV, record)
            per_edge.append((st[0] + [sine_push(q, F_SINE, AMP)], st[1], st[2], st[3], 1e-9 / ls_period(base)))
        fall, rise = per_edge
        # the tap's delay push differs between the edges: the worse edge counts
        out[c] = ([max(a, b) for a, b in zip(fall[0], rise[0])], fall[1], max(fall[2], rise[2]),
                  max(fall[3], rise[3]), fall[0][-1], rise[0][-1], fall[4])
    return out


def main(push_only=False):
    codes = PUSH_CODES if push_only else CODES
    try:
        import dco as dcobench
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        picks = dcobench.Picks(work, vdd, cost, ngrun.env("SIGNOFF_CORNER"))
        if push_only:
            # the band from the pick's read at band 18 (f_guess_ghz scaled by it), no band run
            trim = picks.pick(F_CHANNEL)
            speed = picks.speed(trim)
            band = min(range(32), key=lambda b: abs(dcobench.f_guess_ghz(b, 128, trim) * speed - F_CHANNEL))
            f_mid = dcobench.f_guess_ghz(band, 128, trim) * speed
            res = push_run(work, cost, vdd, trim, band, f_mid, codes, WARM_PUSH, RECORD_PUSH)
        else:
            trim, band, f_mid = find_band(work, cost, vdd, picks)
            res = push_run(work, cost, vdd, trim, band, f_mid, codes)
        for c in codes:
            s, g, late, drift = res[c][:4]
            if late > SETTLE_CHECK:
                raise ngrun.BenchError(f"code {c}: step response not settled {SETTLE_CHECK * 1e9:g} ns "
                                       f"after the step (last miss at {late * 1e9:.1f} ns)")
            if drift > 0.05:
                raise ngrun.BenchError(f"code {c}: baseline drifts {drift * 100:.1f} % of the response")
    except ngrun.BenchError as e:
        ngrun.fail(str(e))

    # ---- figures -----------------------------------------------------------------------------------
    for c in codes:
        for v in res[c][0]:
            print(f"s_per_v = {v:.4f}")
    for c in codes:
        for fr, v in zip(F_STEP + [F_SINE], res[c][0]):
            print(f"s_per_v_c{c}_{int(fr / 1e6)}mhz = {v:.4f}")
    for c in codes:
        print(f"s_per_v_c{c}_100mhz_fall = {res[c][4]:.4f}")
        print(f"s_per_v_c{c}_100mhz_rise = {res[c][5]:.4f}")
    for c in codes:
        print(f"s_dc_signed_c{c}_per_v = {res[c][1]:.4f}")
    print(f"step_settle_ns = {max(res[c][2] for c in codes) * 1e9:.2f}")
    print(f"base_drift_pct = {max(res[c][3] for c in codes) * 100:.2f}")
    print(f"trim = {trim}")
    for k, f in sorted(picks.cf.f.items()):
        print(f"fcentre_t{k}_ghz = {f:.4f}")
    if not push_only:
        print(f"f_mid_ghz = {f_mid:.4f}")
    for c in codes:
        print(f"f_c{c}_ghz = {res[c][6]:.4f}")
    print(f"band = {band}")
    cost.report()


if __name__ == "__main__":
    if sys.argv[1:] == ["push"]:
        main(push_only=True)
    elif sys.argv[1:]:
        ngrun.fail(f"unknown mode {' '.join(sys.argv[1:])}: none, or 'push'")
    else:
        main()
