#-------------------------------------------------------------------------------
# div.py  Divider ratios, latency, retiming, power and counter
#-------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcobias  # noqa: E402
import ngrun  # noqa: E402

ROOT = os.getcwd()
TREF = 4e-9
T0 = 1e-9                        # first ref rising edge
CLKQ = 60e-12                    # logic flop clock-to-q after ckl (ref falling)
SKEW = 2e-12                     # between ratio bits
PHI = 400e-12                    # ref to div_rt in lock (architecture)
RATIOS = [14, 17, 22, 25, 18, 21, 26, 19, 28, 23, 24, 27, 20, 15, 16]   # 3 to 5 bits flip a step
# ratio walk: ref's edges follow the divider's, one period a ratio
WALK_TPRE = 2e-9                 # hold to release (ckp at 1.1 x top is 3 GHz or more)
WALK_DREL = 0.68e-9              # release to first divider edge (0.6 to 0.75 ns at 1.1 x top)
F_CNT = 5.9375e9
NCYC_DCO = 8
WARM_DCO = 3e-9                  # 1 % is enough for 1.1 x top: within 0.5 % at 1 ns (benches/lib/dcobias.py)
CNT_WINDOWS = [8, 16, 32]
# latency runs: N.f = N + 3/4, MASH 1-1 from (2/16, 0): offsets reach +-7/8 T_DCO in both duty halves
LAT_RUNS = [(15, "4ghz"), (23, "6ghz")]
LAT_ALPHA = 0.75
LAT_MASH0 = (2 / 16, 0.0)
LAT_NREG = 4                     # ratios registered after the release
LAT_DUTY = [0.55] * 2 + [0.45] * 3   # ckl 2, 3 (with 0, 1) at 55 %, ckl 4, 5 at 45 %
LAT_TPRE = 2.5e-9                # hold to release: 2.5 ckp periods high, 2.5 low at 3.9375 GHz
SDC = os.path.join(ROOT, "flow", "conrill_core.sdc")
REL_SHIFTS = 4                   # release decks: ckv started 0 to 3 DCO periods late


def deck_head(title, slow=False):
    # 6 GHz and below: chgtol under its default for the prescaler's floating node (div-lowfreq-timestep)
    opt = " chgtol=1e-16" if slow else ""
    return f"* {title}\n" + ngrun.header_includes() + f".option method=trap{opt}\n"


# ---- drives ------------------------------------------------------------------------------------------

def pwl(pts):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")"


def levels(changes, vdd, edge):
    """[(t, 0/1)] from t = 0 -> PWL points."""
    pts = [(0.0, changes[0][1] * vdd)]
    for t, lv in changes[1:]:
        pts += [(t, pts[-1][1]), (t + edge, lv * vdd)]
    return pts


def drive(node, src, sizes, flavour):
    """Ideal source behind 1 kohm, then two kit inverters (sizes in fins) to node."""
    a, b = f"{node}_s", f"{node}_m"
    n1, n2 = sizes
    return (f"v{node} {a} 0 {src}\n"
            f"r{node} {a} {node}_g 1k\n"
            f"n{node}1p {b} {node}_g vdrv vdrv pmos_{flavour} l=20n nfin={n1}\n"
            f"n{node}1n {b} {node}_g 0 0 nmos_{flavour} l=20n nfin={n1}\n"
            f"n{node}2p {node} {b} vdrv vdrv pmos_{flavour} l=20n nfin={n2}\n"
            f"n{node}2n {node} {b} 0 0 nmos_{flavour} l=20n nfin={n2}\n")


def ckv_drive(f, t_start=0.5e-9):
    tp = 1.0 / f
    src = f"pulse(0 {{vdd}} {t_start:.4e} 15p 15p {tp / 2 - 15e-12:.5e} {tp:.5e})"
    return ("* ckv: the tap's squarer and driver (24, 48 fins), out_buf's input and the net\n"
            + drive("ckv", src, (24, 48), "slvt") + "cckv ckv 0 '1f*wire+0.5f'\n")


def ref_drive(rises, falls, vdd):
    ch = [(0.0, 0)]
    for r, f in zip(rises, falls):
        ch += [(r, 1), (f, 0)]
    return ("* ref: ref_buf's last two stages (4, 8 fins); converter start and logic clock\n"
            + drive("ref", pwl(levels(ch, vdd, 20e-12)), (4, 8), "lvt") + "cref ref 0 '1f*wire+3f'\n")


