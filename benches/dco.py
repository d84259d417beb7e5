#-------------------------------------------------------------------------------
# dco.py  DCO tuning curves, range, fine LSB and power
#-------------------------------------------------------------------------------
"""Bench `dco`: the DCO's trim pick, tuning curves, range, band overlap, fine LSB, DNL, gain and power
(transistors).

Run by signoff (command bench, cells dco_header dco_ring dco_bank dco_tap), once a corner, from the
project's root. Plain ngspice decks go into $SIGNOFF_DIR; each DCO deck is one transient whose code lines
step in time (PWL), the bias filters released and settled at the deck's trim, as in lock
(benches/lib/dcobias.py):

0. pick: the logic's range-trim pick (benches/lib/dcotrim.py: band 18, fine 128, a three-step binary
   search) for the channels 4.0, 5.9375 and 6.0 GHz, one short deck a trim read (a trim read once serves
   every pick).
1. sweep, at the trim picked for 5.9375 GHz: every band 0..31 at fine code 0 and 255, one segment each.
   Each segment waits `SETTLE` after its code edge, then times `NCYC` periods of ckv (trig/targ on its
   falling edges at vdd/2). Each run starts with a power-up (vdd and en ramp from 0 V in 100 ps, no
   operating point) and waits (WARM_*) for the header's bias to settle before its first window.
2. ends: band 0 fine 0 at the trim picked for 4.0 GHz and band 31 fine 255 at the trim picked for
   6.0 GHz, each a short deck of its own where that trim differs from the sweep's.
3. detail, at the sweep's trim: the band whose fine range holds 5.9375 GHz nearest its middle, at fine
   codes 120..136, then 255 and 0, with more periods a code, the supply current at mid code (128), and
   the tap's delay from n1 (rising through half its swing, vv/2) to ckv (rising through vdd/2).
4. the bias filters' fast start, the header alone at the sweep's trim (benches/lib/dcobias.py,
   precharge): from power-up with rel low for 512 ns (the logic's shortest bypass), then released.
Windows are sized from the centre-band frequency that the pick measured at the nearest trim read
(f_guess_ghz scaled by it), not from a corner table.

`python3 benches/dco.py range` (signoff/crossings.toml): the picks for 4.0 and 6.0 GHz only, band 0 fine
0 at the first, bands 30 and 31 at fine 0 and 255 at the second; it prints trim_4g0, trim_6g0, the
centre-band frequencies read, fmin_ghz, fmax_ghz, one overlap_pct (bands 30 and 31) and the cost.

Printed (every figure measured in this run; a failed measure or ngspice error stops the bench):
  trim_4g0, trim_5g9375, trim_6g0   the trims picked for 4.0, 5.9375 and 6.0 GHz
  fcentre_t<k>_ghz  band 18, fine 128 at each trim k that the picks read
  trim_span         f(7) / f(0) at band 18, fine 128, only where the picks read both
  fmin_ghz          band 0, fine 0, trim for 4.0 GHz    fmax_ghz   band 31, fine 255, trim for 6.0 GHz
  overlap_pct       one line per adjacent pair whose range reaches into 4.0..6.0 GHz, overlap as a
                    share of the narrower band's fine range (negative: a gap); trim for 5.9375 GHz
  lsb_mhz           (f(255) - f(0)) / 255 at the detail band; the detail figures below all at the trim
                    for 5.9375 GHz
  dnl_lsb           largest |f(k+1) - f(k) - LSB| / LSB over k = 120..135 at the detail band (nominal
                    devices; the dnl bench reads it over mismatch draws)
  kdco_mhz_per_lsb  (f(136) - f(120)) / 16 at the detail band
  power_mw          vdd * mean supply current at the detail band, fine code 128
  fine_range_pct    (f(255) - f(0)) / f(0) at the detail band;  detail_band;  tap_delay_ps
  filter_precharge_uv  the filtered gates' (vb, vc) largest distance from their bypassed levels at the
                       release, after 512 ns of bypass from power-up
  filter_release_pct   the header's current released against bypassed (the gate leakage across Rfl)
  devices, newton_iters, device_evals_m (cost of every run)
The tuning table (band, code, GHz) is written to $SIGNOFF_DIR/dco_tuning.csv for benches/plot_dco.py.
"""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import dcobias  # noqa: E402
import dcotrim  # noqa: E402
import ngrun  # noqa: E402
from ngrun import fail  # noqa: E402

