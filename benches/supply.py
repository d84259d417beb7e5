"""Bench `supply`: the DCO's supply push S = (df/f)/dV for 5 mV of sinusoidal ripple on vdd (review R8).

Run by signoff (command bench, cells dco_header dco_ring dco_bank dco_tap), once a corner, from the
project's root. Plain ngspice decks go into $SIGNOFF_DIR; every run starts with a power-up (vdd and en
ramp from 0 V in 100 ps, no operating point) and waits WARM for the header's bias to settle.

1. band: one transient at fine code 128 stepping the band code 31 -> 0, timing NCYC_BAND periods of
   ckv in each band; the band whose mid-code frequency is nearest 5.9375 GHz is used below (the band
   holding the channel at mid fine code).
2. ripple at 10, 30 and 100 MHz: vdd = VDD + 5 mV sin(2 pi fr t) from t = 0 (on the power-up ramp), at that band and fine
   code 128. The falling edges of ckv over RIPPLE_PERIODS[fr] whole ripple periods (after WARM) are
   fitted by least squares to t_k = c0 + c1 k + a sin(2 pi fr t_k) + b cos(2 pi fr t_k): the ripple
   moves the edges by (df/f) / (2 pi fr) in time, so S = 2 pi fr sqrt(a^2 + b^2) / 5 mV.
3. 1 MHz, quasi-static: a 1 MHz ripple is 1 us, 6000 periods of the DCO. The DCO's own time constants
   are the ring's supply node (tens of ps) and the header's bias (a few ns), so at 1 MHz it follows vdd
   quasi-statically and S(1 MHz) is the settled response to a 10 mV step (VDD - 5 mV to VDD + 5 mV).
   The bench checks that claim on the same step: the frequency, timed in windows of STEP_NCYC periods,
   must be within 5 % (plus 0.01 /V, the windows' timing noise) of its settled change (the mean of the
   last 40 % of the record) from STEP_SETTLE_CHECK after the step on; it prints step_settle_ns, the
   last window that misses the settled change.
   A part of the response slower than the record (about 100 ns) would not be seen: the header's
   slowest node, its bias, settles within about 10 ns (tt, hand-run 60 ns record).

Printed: s_per_v (one line for each ripple frequency, 1, 10, 30, 100 MHz; magnitudes), s_per_v_1mhz,
_10mhz, _30mhz, _100mhz (the same values by name), s_step_signed_per_v (the step's sign: + means
frequency rises with vdd), f_mid_ghz (the band's mid-code frequency), band,
step_settle_ns, devices, newton_iters, device_evals_m.
"""
import math
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ngrun  # noqa: E402

F_CHANNEL = 5.9375      # GHz
AMP = 5e-3              # V, ripple amplitude
RAMP = 100e-12          # s, vdd and en ramp from 0 V at the start of every run (a power-up, no .op)
WARM = 30e-9            # s from power-up: f within 0.01 % by about 29 ns at ss_hot (17 ns tt, 7 ns ff)
NCYC_BAND = 4
BAND_SEG = 1.6e-9       # s a band in run 1 (0.3 ns settling, then 4 periods at >= 3.1 GHz)
RIPPLE_PERIODS = {10e6: 1, 30e6: 2, 100e6: 4}
STEP_AT = WARM + 15e-9  # the step comes after the baseline window (12 ns, ending at the step)
STEP_BASE = 12e-9
STEP_RECORD = 100e-9    # s after the step
STEP_NCYC = 48          # periods a window in the step run
STEP_SETTLE_CHECK = 30e-9
CLOAD = "3f"
SPEED = {"tt": 1.0, "ss_hot": 0.85, "ff_cold": 1.2}