def logic_drive(node, changes, vdd):
    """A logic flop's output inverter (2 fins) behind 1 kohm on a 1f*wire net."""
    src = pwl(levels([(t, 1 - lv) for t, lv in changes], vdd, 10e-12))
    return (f"v{node} {node}_s 0 {src}\nr{node} {node}_s {node}_g 1k\n"
            f"n{node}p {node} {node}_g vdrv vdrv pmos_lvt l=20n nfin=2\n"
            f"n{node}n {node} {node}_g 0 0 nmos_lvt l=20n nfin=2\n"
            f"c{node} {node} 0 '1f*wire'\n")


def ratio_drive(regs, vdd):
    """regs: [(t_ckl, r)]; the first holds from t = 0."""
    d = ""
    for b in range(5):
        ch = [(0.0, (regs[0][1] >> b) & 1)] + [(t + CLKQ + SKEW * b, (r >> b) & 1) for t, r in regs[1:]]
        d += logic_drive(f"r{b}", ch, vdd)
    return d


def divider(with_cnt):
    if with_cnt:
        return (f".include {ROOT}/analog/div.sp\n"
                "xdiv ckv ref r0 r1 r2 r3 r4 rst en div_rt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 div\n")
    # div.sp's leaves and nets without div_cnt; its ckp and ref input gates stay as the load
    return (f".include {ROOT}/analog/div_presc.sp\n.include {ROOT}/analog/div_mmd.sp\n"
            f".include {ROOT}/analog/retime_ff.sp\n"
            "xpresc ckv mc ckp vdd 0 div_presc\n"
            "xmmd ckp ckv ref r0 r1 r2 r3 r4 rst mc mout vdd 0 div_mmd\n"
            "xrt mout ckp ckv div_rt vdd 0 retime_ff\n"
            "cw1 ckp 0 '1f*wire'\ncw2 mc 0 '1f*wire'\ncw3 mout 0 '1f*wire'\n"
            "* div_cnt's input gates (ckp: inverter and latch; ref: gate flop)\n"
            "nlc1 vdd ckp vdd vdd pmos_lvt l=20n nfin=2\nnlc2 0 ckp 0 0 nmos_lvt l=20n nfin=1\n"
            "nlr1 vdd ref vdd vdd pmos_lvt l=20n nfin=2\nnlr2 0 ref 0 0 nmos_lvt l=20n nfin=2\n")


def div_deck(title, f, rises, falls, regs, rst_fall, t_stop, vdd, tail, with_cnt=False, cnt_en=0, slow=False,
             ckv_start=0.5e-9):
    d = deck_head(title, slow) + divider(with_cnt)
    d += "vdd vdd 0 pwl(0 0 300p {vdd})\nvdrv vdrv 0 pwl(0 0 300p {vdd})\n"
    d += ckv_drive(f, ckv_start) + ref_drive(rises, falls, vdd) + ratio_drive(regs, vdd)
    d += logic_drive("rst", [(0.0, 1), (rst_fall, 0)], vdd)
    if with_cnt:
        d += logic_drive("en", [(0.0, cnt_en)], vdd)
    d += "* the converter's stop input\ncstop div_rt 0 '2f*cscale'\n"
    d += f".control\ntran {1 / f / 50:.4e} {t_stop:.4e} uic\n{tail}.endc\n.end\n"
    return d


def periodic_ref(n, duty=0.5, t0=T0):
    rises = [t0 + k * TREF for k in range(n)]
    return rises, [r + duty * TREF for r in rises]


# ---- waveforms -----------------------------------------------------------------------------------------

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


# ---- the checks ----------------------------------------------------------------------------------------

def after_release(edges, t_release, tag):
    """Edges while mmd_rst holds the divider (each an error) and the edges after the release."""
    early = edges[(edges > 1e-9) & (edges < t_release)]
    if len(early):
        print(f"{tag}: {len(early)} div_rt edge(s) while mmd_rst holds the divider", file=sys.stderr)
    edges = edges[edges >= t_release]
    if len(edges) < 2:
        raise ngrun.BenchError(f"{tag}: fewer than two divider edges after the release")
    return len(early), edges


def period_errors(edges, f, ratio_at, t_release, tag):
    """Periods between divider edges that are not a whole ratio on the pins in the 2 ns before."""
    bad, edges = after_release(edges, t_release, tag)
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
    return bad, seen, (edges[0] - t_release) * 1e12


def retime_margin(t, q1b, ckd, th, t_release, T):
    """Smallest distance from a q1b change to the nearest rising ckd, % of T_DCO."""
    qt = np.sort(np.concatenate([crossings(t, q1b, th), crossings(t, q1b, th, False)]))
    ck = crossings(t, ckd, th)
    out = []
    for x in qt[qt > t_release]:
        i = np.searchsorted(ck, x)
        if 0 < i < len(ck):
            out.append(min(x - ck[i - 1], ck[i] - x) / T * 100.0)
    if not out:
        raise ngrun.BenchError("no retimer transitions to measure")
    return min(out)