NBANDS = 32
F_CHANNEL = 5.9375      # GHz: the channel N = 23.75 at 250 MHz
F_LOW, F_HIGH = 4.0, 6.0  # GHz: the specification's range
SETTLE = 0.15e-9        # s after a code edge: vv settles in tens of ps, the band inverters in < 0.1 ns
NCYC = 4                # periods timed a segment in the sweep
NCYC_DETAIL = 16        # periods a code in the detail run: the period is the least-squares slope of
                        # its last 16 edge times, which averages the edges' interpolation error
RAMP = 100e-12          # s, vdd and en ramp from 0 V at the start of every run (a power-up)
WARM_SWEEP = 6e-9       # s from power-up to the first segment: f within 0.1 % by 5 ns with vf started at its
                        # level (benches/lib/dcobias.py; scratch power-ups at band 18, trim 4, tt, ss_hot and
                        # ff_cold); the sweep's pairs are read one after the other, so what drift is left
                        # moves an overlap by tenths of a point
WARM_DETAIL = 14e-9     # 0.01 % by 12 ns (the same power-ups; 29 ns with vf from 0 V)
WARM_ENDS = 6e-9        # s, the ends' short decks: 0.1 % by 5 ns
STEPS_SWEEP = 30        # time steps a period at the sweep's top: against 50, every f within 0.11 % and
                        # every overlap within 0.62 points, 36 % fewer iterations (tt, trim 5)
STEPS_DETAIL = 50       # the DNL reads 0.03 % steps
MAX_STEP = 3e-12        # s, largest step of any DCO deck: ngspice's time step stopped at the header's enable
                        # inverter (xd.xhdr.enb) at 11.6 ps (tt) and at 5 ps (ff_rc_slow, the pick at trim
                        # 4); that deck ran at 3 and 2 ps, f within 0.01 %
MARGIN = 0.9            # of the speed measured by the pick: f_guess_ghz scaled so is within 1.3 % at
                        # every band (tt, trim 5)
# expected speed of each corner at band 18, fine 128 against f_guess_ghz at tt (the header of commit
# 8214836: trim 0 and 7 at band 18, code 128); sizes the pick's decks only, the other windows come from
# the frequencies that the pick reads
SPEED = {"tt": 1.0, "ss_hot": 0.75, "ff_cold": 1.36,
         # the crossings (signoff/crossings.toml); ss_cold and ff_rc_slow did not oscillate at trim 0
         "ss_cold": 0.6, "ff_hot": 1.4, "ss_rc_fast": 1.3, "ff_rc_slow": 0.6}
# f at band 18, fine 128 of each trim against trim 0 (tt, Rr 5k, scratch runs of the header's design)
TRIM_RATIO = [1.0, 1.197, 1.383, 1.560, 1.746, 2.081, 2.396, 2.685]
EDGE = 10e-12           # rise and fall of the code lines
TAIL = 1e-9             # s after the last segment, so a slow last window fails check_windows, not ngspice
CLOAD = "3f"            # the divider's prescaler and out_buf on ckv (architecture)
DNL_CODES = list(range(120, 137))


def f_guess_ghz(band, code, trim=dcobias.TRIM_PRESET):
    """Estimate at tt (only sizes each segment; never printed): f = K / C, fitted to the measured ends at
    tt, trim 4 (band 0 code 0: 3.33 GHz, band 31 code 255: 8.03 GHz), fine span about 7.5 %, 12 fF a
    bank unit, scaled by TRIM_RATIO."""
    k = TRIM_RATIO[trim] / TRIM_RATIO[4]
    return k * 2322.0 * (0.9625 + 0.075 * code / 255) / (300 + (NBANDS - 1 - band) * 12)