def head(vsrc, band, code, vdd, maxstep, tstop):
    L = ["* Conrill supply bench", ngrun.header_includes(), f".include {ROOT}/analog/dco.sp", vsrc,
         f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    for k in range(5):
        L.append(f"Vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}")
    for k in range(8):
        L.append(f"Vf{k} f{k} 0 {vdd if (code >> k) & 1 else 0}")
    L.append("Xd en b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd 0 dco")
    L.append(f"Cl ckv 0 {CLOAD}")
    L.append(".option method=trap")
    L.append(f".tran {maxstep:.3e} {tstop:.6e} 0 {maxstep:.3e} uic")
    return L


def edge_meas(L, vdd, first_td, n_edges, tag):
    names = []
    for k in range(n_edges):
        L.append(f"meas tran m{tag}{k} when v(ckv)={vdd / 2:.4f} fall={k + 1} td={first_td:.6e}")
        L.append(f"let {tag}{k} = m{tag}{k}")
        L.append(f"print {tag}{k}")
        names.append(f"{tag}{k}")
    return names


def solve(a, b):
    """Gaussian elimination for a small dense system a x = b."""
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


def fit_fm(times, fr):
    """Least squares t_k = c0 + c1 k + a sin(w t_k) + b cos(w t_k); returns (c1, amplitude)."""
    w = 2 * math.pi * fr
    rows = [[1.0, float(k), math.sin(w * t), math.cos(w * t)] for k, t in enumerate(times)]
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(4)] for i in range(4)]
    aty = [sum(r[i] * t for r, t in zip(rows, times)) for i in range(4)]
    c = solve(ata, aty)
    return c[1], math.hypot(c[2], c[3])