def latency_check(edges, ref_rises, regs, f, first_k):
    """Each divider edge k (ref k + PHI, within half a reference period) must close a period of the ratio
    registered on ckl k-2. regs[j]: ratio registered on ckl j. Returns (errors, offsets in T_DCO by k)."""
    T = 1.0 / f
    errors, eps = 0, {}
    rr = np.asarray(ref_rises)
    ks = [int(np.argmin(np.abs(e - PHI - rr))) for e in edges]
    for e, k in zip(edges, ks):
        if 0 <= k < len(ref_rises):
            eps[k] = (e - ref_rises[k] - PHI) / T
    for k in range(first_k, len(ref_rises)):           # an edge at every ref, the last one too
        at = [e for e, kk in zip(edges, ks) if kk == k]
        prev = [e for e, kk in zip(edges, ks) if kk == k - 1]
        if len(at) != 1 or len(prev) != 1:
            print(f"latency: {len(at)} divider edges at ref {k}, {len(prev)} at ref {k - 1}", file=sys.stderr)
            errors += 1
            continue
        n = (at[0] - prev[0]) * f
        if abs(n - round(n)) > 0.25 or int(round(n)) != regs[k - 2]:
            print(f"latency: edge {k} closes {n:.3f} DCO cycles, registered on ckl {k - 2}: {regs[k - 2]}",
                  file=sys.stderr)
            errors += 1
    return errors, eps


def mash11(alpha, n, a1, a2):
    y, c2p = [], 0
    for _ in range(n):
        a1 += alpha
        c1 = int(a1 >= 1)
        a1 -= c1
        a2 += a1
        c2 = int(a2 >= 1)
        a2 -= c2
        y.append(c1 + c2 - c2p)
        c2p = c2
    return y


def lat_pre(duty, n=3):
    """ref of the latency, release and power decks: hold on ref 0, release on ref 1 after LAT_TPRE, then
    reference periods."""
    rises = [T0] + [T0 + LAT_TPRE + k * TREF for k in range(n - 1)]
    return rises, [T0 + LAT_TPRE / 2] + [r + duty * TREF for r in rises[1:]]


def lat_plan(nint, d_release, d_ref=0.0):
    """Ratios and ref edges of a latency run: MASH 1-1 ratios registered on ckl 1.., the ref after the
    release moved once so that the offsets of the divider edges (from ref at the pin, d_ref after its
    source) centre on PHI."""
    f = (nint + LAT_ALPHA) / TREF
    T = 1.0 / f
    regs = [nint] + [nint + d for d in mash11(LAT_ALPHA, LAT_NREG, *LAT_MASH0)]   # ckl 0 .. NREG
    t_rel = T0 + LAT_TPRE
    e = [t_rel + d_release, t_rel + d_release + regs[0] * T]                        # edges 1, 2
    for k in range(2, LAT_NREG + 2):
        e.append(e[-1] + regs[k - 1] * T)
    off = [0.0]
    for k in range(2, len(e)):
        off.append(off[-1] + regs[k - 1] * T - TREF)
    shift = PHI - (max(off) + min(off)) / 2
    rises = [T0, t_rel] + [e[1] - shift - d_ref + (k - 2) * TREF for k in range(2, len(e) + 1)]
    duty = [LAT_DUTY[0], LAT_DUTY[0]] + LAT_DUTY
    falls = [T0 + LAT_TPRE / 2] + [r + duty[min(k, len(duty) - 1)] * TREF for k, r in enumerate(rises)
                                   if k >= 1]
    return f, regs, rises, falls


# ---- runs ----------------------------------------------------------------------------------------------