def seg_len(band, code, ncyc, speed, trim=dcobias.TRIM_PRESET):
    # the first timed edge comes up to a period after SETTLE, so a segment holds ncyc + 1 periods
    return SETTLE + (ncyc + 1) / (MARGIN * speed * f_guess_ghz(band, code, trim) * 1e9)


def pwl(points, vdd):
    """PWL text for a logic line from [(t, level 0/1)], edges EDGE long."""
    out = ["0", f"{points[0][1] * vdd:.4f}"]
    last = points[0][1]
    for t, lv in points[1:]:
        if lv != last:
            out += [f"{t:.6e}", f"{last * vdd:.4f}", f"{t + EDGE:.6e}", f"{lv * vdd:.4f}"]
            last = lv
    return "PWL(" + " ".join(out) + ")"


def deck(segments, vdd, ncyc, extra_meas="", tran_end=None, maxstep=None, edges=False, *, filter_ic,
         trim=dcobias.TRIM_PRESET):
    """segments: [(band, code, t_start, t_end)]; filter_ic: vb's start (benches/lib/dcobias.py, start_ic,
    at the same trim); trim: the range trim held. Returns deck text and measure names."""
    lines = ["* Conrill dco bench: stepped band and fine codes, one transient", ngrun.header_includes(),
             f".include {ROOT}/analog/dco.sp"]
    # power-up from 0 V (no operating point: see doc/notes/dco-op-convergence.md); en follows vdd
    lines.append(f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})")
    lines.append(f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})")
    for k in range(5):
        pts = [(s[2], (s[0] >> k) & 1) for s in segments]
        lines.append(f"Vb{k} b{k} 0 {pwl(pts, vdd)}")
    for k in range(8):
        pts = [(s[2], (s[1] >> k) & 1) for s in segments]
        lines.append(f"Vf{k} f{k} 0 {pwl(pts, vdd)}")
    # bias filters released and settled, as in lock (benches/lib/dcobias.py)
    lines += dcobias.deck_lines("rel", "xd.xhdr", vdd, filter_ic, trim=trim)
    lines.append("Xd en rel b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd 0 dco")
    lines.append(f"Cl ckv 0 {CLOAD}")
    lines.append(".option method=trap")
    lines.append(f".tran {maxstep:.3e} {tran_end:.6e} 0 {maxstep:.3e} uic")
    lines.append(".control")
    lines.append("run")
    names = []
    for i, (b, c, t0, t1) in enumerate(segments):
        td = t0 + SETTLE
        if edges:
            # every falling edge's time, for a least-squares period
            for k in range(ncyc + 1):
                lines.append(f"meas tran te{i}_{k} when v(ckv)={vdd / 2:.4f} fall={k + 1} td={td:.6e}")
                lines.append(f"let e{i}_{k} = te{i}_{k}")
                lines.append(f"print e{i}_{k}")
                names.append(f"e{i}_{k}")
            continue
        n = f"tp{i}"
        lines.append(f"meas tran {n} trig v(ckv) val={vdd / 2:.4f} fall=1 td={td:.6e} "
                     f"targ v(ckv) val={vdd / 2:.4f} fall={ncyc + 1} td={td:.6e}")
        lines.append(f"let q{i} = {n}")
        lines.append(f"print q{i}")
        names.append(f"q{i}")
    lines.append(extra_meas)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def schedule(pairs, ncyc, t_first, speed, trim=dcobias.TRIM_PRESET):
    segs = []
    t = t_first
    for b, c in pairs:
        d = seg_len(b, c, ncyc, speed, trim)
        segs.append((b, c, t, t + d))
        t += d
    return segs, t


def ls_period(times):
    """Least-squares slope of edge time against edge number."""
    n = len(times)
    km = (n - 1) / 2
    tm = sum(times) / n
    return sum((k - km) * (t - tm) for k, t in enumerate(times)) / sum((k - km) ** 2 for k in range(n))


