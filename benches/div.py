"""Conrill divider bench (`div`, a command bench): the divider's transistors at one corner.

Runs, all plain ngspice decks written into $SIGNOFF_DIR, one at a time, one thread:
  dco   (only if analog/dco.sp exists) a short DCO run, written by the dco bench's own deck writer
        (benches/dco.py), at band 0, fine 0, then at the top band and top fine code: the corner's top
        and lowest frequencies. Without the DCO the bench uses an ideal
        clock at 9 GHz (top) and 2.3 GHz (lowest band) times 0.71 (ss_hot) or 1.40 (ff_cold), and says
        so: ftop_source = 0 (ideal) or 1 (measured DCO).
  ratio the whole divider (analog/div.sp) driven by an ideal square clock at 1.1 x the top frequency
        (15 ps edges) and an ideal 250 MHz reference. mmd_rst is held, then released on the logic's
        schedule; the ratio then walks through every value 14..28, one reference period each,
        changing 50 ps after each falling ref (ckl), bits 2 ps apart, in an order that flips three to
        five bits at each step (a mix of old and new bits would read as another ratio).
  low   the whole divider at the lowest band's frequency, ratio 14, for the retiming margin there.
  cnt   (bench `divcnt`, `div.py cnt`, alone) the prescaler and div_cnt (leaves only; the MMD and retimer are left out of this run to save
        its cost; mc held low, as in the band search, where the MMD is held) at 5.9375 GHz ideal,
        counting windows of 8, 16 and 32 reference periods; the count is read on ckl while the gate
        is low, as the logic does.
  power the whole divider at 5.9375 GHz, ratio 24, released and counting, supply current averaged
        over two reference periods.
Figures (each printed as `name = number`):
  errors            divider periods (at div_rt) that are not a whole ratio that was on the r pins in
                    the 2 ns before the period began (old or new at a change), over the ratio and low
                    runs; plus one for each ratio never seen as a whole period, and one for each
                    div_rt edge while mmd_rst holds the divider.
  retime_margin_pct the smallest distance from a change of the retimer's stage-1 output to the nearest
                    sampling edge of its final stage, as % of T_DCO, over the ratio and low runs.
  cnt_err           (bench `divcnt`) |count - f W Tref / 2| for each window (three values).
  power_mw          divider supply power at 5.9375 GHz, ratio 24 (the clock's drive is the DCO's).
  release_ps        from the ref rising edge that sees mmd_rst low to the first div_rt edge.
  ftop_source, ftop_ghz, ftest_ghz, flow_ghz, and the cost: devices, newton_iters, device_evals_m.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402

ROOT = os.getcwd()
TREF = 4e-9                      # 250 MHz reference
IDEAL_TOP = 9e9                  # expected top-band frequency at tt (architecture)
IDEAL_LOW = 2.3e9                # expected lowest band at tt (architecture)
CORNER_FACTOR = {"tt": 1.0, "ss_hot": 0.71, "ff_cold": 1.40}
RATIOS = [14, 17, 22, 25, 18, 21, 26, 19, 28, 23, 24, 27, 20, 15, 16]   # 3 to 5 bits flip a step
F_CNT = 5.9375e9
NCYC_DCO = 8                     # DCO periods timed at each of the two codes
CNT_WINDOWS = [8, 16, 32]


def deck_head(title):
    # chgtol below its 1e-14 default: with it, runs at the lowest band stopped on "timestep too small"
    # at the prescaler's stage-1 stack node (see the note div-lowfreq-timestep)
    return f"* {title}\n" + ngrun.header_includes() + ".option method=trap chgtol=1e-16\n"


def crossings(t, v, th, rising=True):
    a, b = v[:-1], v[1:]
    i = np.where((a < th) & (b >= th))[0] if rising else np.where((a >= th) & (b < th))[0]
    return t[i] + (th - a[i]) / (b[i] - a[i]) * (t[i + 1] - t[i])


def read_wrdata(path, ncols):
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path} was not written")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols or len(d) < 100:
        raise ngrun.BenchError(f"{path}: unexpected shape {d.shape}")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


def measure_dco(work, cost, vdd):
    """Top (b=31, f=255) and lowest (b=0, f=0) DCO frequency at this corner: one short run built by the
    dco bench's own deck writer (benches/dco.py: its start-up guess, warm-up and load), so the DCO is run
    here exactly as its own bench runs it."""
    try:
        import dco as dcobench
        segs, t_end = dcobench.schedule([(0, 0), (31, 255)], NCYC_DCO, dcobench.WARM_SWEEP,
                                        dcobench.SPEED.get(ngrun.env("SIGNOFF_CORNER"), 0.8))
        text, names = dcobench.deck(segs, vdd, NCYC_DCO, tran_end=t_end,
                                    maxstep=1 / (50 * 1.1 * IDEAL_TOP * CORNER_FACTOR[ngrun.env("SIGNOFF_CORNER")]))
    except ngrun.BenchError:
        raise
    except Exception as e:  # the dco bench's interface moved: the measure cannot run, so it fails
        raise ngrun.BenchError(f"cannot build the DCO run from benches/dco.py: {e!r}")
    figs, dev, it, _ = ngrun.run(text, work, "dco", want=names)
    cost.add(dev, it)
    dcobench.check_windows(segs, names, figs)
    f = [NCYC_DCO / figs[n] for n in names]
    if not all(x > 0 for x in f):
        raise ngrun.BenchError("dco: non-positive period")
    return f[1], f[0]


def ratio_pwl(seq, t_first_ckl, vdd, bit):
    """PWL for ratio bit `bit`: seq[0] from t=0, seq[i] from the i-th ckl after t_first_ckl."""
    v0 = vdd * ((seq[0] >> bit) & 1)
    pts = [(0.0, v0)]
    for i, r in enumerate(seq[1:], start=1):
        tc = t_first_ckl + (i - 1) * TREF + 50e-12 + 2e-12 * bit
        pts.append((tc, pts[-1][1]))
        pts.append((tc + 10e-12, vdd * ((r >> bit) & 1)))
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"


def div_deck(title, f, seq, t_first_change, t_stop, vdd, wr, cnt_en="0"):
    """Whole divider: ideal ckv at f, ref rising at 2 ns + k Tref, mmd_rst falling at the ckl at 4 ns
    (so the ref rising at 6 ns releases the MMD)."""
    tp = 1.0 / f
    d = deck_head(title) + f".include {ROOT}/analog/div.sp\n"
    d += "vdd vdd 0 pwl(0 0 300p {vdd})\n"
    d += f"vck ckv 0 pulse(0 {{vdd}} 0.5n 15p 15p {tp / 2 - 15e-12:.5e} {tp:.5e})\n"
    d += f"vref ref 0 pulse(0 {{vdd}} 2n 20p 20p {TREF / 2 - 20e-12:.5e} {TREF:.5e})\n"
    d += "vrst rst 0 pwl(0 {vdd} 4.05n {vdd} 4.06n 0)\n"
    d += f"ven en 0 {cnt_en}\n"
    for b in range(5):
        d += f"vr{b} r{b} 0 {ratio_pwl(seq, t_first_change, vdd, b)}\n"
    d += "xdiv ckv ref r0 r1 r2 r3 r4 rst en div_rt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 div\n"
    d += "* the converter's stop input and its wire\ncstop div_rt 0 '2f*cscale'\n"
    d += ".control\n"
    d += f"tran {tp / 50:.4e} {t_stop:.4e} uic\n"
    d += wr
    d += ".endc\n.end\n"
    return d


def analyse_div(work, tag, f, seq, t_first_change, vdd, t_release):
    """Periods at div_rt and the final stage's margin, from the run's wrdata file."""
    t, (rt, q1b, ckd) = read_wrdata(os.path.join(work, f"{tag}.txt"), 3)
    th = vdd / 2
    T = 1.0 / f
    edges = crossings(t, rt, th)
    bad = 0
    early = edges[(edges > 1e-9) & (edges < t_release)]
    if len(early):
        print(f"{tag}: {len(early)} div_rt edge(s) while mmd_rst holds the divider", file=sys.stderr)
        bad += len(early)
    edges = edges[edges >= t_release]
    if len(edges) < 2:
        raise ngrun.BenchError(f"{tag}: fewer than two divider edges after the release")
    release_ps = (edges[0] - t_release) * 1e12

    def ratio_at(tt):
        k = int(np.floor((tt - t_first_change - 50e-12) / TREF)) + 1
        return seq[min(max(k, 0), len(seq) - 1)]

    seen = []
    for a, b in zip(edges[:-1], edges[1:]):
        n = (b - a) * f
        nr = int(round(n))
        allowed = {ratio_at(x) for x in np.linspace(a - 2e-9, a, 41)}
        if abs(n - nr) > 0.25 or nr not in allowed:
            print(f"{tag}: period at {a * 1e9:.3f} ns is {n:.3f} DCO cycles, allowed {sorted(allowed)}",
                  file=sys.stderr)
            bad += 1
        else:
            seen.append(nr)
    # final-stage margin: each change of q1b against the rising ckd edges around it
    qt = np.sort(np.concatenate([crossings(t, q1b, th), crossings(t, q1b, th, False)]))
    ck = crossings(t, ckd, th)
    qt = qt[qt > t_release]
    margins = []
    for x in qt:
        i = np.searchsorted(ck, x)
        if 0 < i < len(ck):
            margins.append(min(x - ck[i - 1], ck[i] - x) / T * 100.0)
    if not margins:
        raise ngrun.BenchError(f"{tag}: no retimer transitions to measure")
    return bad, seen, min(margins), release_ps


def count_windows(work, cost, vdd):
    """div_cnt against a known frequency at the band search's window lengths (review R2): the
    prescaler and counter leaves alone, mc held low (the MMD is held while the band search counts)."""
    # ---- div_cnt windows at 5.9375 GHz (prescaler and counter leaves)
    tp = 1.0 / F_CNT
    # gate windows: en rises at a ckl, the gate at the next ref rising; W periods later en falls
    # at a ckl, the gate at the next ref rising; read at the ckl after the gate fell (and before it rose)
    en_pts = [(0.0, 0.0)]
    reads = []
    k = 1                        # ckl index: ckl k at 4 ns + (k-1) Tref
    ckl = lambda j: 4e-9 + (j - 1) * TREF  # noqa: E731
    for w in CNT_WINDOWS:
        reads.append(ckl(k) + 1.5e-9)           # read before the window (gate low)
        ton = ckl(k) + 50e-12
        en_pts += [(ton, 0.0), (ton + 10e-12, vdd)]
        toff = ckl(k + w) + 50e-12
        en_pts += [(toff, vdd), (toff + 10e-12, 0.0)]
        reads.append(ckl(k + w + 1) + 1.5e-9)   # read after: the ckl one period after the gate fell
        k = k + w + 1
    t_stop = reads[-1] + 0.2e-9
    en_pwl = "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in en_pts) + ")"
    d = deck_head("div bench: div_cnt windows")
    d += "vdd vdd 0 pwl(0 0 300p {vdd})\n"
    d += f"vck ckv 0 pulse(0 {{vdd}} 0.5n 15p 15p {tp / 2 - 15e-12:.5e} {tp:.5e})\n"
    d += f"vref ref 0 pulse(0 {{vdd}} 2n 20p 20p {TREF / 2 - 20e-12:.5e} {TREF:.5e})\n"
    d += f"ven en 0 {en_pwl}\n"
    d += "xpresc ckv 0 ckp vdd 0 div_presc\n"
    d += "xcnt ckp ref en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 div_cnt\n"
    d += "* the parent's wire on ckp\ncw ckp 0 '1f*wire'\n"
    d += ".control\n"
    d += f"tran {tp / 50:.4e} {t_stop:.4e} uic\n"
    want = []
    for ri, tr in enumerate(reads):
        for b in range(10):
            d += f"meas tran c{ri}b{b} find v(q{b}) at={tr:.5e}\n"
            want.append(f"c{ri}b{b}")
    d += ".endc\n.end\n"
    figs, dev, it, _ = ngrun.run(d, work, "cnt", want=want)
    cost.add(dev, it)
    counts = []
    for ri in range(len(reads)):
        val = 0
        for b in range(10):
            v = figs[f"c{ri}b{b}"]
            if 0.2 * vdd < v < 0.8 * vdd:
                raise ngrun.BenchError(f"cnt: bit {b} at read {ri} is {v:.3f} V, not a logic level")
            val |= (1 if v > vdd / 2 else 0) << b
        counts.append(val)
    cnt_errs = []
    for i, w in enumerate(CNT_WINDOWS):
        got = (counts[2 * i + 1] - counts[2 * i]) % 1024
        ideal = F_CNT * w * TREF / 2
        cnt_errs.append(abs(got - ideal))
        print(f"cnt: window {w}: {got} counts, ideal {ideal:.2f}", file=sys.stderr)

    return cnt_errs


def main():
    corner = ngrun.env("SIGNOFF_CORNER")
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    work = ngrun.env("SIGNOFF_DIR")
    if corner not in CORNER_FACTOR:
        raise ngrun.BenchError(f"unknown corner {corner}")
    cost = ngrun.Cost()
    if sys.argv[1:] == ["cnt"]:
        # bench `divcnt`: the counter windows alone (kept apart from `div`, which the planted fault
        # reruns at every corner)
        for e in count_windows(work, cost, vdd):
            print(f"cnt_err = {e:.2f}")
        cost.report()
        return
    if sys.argv[1:]:
        raise ngrun.BenchError(f"unknown argument {sys.argv[1:]} (none, or cnt)")

    # ---- top and lowest frequency
    if os.path.isfile(os.path.join(ROOT, "analog/dco.sp")):
        ftop, flow = measure_dco(work, cost, vdd)
        src = 1
    else:
        ftop, flow = IDEAL_TOP * CORNER_FACTOR[corner], IDEAL_LOW * CORNER_FACTOR[corner]
        src = 0
    ftest = 1.1 * ftop
    wr = "wrdata {tag}.txt v(div_rt) v(xdiv.xrt.q1b) v(xdiv.xrt.ckd)\n"
    t_release = 6e-9            # ref rising that sees mmd_rst low
    t_first_ckl = 8e-9          # first ratio change after the release

    errors = 0
    margins = []
    # ---- ratio walk at 1.1 x top
    t_stop = t_first_ckl + (len(RATIOS) - 1) * TREF + 3e-9
    deck = div_deck("div bench: ratio walk", ftest, RATIOS, t_first_ckl, t_stop, vdd,
                    wr.format(tag="ratio"))
    _, dev, it, _ = ngrun.run(deck, work, "ratio")
    cost.add(dev, it)
    bad, seen, m, release_ps = analyse_div(work, "ratio", ftest, RATIOS, t_first_ckl, vdd, t_release)
    errors += bad
    margins.append(m)
    for r in range(14, 29):
        if r not in seen:
            print(f"ratio: ratio {r} never seen as a whole period", file=sys.stderr)
            errors += 1

    # ---- lowest band, ratio 14
    seq = [14]
    t_stop = t_release + 3.5 * 14 / flow + 1e-9
    deck = div_deck("div bench: lowest band", flow, seq, 1.0, t_stop, vdd, wr.format(tag="low"))
    _, dev, it, _ = ngrun.run(deck, work, "low")
    cost.add(dev, it)
    bad, seen_low, m_low, _ = analyse_div(work, "low", flow, seq, 1.0, vdd, t_release)
    errors += bad
    if len(seen_low) < 2:
        print("low: fewer than two whole periods", file=sys.stderr)
        errors += 1
    margins.append(m_low)

    # ---- power at 5.9375 GHz, ratio 24, released and counting
    t_stop = 16e-9
    d = div_deck("div bench: power", F_CNT, [24], 1.0, t_stop, vdd,
                 "meas tran ivdd avg i(vdd) from=8n to=16n\nlet idd_avg = ivdd\nprint idd_avg\n",
                 cnt_en="{vdd}")
    figs, dev, it, _ = ngrun.run(d, work, "power", want=["idd_avg"])
    cost.add(dev, it)
    power_mw = -figs["idd_avg"] * vdd * 1e3
    if not power_mw > 0:
        raise ngrun.BenchError("power: supply current has the wrong sign")

    print(f"ftop_source = {src}")
    print(f"ftop_ghz = {ftop / 1e9:.4f}")
    print(f"ftest_ghz = {ftest / 1e9:.4f}")
    print(f"flow_ghz = {flow / 1e9:.4f}")
    print(f"errors = {errors}")
    print(f"retime_margin_pct = {min(margins):.2f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"release_ps = {release_ps:.1f}")
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