def measure_dco(work, cost, vdd):
    """The divider's top and lowest DCO frequency: the logic's trim picks for 4.0 and 6.0 GHz (benches/dco.py
    Picks), band 0 fine 0 at the first and band 31 fine 255 at the second, by the dco bench's deck
    writer; the top is the highest of that and the centre band at every trim the picks read (fast
    corners), the lowest the lowest of band 0 and those reads."""
    try:
        import dco as dcobench
        picks = dcobench.Picks(work, vdd, cost, ngrun.env("SIGNOFF_CORNER"))
        t_lo, t_hi = picks.pick(dcobench.F_LOW), picks.pick(dcobench.F_HIGH)
        if t_lo == t_hi:
            f = dcobench.run_codes(work, vdd, cost, picks, t_hi, [(0, 0), (31, 255)], "dco", WARM_DCO, NCYC_DCO)
        else:
            f = dcobench.run_codes(work, vdd, cost, picks, t_lo, [(0, 0)], "dco_lo", WARM_DCO, NCYC_DCO)
            f.update(dcobench.run_codes(work, vdd, cost, picks, t_hi, [(31, 255)], "dco_hi", WARM_DCO, NCYC_DCO))
    except ngrun.BenchError:
        raise
    except Exception as e:  # the dco bench's interface moved
        raise ngrun.BenchError(f"cannot build the DCO run from benches/dco.py: {e!r}")
    top = max([f[(31, 255)]] + list(picks.cf.f.values()))
    low = min([f[(0, 0)]] + list(picks.cf.f.values()))
    return top * 1e9, low * 1e9


def walk_plan(f, seq):
    """ref edges of the ratio walk. The divider edges E_j are predicted from the release (WALK_DREL); ratio
    seq[j] is registered on ckl j so that its copy (1 to 2 ckp periods after ckl) falls half-way between
    the reloads before E_(j-1) and E_j, and shapes the period from E_j to E_(j+1). ref rises half-way
    between two ckl."""
    T = 1.0 / f
    t_rel = T0 + WALK_TPRE
    e = [t_rel + WALK_DREL]
    for r in seq:
        e.append(e[-1] + r * T)
    reload = [x - T / 2 - 80e-12 for x in e]     # the ckp edge that samples t, half a period before ckd
    rises, falls = [T0, t_rel], [T0 + WALK_TPRE / 2]
    for j in range(1, len(seq)):
        falls.append((reload[j - 1] + reload[j]) / 2 - 3 * T)
        if j >= 2:
            rises.append((falls[j - 1] + falls[j]) / 2)
    regs = [(0.0, seq[0])] + [(falls[j], r) for j, r in enumerate(seq[1:], start=1)]
    return rises, falls, regs, t_rel, e[-1] + 0.4e-9


def walk_errors(edges, f, seq, t_release, tag):
    """Period j after the release must be seq[j] DCO cycles; early edges and missing periods are errors."""
    bad, edges = after_release(edges, t_release, tag)
    seen = []
    for j, (a, b) in enumerate(zip(edges[:-1], edges[1:])):
        n = (b - a) * f
        want = seq[min(j, len(seq) - 1)]
        if abs(n - round(n)) > 0.25 or int(round(n)) != want:
            print(f"{tag}: period {j} at {a * 1e9:.3f} ns is {n:.3f} DCO cycles, registered {want}",
                  file=sys.stderr)
            bad += 1
        else:
            seen.append(want)
    if len(edges) - 1 < len(seq):
        print(f"{tag}: {len(seq) - len(edges) + 1} period(s) missing", file=sys.stderr)
        bad += len(seq) - len(edges) + 1
    return bad, seen, (edges[0] - t_release) * 1e12


def walk_run(work, cost, vdd, tag, f, seq):
    """Ratios seq at f, one period each (walk_plan)."""
    rises, falls, regs, t_release, t_stop = walk_plan(f, seq)
    tail = f"wrdata {tag}.txt v(div_rt) v(xrt.q1b) v(xrt.ckd)\n"
    _, dev, it, _ = ngrun.run(div_deck(f"div bench: {tag}", f, rises, falls, regs, falls[0] + CLKQ,
                                       t_stop, vdd, tail), work, tag)
    cost.add(dev, it)
    t, (rt, q1b, ckd) = read_wrdata(os.path.join(work, f"{tag}.txt"), 3)
    th = vdd / 2
    bad, seen, release_ps = walk_errors(crossings(t, rt, th), f, seq, t_release, tag)
    return bad, seen, retime_margin(t, q1b, ckd, th, t_release, 1.0 / f), release_ps


def held_run(work, cost, vdd, tag, f, r, slow=False):
    """Ratio r held from before the release, 50 % ref, release on ref 1; two and a half periods."""
    rises, falls = periodic_ref(3)
    t_release = rises[1]
    t_stop = t_release + 2.5 * r / f + 1e-9
    tail = f"wrdata {tag}.txt v(div_rt) v(xrt.q1b) v(xrt.ckd)\n"
    _, dev, it, _ = ngrun.run(div_deck(f"div bench: {tag}", f, rises, falls, [(0.0, r)], falls[0] + CLKQ,
                                       t_stop, vdd, tail, slow=slow), work, tag)
    cost.add(dev, it)
    t, (rt, q1b, ckd) = read_wrdata(os.path.join(work, f"{tag}.txt"), 3)
    th = vdd / 2
    bad, seen, release_ps = period_errors(crossings(t, rt, th), f, lambda x: r, t_release, tag)
    return bad, seen, retime_margin(t, q1b, ckd, th, t_release, 1.0 / f), release_ps