def check_windows(segs, names, figs, ncyc):
    """Every timed run of periods must end inside its own segment, its first edge up to a period after
    SETTLE (a model tuning deck read code 255 1.6 % low when its last period ran into the next band's,
    which a check without that period passed)."""
    for (b, c, t0, t1), n in zip(segs, names):
        if t0 + SETTLE + figs[n] * (ncyc + 1) / ncyc > t1:
            raise ngrun.BenchError(f"band {b} code {c}: its periods ran past the segment (too slow for "
                                   f"the window; lower MARGIN)")


# ---- the trim pick -------------------------------------------------------------------------------------

class Picks:
    """The logic's trim pick at each channel, and the speed against f_guess_ghz that its reads measured."""

    def __init__(self, work, vdd, cost, corner):
        sp = SPEED.get(corner, 0.6)
        # each trim's deck: its end from 0.7 of the expected speed, its step from 1.3
        self.cf = dcotrim.CentreFreq(work, vdd, cost, f_guess_ghz=lambda k: (0.7 * sp * f_guess_ghz(18, 128, k),
                                                                          1.3 * sp * f_guess_ghz(18, 128, k)))
        self.trim = {}

    def pick(self, f_ghz):
        self.trim[f_ghz] = self.cf.pick(f_ghz)
        return self.trim[f_ghz]

    def speed(self, trim):
        """Measured centre-band frequency over f_guess_ghz at the nearest trim read."""
        k = min(self.cf.f, key=lambda t: (abs(t - trim), t))
        return self.cf.f[k] / f_guess_ghz(18, 128, k)

    def report(self):
        names = {F_LOW: "trim_4g0", F_CHANNEL: "trim_5g9375", F_HIGH: "trim_6g0"}
        for f, k in sorted(self.trim.items()):
            print(f"{names[f]} = {k}")
        for k, f in sorted(self.cf.f.items()):
            print(f"fcentre_t{k}_ghz = {f:.4f}")
        if 0 in self.cf.f and dcotrim.TRIMS - 1 in self.cf.f:
            print(f"trim_span = {self.cf.f[dcotrim.TRIMS - 1] / self.cf.f[0]:.4f}")


def run_codes(work, vdd, cost, picks, trim, pairs, tag, warm, ncyc=NCYC):
    """{(band, code): GHz} from one deck at `trim`, the pairs in order, filters released and settled."""
    speed = picks.speed(trim)
    segs, t_end = schedule(pairs, ncyc, warm, speed, trim)
    fmax_guess = max(f_guess_ghz(b, c, trim) for b, c in pairs) * 1.1e9 * speed
    filter_ic = dcobias.start_ic(work, vdd, cost, trim=trim)
    text, names = deck(segs, vdd, ncyc, tran_end=t_end + TAIL, maxstep=min(MAX_STEP, 1 / (STEPS_SWEEP * fmax_guess)),
                       filter_ic=filter_ic, trim=trim)
    figs, dev, it, _ = ngrun.run(text, work, tag, want=names, retry=True)
    cost.add(dev, it)
    check_windows(segs, names, figs, ncyc)
    f = {}
    for (b, c, _, _), n in zip(segs, names):
        if not figs[n] > 0:
            raise ngrun.BenchError(f"non-positive period at band {b} code {c}")
        f[(b, c)] = 1e-9 * ncyc / figs[n]
    return f


def overlap(f, b):
    """Overlap of bands b and b + 1 as a share of the narrower fine range, %."""
    lo_a, hi_a = f[(b, 0)], f[(b, 255)]
    lo_b, hi_b = f[(b + 1, 0)], f[(b + 1, 255)]
    return (hi_a - lo_b) / min(hi_a - lo_a, hi_b - lo_b) * 100


