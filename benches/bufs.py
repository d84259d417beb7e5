#-------------------------------------------------------------------------------
# bufs.py  Reference and output buffer bench
#-------------------------------------------------------------------------------
import os
import random
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
F_DCO = 6e9
T_DCO = 1.0 / F_DCO
DV_PUSH = 0.010          # each push copy sits this far from vdd (V)
REF_CYCLES = (3, 7)      # reference cycles measured (the first ones settle the coupling cap)
SEED_PHASES = 11         # named seed of the enable/disable phases
EN_GAP = 12              # ckv cycles between en edges (covers the 2-3 cycle latency with room)


def read_wr(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames; return {name: array}."""
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"waveform {path} was not written")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ngrun.BenchError(f"waveform {path} is empty")
    cols = {h.lower(): i for i, h in enumerate(head)}
    out = {}
    for n in names:
        key = n.lower()
        if key not in cols:
            raise ngrun.BenchError(f"waveform {path} has no column {n} (has {head})")
        out[n] = data[:, cols[key]]
    return out


def crossings(t, v, level, direction):
    """Times where v crosses level going up (direction=+1) or down (-1), linearly interpolated."""
    s = v - level
    if direction > 0:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def in_window(x, lo, hi):
    return x[(x >= lo) & (x < hi)]


def mean_power(t, i, v, lo, hi):
    """Mean of v * |supply current| from lo to hi (i from the supply source, negative when sourcing)."""
    m = (t >= lo) & (t <= hi)
    if m.sum() < 10:
        raise ngrun.BenchError("too few points for a power average")
    return float(np.trapezoid(-i[m], t[m]) / (t[m][-1] - t[m][0]) * v)


def next_after(ref, edges):
    """For each ref time, the first edge after it (the delay partner)."""
    out = []
    for r in ref:
        later = edges[edges > r]
        if len(later) == 0:
            raise ngrun.BenchError("an input edge has no output edge after it")
        out.append(later[0])
    return np.array(out)


# ---- reference buffer -------------------------------------------------------------------------------

def square_pwl(vdd, t_stop):
    """0-to-vdd square at 250 MHz, 50 ps edges (rising edge mid at 25 ps + k T), starting at vdd/2 so that
    the operating point is the steady state's; its swing is the corner's nominal supply for all copies."""
    pts = [(0.0, vdd / 2), (50e-12, vdd)]
    k = 0
    while True:
        tf = k * T_REF + T_REF / 2
        tr = (k + 1) * T_REF
        if tr > t_stop:
            break
        pts += [(tf, vdd), (tf + 50e-12, 0.0), (tr, 0.0), (tr + 50e-12, vdd)]
        k += 1
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def nearest(ref, edges):
    """For each ref time, the edge nearest to it (the delay partner; a delay may be negative)."""
    if len(edges) == 0:
        raise ngrun.BenchError("no output edges")
    return np.array([edges[np.argmin(np.abs(edges - r))] for r in ref])


def ref_deck(vdd):
    t_stop = (REF_CYCLES[1] + 1) * T_REF
    lines = [
        "* bufs: ref_buf duty, delay push and power",
        ngrun.header_includes().rstrip(),
        "* noopiter: the operating point by gmin stepping from the start (a direct Newton start met a",
        "* singular matrix at a PMOS's internal drain node of the self-biased stage; gmin stepping then",
        "* found the point, but the runner rightly treats the warning as a failure)",
        ".option method=trap noopiter",
        "* sources: a 0.3 Vpp sine about an arbitrary 0.2 V (the coupling cap removes the DC) and a",
        "* 0-to-vdd square with 50 ps edges, both ideal behind 50 ohm; both start at their mean, so the",
        "* operating point leaves the coupling cap charged as in steady state (it settles in 80 ns)",
        "Vsin sin 0 sin(0.2 0.15 250e6 0 0 0)",
        f"Vsq sq 0 pwl({square_pwl(vdd, t_stop)})",
    ]
    # copies: (name, source node, supply offset)
    copies = [("s", "sin", 0.0), ("q", "sq", 0.0),
              ("sl", "sin", -DV_PUSH), ("sh", "sin", DV_PUSH),
              ("ql", "sq", -DV_PUSH), ("qh", "sq", DV_PUSH)]
    for name, src, dv in copies:
        lines += [
            f"Rs{name} {src} in_{name} 50",
            f"Vdd{name} vdd_{name} 0 {{vdd{dv:+.6g}}}",
            f"Xr{name} in_{name} out_{name} vdd_{name} 0 ref_buf",
            f"Cl{name} out_{name} 0 5f",
            f"Cw{name} out_{name} 0 '1f*wire'",
        ]
    # the operating point: self-biased stages start from mid-rail
    lines += [f".nodeset v(xr{n}.a)={{vdd/2}} v(xr{n}.b)={{vdd/2}} v(xr{n}.c)={{vdd/2}}" for n, _, _ in copies]
    vecs = ["v(sin)", "v(sq)"] + [f"v(out_{n})" for n, _, _ in copies] + [f"i(vdd{n})" for n in ("s", "q")]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran 0.2p {t_stop:.6g} 0 0.5p",
        f"wrdata ref_wave.txt {' '.join(vecs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", copies


def ref_figures(w, vdd):
    t = w["time"]
    lo, hi = REF_CYCLES[0] * T_REF, REF_CYCLES[1] * T_REF
    res = {}
    for kind, src, mid in (("sine", "v(sin)", 0.2), ("square", "v(sq)", vdd / 2)):
        tag = "s" if kind == "sine" else "q"
        # duty
        o = w[f"v(out_{tag})"]
        up = in_window(crossings(t, o, vdd / 2, +1), lo, hi)
        dn = crossings(t, o, vdd / 2, -1)
        if len(up) < 4:
            raise ngrun.BenchError(f"ref_buf ({kind} in): only {len(up)} rising output edges in the window")
        highs = next_after(up[:-1], dn) - up[:-1]
        periods = np.diff(up)
        duty = float(np.mean(highs / periods) * 100)
        # push: delay from the source's mid crossing to out at its own vdd/2, low and high supply copies
        pushes = []
        for d, sgn in (("rise", +1), ("fall", -1)):
            tin = in_window(crossings(t, w[src], mid, sgn), lo, hi)
            if len(tin) < 4:
                raise ngrun.BenchError(f"ref_buf ({kind} in): too few input edges")
            delays = {}
            for side, dv in (("l", -DV_PUSH), ("h", DV_PUSH)):
                ov = w[f"v(out_{tag}{side})"]
                tout = crossings(t, ov, (vdd + dv) / 2, sgn)
                d = nearest(tin, tout) - tin
                if np.max(np.abs(d)) > T_REF / 4:
                    raise ngrun.BenchError(f"ref_buf ({kind} in): no output edge near an input edge")
                delays[side] = float(np.mean(d))
            pushes.append(abs(delays["h"] - delays["l"]) / (2 * DV_PUSH * 1e3))
        power = mean_power(t, w[f"i(vdd{tag})"], vdd, lo, hi)
        res[kind] = (duty, max(pushes) * 1e12, power * 1e3)
    return res


# ---- output buffer ----------------------------------------------------------------------------------

def en_edges():
    """Times of the en edges (alternately up and down) at seeded random phases plus two fixed ones."""
    rnd = random.Random(SEED_PHASES)
    phases = [rnd.random() for _ in range(6)]
    # the fixed ones: en's source edge on the middle of a rising and of a falling ckv source edge; the two
    # drives add their own delays, so these land within a few ps of the flops' sampling edges
    fixed = [7.5e-12 / T_DCO, 0.5 + 7.5e-12 / T_DCO]
    phases = phases[:3] + [fixed[0]] + phases[3:] + [fixed[1]]
    t0 = 6 * T_DCO   # after the retimers have flushed their power-up state with en low
    return [t0 + k * EN_GAP * T_DCO + p * T_DCO for k, p in enumerate(phases)]


def out_deck(vdd):
    edges = en_edges()
    t_stop = edges[-1] + EN_GAP * T_DCO
    tr_en = 20e-12
    pwl = ["0 0"]
    level = 0.0
    for te in edges:
        new = vdd if level == 0.0 else 0.0
        pwl.append(f"{te - tr_en / 2:.6g} {level:.6g}")
        pwl.append(f"{te + tr_en / 2:.6g} {new:.6g}")
        level = new
    lines = [
        "* bufs: out_buf slew, power and enable/disable runts at 6 GHz",
        ngrun.header_includes().rstrip(),
        ".option method=trap noopiter",
        "* ckv: the DCO tap's squarer and driver (24, 48 fins) behind 1 kohm, on their own supply",
        f"Vcks cks 0 pulse(0 {{vdd}} 0 15p 15p {T_DCO / 2 - 15e-12:.6g} {T_DCO:.6g})",
        "Vdrv vdrv 0 {vdd}",
        "Rcks cks ckg 1k",
        "Nck1p ckm ckg vdrv vdrv pmos_slvt l=20n nfin=24",
        "Nck1n ckm ckg 0 0 nmos_slvt l=20n nfin=24",
        "Nck2p ckv ckm vdrv vdrv pmos_slvt l=20n nfin=48",
        "Nck2n ckv ckm 0 0 nmos_slvt l=20n nfin=48",
        "Cwck ckv 0 '1f*wire'",
        "Von on 0 {vdd}",
        "* en: a logic flop and buffer (1, 2 fins) behind 1 kohm",
        f"Vens ens 0 pwl({' '.join(pwl)})",
        "Rens ens eng 1k",
        "Nen1p enm eng vdrv vdrv pmos_lvt l=20n nfin=1",
        "Nen1n enm eng 0 0 nmos_lvt l=20n nfin=1",
        "Nen2p en enm vdrv vdrv pmos_lvt l=20n nfin=2",
        "Nen2n en enm 0 0 nmos_lvt l=20n nfin=2",
        "Cwen en 0 '1f*wire'",
        "* enabled copy: slew, duty and power",
        "Vdda vdda 0 {vdd}",
        "Xa ckv on out_a vdda 0 out_buf",
        "Cla out_a 0 '0.5p*cscale'",
        "Cwa out_a 0 '1f*wire'",
        "* switched copy: runts",
        "Vddb vddb 0 {vdd}",
        "Xb ckv en out_b vddb 0 out_buf",
        "Clb out_b 0 '0.5p*cscale'",
        "Cwb out_b 0 '1f*wire'",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran 0.2p {t_stop:.6g} 0 0.5p",
        "wrdata out_wave.txt v(ckv) v(en) v(out_a) v(out_b) i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges, t_stop


def slew_pct(t, v, vdd, lo, hi, period):
    """Worse of the 10-90 % rises and 90-10 % falls starting in [lo, hi), % of the period."""
    r10 = in_window(crossings(t, v, 0.1 * vdd, +1), lo, hi)
    r90 = crossings(t, v, 0.9 * vdd, +1)
    f90 = in_window(crossings(t, v, 0.9 * vdd, -1), lo, hi)
    f10 = crossings(t, v, 0.1 * vdd, -1)
    if len(r10) < 5 or len(f90) < 5:
        raise ngrun.BenchError(f"out_buf: enabled output does not swing 10-90 % ({len(r10)} rises)")
    rise = next_after(r10, r90) - r10
    fall = next_after(f90, f10) - f90
    if rise.max() > period / 2 or fall.max() > period / 2:
        raise ngrun.BenchError("out_buf: an edge took longer than half a period")
    return max(rise.max(), fall.max()) / period * 100


def out_figures(w, vdd, edges, t_stop):
    t = w["time"]
    # enabled copy, measured from cycle 10 to the end (whole cycles)
    lo = 10 * T_DCO
    n_cyc = int((t_stop - lo) / T_DCO) - 1
    hi = lo + n_cyc * T_DCO
    oa = w["v(out_a)"]
    slew = slew_pct(t, oa, vdd, lo, hi, T_DCO)
    up = in_window(crossings(t, oa, vdd / 2, +1), lo, hi)
    dn = crossings(t, oa, vdd / 2, -1)
    duty = float(np.mean((next_after(up[:-1], dn) - up[:-1]) / np.diff(up)) * 100)
    power = mean_power(t, w["i(vdda)"], vdd, lo, hi) * 1e3

    # switched copy: pulses at vdd/2 and partial excursions above 10 %
    ob = w["v(out_b)"]
    start = 4 * T_DCO           # power-up flush: en has been low for 4 cycles
    m = t >= start
    tb, vb = t[m], ob[m]
    if vb[0] > 0.1 * vdd:
        raise ngrun.BenchError("out_buf: out is not low before the first enable")
    up = crossings(tb, vb, vdd / 2, +1)
    dn = crossings(tb, vb, vdd / 2, -1)
    runts = 0
    widths = []
    for u in up:
        later = dn[dn > u]
        if len(later) == 0:
            raise ngrun.BenchError("out_buf: the last pulse does not end (out left high)")
        widths.append(later[0] - u)
    widths = np.array(widths)
    runts += int(np.sum(widths < 0.4 * T_DCO))
    # excursions above 10 % that stay below 50 %
    u10 = crossings(tb, vb, 0.1 * vdd, +1)
    d10 = crossings(tb, vb, 0.1 * vdd, -1)
    for u in u10:
        later = d10[d10 > u]
        end = later[0] if len(later) else tb[-1]
        seg = (tb >= u) & (tb <= end)
        if vb[seg].max() < 0.5 * vdd:
            runts += 1
    # the output must follow en: pulses in each enabled span (after the latency), none in each disabled
    # span (after the latency); otherwise a zero runt count would mean nothing
    spans = list(zip(edges, edges[1:] + [t_stop]))
    latency = []
    for k, (a, b) in enumerate(spans):
        first_after = up[up > a]
        if k % 2 == 0:   # enabled span
            inside = up[(up > a) & (up < b)]
            if len(inside) < EN_GAP - 5:
                raise ngrun.BenchError(f"out_buf: only {len(inside)} pulses after enable {k // 2 + 1}")
            latency.append((inside[0] - a) / T_DCO)
        else:            # disabled span: no pulse may start later than 4 cycles after the disable
            late = up[(up > a + 4 * T_DCO) & (up < b)]
            if len(late):
                raise ngrun.BenchError(f"out_buf: pulses still start 4 cycles after disable {k // 2 + 1}")
            if len(first_after) and first_after[0] < b:
                latency.append((first_after[0] - a) / T_DCO)
    return slew, duty, runts, power, max(latency)


def main():
    try:
        workdir = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()

        deck, _ = ref_deck(vdd)
        _, dev, it, _ = ngrun.run(deck, workdir, "bufs_ref")
        cost.add(dev, it)
        wr = read_wr(os.path.join(workdir, "ref_wave.txt"),
                     ["time", "v(sin)", "v(sq)", "v(out_s)", "v(out_q)", "v(out_sl)", "v(out_sh)",
                      "v(out_ql)", "v(out_qh)", "i(vdds)", "i(vddq)"])
        ref = ref_figures(wr, vdd)

        deck, edges, t_stop = out_deck(vdd)
        _, dev, it, _ = ngrun.run(deck, workdir, "bufs_out")
        cost.add(dev, it)
        wo = read_wr(os.path.join(workdir, "out_wave.txt"),
                     ["time", "v(ckv)", "v(en)", "v(out_a)", "v(out_b)", "i(vdda)"])
        slew, duty, runts, power, latency = out_figures(wo, vdd, edges, t_stop)
    except ngrun.BenchError as e:
        ngrun.fail(str(e))

    for kind in ("sine", "square"):
        print(f"ref_duty_pct = {ref[kind][0]:.3f}")
    for kind in ("sine", "square"):
        print(f"ref_push_ps_per_mv = {ref[kind][1]:.4f}")
    for kind in ("sine", "square"):
        print(f"ref_power_mw = {ref[kind][2]:.4f}")
    print(f"out_slew_pct = {slew:.3f}")
    print(f"out_duty_pct = {duty:.3f}")
    print(f"out_runt = {runts}")
    print(f"out_en_latency_cycles = {latency:.2f}")
    print(f"out_power_mw = {power:.4f}")
    cost.report()


if __name__ == "__main__":
    main()