def release_meas(t_rel, vdd):
    """Measures of ref 1 to the first divider edge (d_rel) and to ref at the pin (d_ref)."""
    return (f"meas tran tcal when v(div_rt)={vdd / 2:.4f} rise=1 td={t_rel:.6e}\n"
            f"meas tran tpin when v(ref)={vdd / 2:.4f} rise=1 td={t_rel:.6e}\n"
            f"let d_rel = tcal - {t_rel:.6e}\nprint d_rel\n"
            f"let d_ref = tpin - {t_rel:.6e}\nprint d_ref\n")  # from the ref source's edge


def sdc_value(name, path=SDC):
    """A `set NAME VALUE` of the logic's SDC, in seconds (the SDC is in ps)."""
    with open(path) as f:
        for line in f:
            m = re.match(rf"\s*set\s+{name}\s+([-+0-9.eE]+)\s*$", line)
            if m:
                return float(m.group(1)) * 1e-12
    raise ngrun.BenchError(f"{path} sets no {name}")


def ratio_times(rises, n, early):
    """When r for ckl 1..n changes at the divider, as the logic drives it: on ckl's falling edge before
    ckl k (ref_to_ckl after ref rises), then the wiring, and within the SDC's ratio_budget. Alternate
    changes come at the earliest (a flop's clock-to-q) and at the latest the SDC allows."""
    top = sdc_value("ref_to_ckl") + sdc_value("to_block")
    late = sdc_value("ratio_budget")
    return [rises[k] + top + (CLKQ if (k % 2 == 1) == early else late) for k in range(1, n + 1)]


def copy_window(t, ckp, en, ref, rbits, th):
    """The divider's ratio copies (the ckp rising edge that ends each en pulse) against ref and r:
    (earliest copy after ref falls, least time from r's last change to a copy, least time from a copy to
    r's next change), seconds."""
    ends = crossings(t, en, th, rising=False)
    ck = crossings(t, ckp, th)
    falls = crossings(t, ref, th, rising=False)
    moves = np.sort(np.concatenate([crossings(t, b, th) for b in rbits]
                                   + [crossings(t, b, th, rising=False) for b in rbits]))
    copies = [ck[ck < e][-1] for e in ends if np.any(ck < e)]
    if not copies or len(falls) == 0 or len(moves) == 0:
        raise ngrun.BenchError("copy window: no ratio copy, ref fall or ratio change in the run")
    after, setup, hold = [], [], []
    for c in copies:
        fl = falls[falls < c]
        if len(fl):
            after.append(c - fl[-1])
        before, later = moves[moves < c], moves[moves > c]
        if len(before):
            setup.append(c - before[-1])
        if len(later):
            hold.append(later[0] - c)
    if not after or not setup or not hold:
        raise ngrun.BenchError("copy window: a copy with no ref fall or ratio change around it")
    return min(after), min(setup), min(hold)


def latency_run(work, cost, vdd, nint, tag, cal=None):
    """The MASH run, after a release run that gives (d_rel, d_ref) unless cal has them (the power run's, at
    the same frequency and release instant)."""
    f = (nint + LAT_ALPHA) / TREF
    if cal is None:
        rises, falls = lat_pre(LAT_DUTY[0])
        t_stop = rises[1] + 2.5e-9
        figs, dev, it, _ = ngrun.run(div_deck(f"div bench: {tag} release", f, rises, falls, [(0.0, nint)],
                                              falls[0] + CLKQ, t_stop, vdd, release_meas(rises[1], vdd),
                                              slow=True),
                                     work, f"{tag}_cal", want=["d_rel", "d_ref"])
        cost.add(dev, it)
        cal = (figs["d_rel"], figs["d_ref"])
    d_rel = cal[0]
    f, regs, rises, falls = lat_plan(nint, d_rel, cal[1])
    changes = ratio_times(rises, len(regs) - 1, early=(tag.endswith("4ghz")))
    regt = [(0.0, regs[0])] + [(t - CLKQ, r) for t, r in zip(changes, regs[1:])]
    t_stop = rises[-1] + PHI + 1e-9
    tail = (f"wrdata {tag}.txt v(div_rt) v(ref) v(ckp) v(xmmd.en) "
            + " ".join(f"v(r{b})" for b in range(5)) + "\n")
    _, dev, it, _ = ngrun.run(div_deck(f"div bench: {tag}", f, rises, falls, regt, falls[0] + CLKQ,
                                       t_stop, vdd, tail, slow=True), work, tag)
    cost.add(dev, it)
    t, (rt, rf, ckp, en, *rbits) = read_wrdata(os.path.join(work, f"{tag}.txt"), 9)
    window = copy_window(t, ckp, en, rf, rbits, vdd / 2)
    edges = crossings(t, rt, vdd / 2)
    edges = edges[edges > rises[1]]
    pins = crossings(t, rf, vdd / 2)
    if len(pins) != len(rises):
        raise ngrun.BenchError(f"{tag}: {len(pins)} ref edges at the pin, {len(rises)} driven")
    errors, eps = latency_check(edges, list(pins), regs, f, 2)
    lo, hi = {}, {}
    for d in (0.45, 0.55):
        ee = [eps[k + 1] for k in range(1, len(rises) - 1)
              if k + 1 in eps and abs(falls[k] - rises[k] - d * TREF) < 1e-12]
        if not ee:
            raise ngrun.BenchError(f"{tag}: no divider edge after a {d:.0%} duty cycle")
        lo[d], hi[d] = min(ee), max(ee)
    return errors, f, lo, hi, d_rel, window