def print_range(f, fmin, fmax):
    """The sweep's figures, printed before the detail run so that a point where no band holds the
    channel still shows its range."""
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    for b in range(NBANDS - 1):
        lo_a, hi_a = f[(b, 0)], f[(b, 255)]
        lo_b, hi_b = f[(b + 1, 0)], f[(b + 1, 255)]
        reaches = (hi_a >= F_LOW and lo_a <= F_HIGH) or (hi_b >= F_LOW and lo_b <= F_HIGH)
        if reaches:
            print(f"overlap_pct = {overlap(f, b):.2f}")


def range_main():
    """The crossings' range: picks for 4.0 and 6.0 GHz, the bottom and the top two bands."""
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        picks = Picks(work, vdd, cost, ngrun.env("SIGNOFF_CORNER"))
        t_lo, t_hi = picks.pick(F_LOW), picks.pick(F_HIGH)
        picks.report()
        top = [(30, 0), (30, 255), (31, 0), (31, 255)]
        if t_lo == t_hi:
            f = run_codes(work, vdd, cost, picks, t_hi, [(0, 0)] + top, "dco_range", WARM_ENDS)
        else:
            f = run_codes(work, vdd, cost, picks, t_lo, [(0, 0)], "dco_range_lo", WARM_ENDS)
            f.update(run_codes(work, vdd, cost, picks, t_hi, top, "dco_range_hi", WARM_ENDS))
        for b in (30, 31):
            if not f[(b, 255)] > f[(b, 0)]:
                raise ngrun.BenchError(f"fine range not positive at band {b}")
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
    print(f"fmin_ghz = {f[(0, 0)]:.4f}")
    print(f"fmax_ghz = {f[(31, 255)]:.4f}")
    print(f"overlap_pct = {overlap(f, 30):.2f}")
    cost.report()