def main():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        speed = SPEED.get(ngrun.env("SIGNOFF_CORNER"), 0.8)
        cost = ngrun.Cost()

        # ---- 1: the band nearest the channel at mid code ---------------------------------------
        bands = list(range(31, -1, -1))
        tstop = WARM + BAND_SEG * len(bands) + 2e-9    # room for the last band's periods
        L = head(f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", 31, 128, vdd, 1 / (50 * 9.0e9 * speed), tstop)
        # band lines step 31 -> 0
        for k in range(5):
            pts = ["0", f"{vdd if (31 >> k) & 1 else 0}"]
            last = (31 >> k) & 1
            for i, b in enumerate(bands[1:], start=1):
                lv = (b >> k) & 1
                if lv != last:
                    t = WARM + i * BAND_SEG
                    pts += [f"{t:.6e}", f"{last * vdd}", f"{t + 10e-12:.6e}", f"{lv * vdd}"]
                    last = lv
            L = [f"Vb{k} b{k} 0 PWL({' '.join(pts)})" if ln.startswith(f"Vb{k} ") else ln for ln in L]
        L += [".control", "run"]
        names = []
        for i, b in enumerate(bands):
            td = WARM + i * BAND_SEG + 0.3e-9
            L.append(f"meas tran tb{i} trig v(ckv) val={vdd / 2:.4f} fall=1 td={td:.6e} "
                     f"targ v(ckv) val={vdd / 2:.4f} fall={NCYC_BAND + 1} td={td:.6e}")
            L += [f"let pb{i} = tb{i}", f"print pb{i}"]
            names.append(f"pb{i}")
        L += [".endc", ".end"]
        figs, dev, it, _ = ngrun.run("\n".join(L) + "\n", work, "supply_band", want=names)
        cost.add(dev, it)
        fb = {}
        for i, b in enumerate(bands):
            if WARM + i * BAND_SEG + 0.3e-9 + figs[f"pb{i}"] > WARM + (i + 1) * BAND_SEG:
                fb[b] = None      # too slow for its window: far below the channel
                continue
            fb[b] = 1e-9 * NCYC_BAND / figs[f"pb{i}"]
        cand = [b for b in fb if fb[b] is not None]
        if not cand:
            raise ngrun.BenchError("no band measured")
        band = min(cand, key=lambda b: abs(fb[b] - F_CHANNEL))
        f_mid = fb[band]
        maxstep = 1 / (50 * f_mid * 1.1e9)

        s = {}
        # ---- 2: ripple at 10, 30, 100 MHz ------------------------------------------------------
        for fr, nper in RIPPLE_PERIODS.items():
            rec = nper / fr
            tstop = WARM + rec
            n_edges = int(rec * f_mid * 1e9 * 0.97)
            L = head(f"Vdd vdd vrip PWL(0 0 {RAMP:.3e} {vdd})\nVrip vrip 0 SIN(0 {AMP} {fr:.6e} 0 0 0)",
                     band, 128, vdd, maxstep, tstop)
            L += [".control", "run"]
            tag = f"r{int(fr / 1e6)}e"
            names = edge_meas(L, vdd, WARM, n_edges, tag)
            L += [".endc", ".end"]
            figs, dev, it, _ = ngrun.run("\n".join(L) + "\n", work, f"supply_{int(fr / 1e6)}mhz",
                                         want=names)
            cost.add(dev, it)
            times = [figs[n] for n in names]
            if times[-1] > tstop:
                raise ngrun.BenchError(f"ripple {fr / 1e6:g} MHz: edges past the record")
            period, amp_t = fit_fm(times, fr)
            s[fr] = 2 * math.pi * fr * amp_t / AMP

        # ---- 3: 1 MHz from the settled step, with its check ------------------------------------
        t1 = STEP_AT
        tstop = t1 + STEP_RECORD
        L = head(f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd - AMP} {t1:.6e} {vdd - AMP} {t1 + 20e-12:.6e} "
                 f"{vdd + AMP})",
                 band, 128, vdd, maxstep, tstop)
        L += [".control", "run"]
        n_before = int(STEP_BASE * f_mid * 1e9 * 0.97)
        names_b = edge_meas(L, vdd, t1 - STEP_BASE, n_before, "sb")
        n_after = int(STEP_RECORD * f_mid * 1e9 * 0.97)
        names_a = edge_meas(L, vdd, t1, n_after, "sa")
        L += [".endc", ".end"]
        figs, dev, it, _ = ngrun.run("\n".join(L) + "\n", work, "supply_step", want=names_b + names_a)
        cost.add(dev, it)
        tb = [figs[n] for n in names_b]
        ta = [figs[n] for n in names_a]
        if tb[-1] > t1 or ta[-1] > tstop:
            raise ngrun.BenchError("step run: edges outside their records")
        f0 = (len(tb) - 1) / (tb[-1] - tb[0])
        wins = []
        for j in range(0, len(ta) - STEP_NCYC, STEP_NCYC):
            fw = STEP_NCYC / (ta[j + STEP_NCYC] - ta[j])
            wins.append(((ta[j] + ta[j + STEP_NCYC]) / 2 - t1, (fw - f0) / f0 / (2 * AMP)))
        tail = [v for t, v in wins if t >= 0.6 * STEP_RECORD]
        if len(tail) < 3:
            raise ngrun.BenchError("step run: record too short")
        s_settled = sum(tail) / len(tail)
        late = [t for t, v in wins
                if abs(v - s_settled) > 0.05 * abs(s_settled) + 0.01]
        settle_ns = max(late) * 1e9 if late else 0.0
        if settle_ns * 1e-9 > STEP_SETTLE_CHECK:
            raise ngrun.BenchError(f"step response not settled {STEP_SETTLE_CHECK * 1e9:g} ns after the "
                                   f"step (last miss at {settle_ns:.1f} ns): 1 MHz is not quasi-static")
        s[1e6] = abs(s_settled)
        s_dc_signed = s_settled
    except ngrun.BenchError as e:
        ngrun.fail(str(e))

    for fr in sorted(s):
        print(f"s_per_v = {s[fr]:.4f}")
    for fr in sorted(s):
        print(f"s_per_v_{int(fr / 1e6)}mhz = {s[fr]:.4f}")
    print(f"s_step_signed_per_v = {s_dc_signed:.4f}")
    print(f"f_mid_ghz = {f_mid:.4f}")
    print(f"band = {band}")
    print(f"step_settle_ns = {settle_ns:.2f}")
    cost.report()


if __name__ == "__main__":
    main()