def count_windows(work, cost, vdd):
    """div_cnt against a known frequency at the band search's windows (review R2). ckp comes from the
    prescaler's output driver sizes (1, 2, 6 fins) at F_CNT / 2, as the prescaler gives it with mc low.
    The windows nest: the gate opens once for the longest window; the shorter ones are read from the running
    counter where their gate would have closed, a quarter ckp period before bit 0 moves (the previous carry
    has settled)."""
    ckl = lambda j: T0 + TREF / 2 + (j - 1) * TREF  # noqa: E731
    w_max = max(CNT_WINDOWS)
    en_pts = [(0.0, 0), (ckl(1) + CLKQ, 1), (ckl(1 + w_max) + CLKQ, 0)]
    t_first, t_last = ckl(1) + 0.1e-9, ckl(2 + w_max) + 0.1e-9      # frozen reads, on ckl as the logic
    t_stop = t_last + 0.2e-9
    rises, falls = periodic_ref(w_max + 2)
    tp = 2.0 / F_CNT
    # chgtol under its default here too: ckp_g stopped the default at ff_cold (div-step-collapse)
    d = deck_head("div bench: div_cnt windows", slow=True)
    d += "vdd vdd 0 pwl(0 0 300p {vdd})\nvdrv vdrv 0 pwl(0 0 300p {vdd})\n"
    d += "* ckp: the prescaler's output inverters (2, 6 fins) and the parent's net\n"
    src = f"pulse(0 {{vdd}} 0.5n 15p 15p {tp / 2 - 15e-12:.5e} {tp:.5e})"
    d += drive("ckp", src, (2, 6), "lvt") + "cckp ckp 0 '1f*wire'\n"
    d += ref_drive(rises, falls, vdd) + logic_drive("en", en_pts, vdd)
    d += "xcnt ckp ref en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 div_cnt\n"
    d += f".control\ntran {tp / 50:.4e} {t_stop:.4e} uic\n"
    d += "wrdata cnt.txt v(ref) " + " ".join(f"v(q{b})" for b in range(10)) + "\n.endc\n.end\n"
    _, dev, it, _ = ngrun.run(d, work, "cnt")
    cost.add(dev, it)
    t, cols = read_wrdata(os.path.join(work, "cnt.txt"), 11)
    return cnt_errors(cnt_reads(t, cols, vdd, len(rises), t_first, t_last), CNT_WINDOWS, F_CNT)


def cnt_reads(t, cols, vdd, n_ref, t_first, t_last):
    """Counts before and after each window from the waveforms of ref and q0..q9."""
    ref, q = cols[0], cols[1:]
    th = vdd / 2
    tp = 2.0 / F_CNT
    w_max = max(CNT_WINDOWS)
    pins = crossings(t, ref, th)
    if len(pins) != n_ref:
        raise ngrun.BenchError(f"cnt: {len(pins)} ref edges at the pin, {n_ref} driven")
    steps = np.sort(np.concatenate([crossings(t, q[0], th), crossings(t, q[0], th, False)]))

    def count_at(x, what):
        val = 0
        for b in range(10):
            v = float(np.interp(x, t, q[b]))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise ngrun.BenchError(f"cnt: bit {b} at the {what} read is {v:.3f} V, not a logic level")
            val |= (1 if v > th else 0) << b
        return val

    c0 = count_at(t_first, "first")
    opened = steps[steps > pins[1]]
    if not len(opened):
        raise ngrun.BenchError("cnt: the counter never counted")
    counts = []
    for w in CNT_WINDOWS:
        if w == w_max:
            counts += [c0, count_at(t_last, "last")]
            continue
        # the gate's own delay, from ref to bit 0's first step, carried to the window's closing ref edge
        x = pins[1 + w] + (opened[0] - pins[1])
        j = int(np.argmin(np.abs(steps - x)))
        if abs(steps[j] - x) > tp / 4:
            raise ngrun.BenchError(f"cnt: no step of bit 0 near the {w}-period close")
        counts += [c0, count_at(steps[j] - tp / 4, f"{w}-period")]
    return counts