def main():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()

        # ---- run 0: the trim pick ---------------------------------------------------------------
        picks = Picks(work, vdd, cost, ngrun.env("SIGNOFF_CORNER"))
        t_lo, trim, t_hi = picks.pick(F_LOW), picks.pick(F_CHANNEL), picks.pick(F_HIGH)
        picks.report()
        speed = picks.speed(trim)

        # ---- run 1: the sweep at the channel's trim --------------------------------------------
        pairs = [(b, c) for b in range(NBANDS) for c in (0, 255)]
        f = run_codes(work, vdd, cost, picks, trim, pairs, "dco_sweep", WARM_SWEEP)
        for b in range(NBANDS - 1):
            for c in (0, 255):
                if not f[(b + 1, c)] > f[(b, c)]:
                    raise ngrun.BenchError(f"band code not monotonic at band {b} -> {b + 1}, fine {c}")
        for b in range(NBANDS):
            if not f[(b, 255)] > f[(b, 0)]:
                raise ngrun.BenchError(f"fine range not positive at band {b}")

        # ---- run 2: the range's ends at their own trims -----------------------------------------
        fmin = f[(0, 0)] if t_lo == trim else \
            run_codes(work, vdd, cost, picks, t_lo, [(0, 0)], "dco_fmin", WARM_ENDS)[(0, 0)]
        fmax = f[(NBANDS - 1, 255)] if t_hi == trim else \
            run_codes(work, vdd, cost, picks, t_hi, [(NBANDS - 1, 255)], "dco_fmax", WARM_ENDS)[(NBANDS - 1, 255)]
        print_range(f, fmin, fmax)

        # the band that holds the channel nearest its middle
        holding = [b for b in range(NBANDS) if f[(b, 0)] <= F_CHANNEL <= f[(b, 255)]]
        if not holding:
            raise ngrun.BenchError(f"no band holds {F_CHANNEL} GHz at trim {trim}")
        dband = min(holding, key=lambda b: abs(F_CHANNEL - 0.5 * (f[(b, 0)] + f[(b, 255)])))

        # ---- run 3: detail at that band --------------------------------------------------------
        # mid codes first (1-LSB steps barely disturb the bias), the fine ends last
        codes = DNL_CODES + [255, 0]
        segs2, t_end2 = schedule([(dband, c) for c in codes], NCYC_DETAIL, WARM_DETAIL, speed, trim)
        mid = segs2[DNL_CODES.index(128)]
        extra = "\n".join([
            f"meas tran idd avg i(Vdd) from={mid[2] + SETTLE:.6e} to={mid[3]:.6e}",
            f"meas tran vvm avg v(xd.vv) from={mid[2] + SETTLE:.6e} to={mid[3]:.6e}",
            f"let pw = -idd*{vdd}*1e3",
            "print pw",
            "let th = vvm/2",
            f"meas tran tdl trig v(xd.n1) val=$&th rise=2 td={mid[2] + SETTLE:.6e} "
            f"targ v(ckv) val={vdd / 2:.4f} rise=2 td={mid[2] + SETTLE:.6e}",
            "let tapd = tdl*1e12",
            "print tapd",
        ])
        fd = f_guess_ghz(dband, 255, trim) * 1.1e9 * speed
        text2, names2 = deck(segs2, vdd, NCYC_DETAIL, extra_meas=extra, tran_end=t_end2 + TAIL,
                             maxstep=min(MAX_STEP, 1 / (STEPS_DETAIL * fd)), edges=True,
                             filter_ic=dcobias.start_ic(work, vdd, cost, trim=trim), trim=trim)
        figs2, dev2, it2, _ = ngrun.run(text2, work, "dco_detail", want=names2 + ["pw", "tapd"], retry=True)
        cost.add(dev2, it2)
        fdet = {}
        for i, (b, c, t0, t1) in enumerate(segs2):
            times = [figs2[f"e{i}_{k}"] for k in range(NCYC_DETAIL + 1)]
            if times[-1] > t1 or times[0] < t0 + 0.5 * SETTLE:
                raise ngrun.BenchError(f"detail code {c}: its edges ran past the segment")
            # The first edge after a code step is left out: after some carries it came up to 3 ps early
            # while the rest lay on their line within 0.2 ps (doc/notes/dco-bias-filter-decks.md).
            fdet[c] = 1e-9 / ls_period(times[1:])

        # ---- run 4: the bias filters' fast start (header alone) ---------------------------------
        pre_err = dcobias.precharge(work, vdd, cost, trim=trim)
        release = dcobias.released_level(work, vdd, cost, trim=trim)["step"]
    except ngrun.BenchError as e:
        ngrun.fail(str(e))

    # ---- figures -------------------------------------------------------------------------------
    lsb = (fdet[255] - fdet[0]) / 255 * 1e3
    steps = [(fdet[k + 1] - fdet[k]) * 1e3 for k in DNL_CODES[:-1]]
    dnl = max(abs(s - lsb) / lsb for s in steps)
    kdco = (fdet[DNL_CODES[-1]] - fdet[DNL_CODES[0]]) / (DNL_CODES[-1] - DNL_CODES[0]) * 1e3
    print(f"lsb_mhz = {lsb:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"kdco_mhz_per_lsb = {kdco:.4f}")
    print(f"power_mw = {figs2['pw']:.4f}")
    print(f"fine_range_pct = {(fdet[255] - fdet[0]) / fdet[0] * 100:.3f}")
    print(f"detail_band = {dband}")
    # the delay measure pairs the n-th crossings after one instant; fold it into one period
    period_ps = 1e3 / fdet[128]
    tap = figs2['tapd'] % period_ps
    if tap > 0.5 * period_ps:
        fail(f"tap delay {tap:.1f} ps is more than half a period: the measure paired the wrong edges")
    print(f"tap_delay_ps = {tap:.3f}")
    print(f"filter_precharge_uv = {max(abs(v) for v in pre_err.values()) * 1e6:.3f}")
    print(f"filter_release_pct = {release * 100:.4f}")
    cost.report()
    with open(os.path.join(work, "dco_tuning.csv"), "w") as fh:
        fh.write("band,code,ghz\n")
        for (b, c), v in sorted(f.items()):
            fh.write(f"{b},{c},{v:.6f}\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["range"]:
        range_main()
    elif sys.argv[1:]:
        fail(f"unknown mode {' '.join(sys.argv[1:])}: none, or 'range'")
    else:
        main()