def cnt_errors(counts, windows, f):
    """Readings before and after each window -> |count - f W Tref / 2| (counter modulo 1024)."""
    if len(counts) != 2 * len(windows):
        raise ngrun.BenchError(f"cnt: {len(counts)} readings for {len(windows)} windows")
    out = []
    for i, w in enumerate(windows):
        got = (counts[2 * i + 1] - counts[2 * i]) % 1024
        ideal = f * w * TREF / 2
        print(f"cnt: window {w}: {got} counts, ideal {ideal:.2f}", file=sys.stderr)
        out.append(abs(got - ideal))
    return out


def release_latency(t, ckv, ref, div_rt, th, t_from, tag):
    """One release deck's latency: the first divider edge after ref rises at its pin (after t_from), from
    the first falling ckv edge after that ref edge, the DCO edge that aligns the release."""
    pin = crossings(t, ref, th)
    pin = pin[pin > t_from]
    if len(pin) == 0:
        raise ngrun.BenchError(f"{tag}: no ref edge at the pin after the release")
    ckf = crossings(t, ckv, th, rising=False)
    ckf = ckf[ckf > pin[0]]
    edge = crossings(t, div_rt, th)
    edge = edge[edge > pin[0]]
    if len(ckf) == 0 or len(edge) == 0:
        raise ngrun.BenchError(f"{tag}: no DCO edge or no divider edge after the release")
    return float(edge[0] - ckf[0])


def release_fit(lat):
    """{f: [earlier, later]} at two frequencies: the plant's {"fixed_s": [..], "periods": [..]}, each
    phase's latency = fixed + periods x T_DCO through the two points."""
    if len(lat) != 2:
        raise ngrun.BenchError(f"release latency: {len(lat)} frequencies, 2 needed")
    f_lo, f_hi = sorted(lat)
    out = {"fixed_s": [], "periods": []}
    for ph in (0, 1):
        periods = (lat[f_hi][ph] - lat[f_lo][ph]) / (1 / f_hi - 1 / f_lo)
        out["periods"].append(float(periods))
        out["fixed_s"].append(float(lat[f_lo][ph] - periods / f_lo))
    return out


def release_delay(work, cost, vdd):
    """The divider's release latency for the cycle plant, at the latency runs' two frequencies and both
    phases of the prescaler, which runs free while the MMD is held. ckv is started one DCO period later
    at a time until that phase flips (at power-up the prescaler can miss an edge, so one period does not
    always flip it); the earlier phase first (release_fit)."""
    rises, falls = lat_pre(LAT_DUTY[0])
    t_stop = rises[1] + 2.0e-9
    lat = {}
    for nint, tag in LAT_RUNS:
        f = (nint + LAT_ALPHA) / TREF
        seen = []
        for shift in range(REL_SHIFTS):
            name = f"rel{tag}_{shift}"
            tail = f"wrdata {name}.txt v(ckv) v(ref) v(div_rt)\n"
            _, dev, it, _ = ngrun.run(div_deck(f"div bench: {name} release", f, rises, falls, [(0.0, nint)],
                                               falls[0] + CLKQ, t_stop, vdd, tail, slow=True,
                                               ckv_start=0.5e-9 + shift / f), work, name)
            cost.add(dev, it)
            t, (ck, rf, rt) = read_wrdata(os.path.join(work, f"{name}.txt"), 3)
            seen.append(release_latency(t, ck, rf, rt, vdd / 2, rises[1], name))
            if abs(abs(seen[-1] - seen[0]) * f - 1) < 0.15:
                break
        else:
            raise ngrun.BenchError(f"release latency at {f / 1e9:.4f} GHz: no two prescaler phases one DCO "
                                   f"period apart in {REL_SHIFTS} starts ({[round(v * 1e12, 1) for v in seen]} ps)")
        lat[f] = sorted((seen[0], seen[-1]))
    return release_fit(lat)


def power_run(work, cost, vdd):
    """Divider supply power at 5.9375 GHz, ratio 24, counting, over the reference period the release opens.
    The release instant is the latency runs', so the run also gives the 5.9375 GHz run its (d_rel, d_ref):
    the first divider edge after the release does not depend on the ratio (the counter is held at 2)."""
    rises, falls = lat_pre(0.5)
    tail = (f"meas tran ivdd avg i(vdd) from={rises[1]:.6e} to={rises[2]:.6e}\n"
            "let idd_avg = ivdd\nprint idd_avg\n" + release_meas(rises[1], vdd))
    d = div_deck("div bench: power", F_CNT, rises, falls, [(0.0, 24)], falls[0] + CLKQ, rises[2] + 0.1e-9,
                 vdd, tail, with_cnt=True, cnt_en=1)
    figs, dev, it, _ = ngrun.run(d, work, "power", want=["idd_avg", "d_rel", "d_ref"])
    cost.add(dev, it)
    power_mw = -figs["idd_avg"] * vdd * 1e3
    if not power_mw > 0:
        raise ngrun.BenchError("power: supply current has the wrong sign")
    return power_mw, (figs["d_rel"], figs["d_ref"])


def main():
    corner = ngrun.env("SIGNOFF_CORNER")
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    work = ngrun.env("SIGNOFF_DIR")
    cost = ngrun.Cost()
    if sys.argv[1:] == ["cnt"]:
        # bench divcnt
        for e in count_windows(work, cost, vdd):
            print(f"cnt_err = {e:.2f}")
        cost.report()
        return
    if sys.argv[1:] == ["lat"]:
        # bench divlat: ratio latency at 3.9375 and 5.9375 GHz, 55 % then 45 % duty
        lat = {}
        power_mw, cal6 = power_run(work, cost, vdd)
        for nint, tag in LAT_RUNS:
            cal = cal6 if abs((nint + LAT_ALPHA) / TREF - F_CNT) < 1.0 else None
            lat[tag] = latency_run(work, cost, vdd, nint, f"lat{tag}", cal)
        print(f"latency_errors = {sum(v[0] for v in lat.values())}")
        wins = [v[5] for v in lat.values()]
        # the divider's copy window against r driven at the SDC's two ends (ratio_times)
        print(f"ratio_copy_ps = {min(w[0] for w in wins) * 1e12:.1f}")
        print(f"ratio_setup_ps = {min(w[1] for w in wins) * 1e12:.1f}")
        print(f"ratio_hold_ps = {min(w[2] for w in wins) * 1e12:.1f}")
        for tag, (e, f, lo, hi, d_rel, _) in lat.items():
            print(f"latency_errors_{tag} = {e}")
            print(f"latency_f_{tag}_ghz = {f / 1e9:.4f}")
            for d in (55, 45):
                print(f"latency_eps_lo_{tag}_d{d} = {lo[d / 100]:.3f}")
                print(f"latency_eps_hi_{tag}_d{d} = {hi[d / 100]:.3f}")
            print(f"latency_release_{tag}_ps = {d_rel * 1e12:.1f}")
        print(f"power_mw = {power_mw:.4f}")
        cost.report()
        return
    if sys.argv[1:]:
        raise ngrun.BenchError(f"unknown argument {sys.argv[1:]} (none, cnt or lat)")
    if not os.path.isfile(os.path.join(ROOT, "analog/dco.sp")):
        raise ngrun.BenchError(f"analog/dco.sp is missing (corner {corner})")

    ftop, flow = measure_dco(work, cost, vdd)
    ftest = 1.1 * ftop
    errors, margins = 0, []

    # ---- ratio walk at 1.1 x top
    bad, seen, m, release_ps = walk_run(work, cost, vdd, "ratio", ftest, RATIOS)
    errors += bad
    margins.append(m)
    for r in range(14, 29):
        if r not in seen:
            print(f"ratio: ratio {r} never seen as a whole period", file=sys.stderr)
            errors += 1

    # ---- lowest band, ratio 14
    bad, seen_low, m, _ = held_run(work, cost, vdd, "low", flow, 14, slow=True)
    errors += bad
    if len(seen_low) < 2:
        print("low: fewer than two whole periods", file=sys.stderr)
        errors += 1
    margins.append(m)


    print(f"ftop_ghz = {ftop / 1e9:.4f}")
    print(f"ftest_ghz = {ftest / 1e9:.4f}")
    print(f"flow_ghz = {flow / 1e9:.4f}")
    print(f"errors = {errors}")
    print(f"retime_margin_pct = {min(margins):.2f}")
    print(f"release_ps = {release_ps:.1f}")
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
