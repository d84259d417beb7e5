#-------------------------------------------------------------------------------
# dcotrim.py  The logic's range-trim pick, measured on transistors
#-------------------------------------------------------------------------------
"""The logic picks the range trim before the band search: at the centre band (18) and mid fine code it
counts the DCO at trims of a three-step binary search and keeps the largest trim whose frequency lies
below the channel times THRESHOLD (about half a nominal trim step, 1.15 ** 0.5), trim 0 if none does
(rtl/conrill_seq.sv). That puts the channel nearest the band array's logarithmic centre. A bench that
runs the DCO at a channel picks its trim the same way from frequencies that it measures itself: one
short deck a trim, the bias filters released and settled at that trim (benches/lib/dcobias.py)."""
import os

import dcobias
import ngrun

CENTRE_BAND = 18
CENTRE_CODE = 128
TRIMS = 8
THRESHOLD = 1 + 1 / 16 + 1 / 128   # the logic's shift-and-add threshold, 1.0703
WARM = 2e-9                        # s from power-up: the pick needs 1 %; with vf started at its level f is
                                   # within 0.5 % at 1 ns (tt, ss_hot, ff_cold; benches/lib/dcobias.py)
NCYC = 8                           # periods timed
STEPS = 30                         # a period at the highest expected f: the dco bench's sweep read every
                                   # band within 0.11 % of a 50-step run (tt)
RAMP = 100e-12
CLOAD = "3f"
# nominal f against trim 0 (tt, Rr 5k) and trim 0 at its fastest (ff_cold 4.03 GHz): the default guesses
# that size a deck's end and step, never printed
RATIO = (1.0, 1.197, 1.383, 1.560, 1.746, 2.081, 2.396, 2.685)
F_TOP_GHZ = 4.2
MAX_STEP = 3e-12                   # s: 5 ps stopped at the header's enable inverter (xd.xhdr.enb) at
                                   # ff_rc_slow (benches/dco.py MAX_STEP)


def pick(target_ghz, freq_of):
    """The logic's binary search: freq_of(trim) -> GHz at the centre band; returns (trim, trims read)."""
    lo, hi = 0, TRIMS - 1
    read = []
    while lo < hi:
        mid = (lo + hi + 1) // 2
        f = freq_of(mid)
        read.append(mid)
        if f < target_ghz * THRESHOLD:
            lo = mid
        else:
            hi = mid - 1
    return lo, read


def _deck(trim, vdd, ic, f_lo_ghz, f_hi_ghz):
    per = 1 / (f_lo_ghz * 1e9)
    t_end = WARM + (NCYC + 3) * per * 1.6
    step = min(MAX_STEP, 1 / (STEPS * f_hi_ghz * 1e9))
    lines = ["* Conrill trim pick: the DCO at the centre band and mid code, one trim",
             ngrun.header_includes().rstrip(), f".include {os.getcwd()}/analog/dco.sp",
             f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})", f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    lines += [f"Vb{k} b{k} 0 {vdd if (CENTRE_BAND >> k) & 1 else 0:.4f}" for k in range(5)]
    lines += [f"Vf{k} f{k} 0 {vdd if (CENTRE_CODE >> k) & 1 else 0:.4f}" for k in range(8)]
    lines += dcobias.deck_lines("rel", "xd.xhdr", vdd, ic, trim=trim)
    lines += ["Xd en rel b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd 0 dco", f"Cl ckv 0 {CLOAD}",
              ".option method=trap", f".tran {step:.3e} {t_end:.6e} 0 {step:.3e} uic", ".control", "run",
              f"meas tran tp trig v(ckv) val={vdd / 2:.4f} fall=1 td={WARM:.4e} "
              f"targ v(ckv) val={vdd / 2:.4f} fall={NCYC + 1} td={WARM:.4e}",
              "let q = tp", "print q", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class CentreFreq:
    """freq(trim): GHz at the centre band and mid code, each trim measured once (a bench's own runs)."""

    def __init__(self, work, vdd, cost, alters=(), f_guess_ghz=2.0):
        self.work, self.vdd, self.cost, self.alters = work, vdd, cost, tuple(alters)
        # (lowest, highest) expected at a trim, GHz, or a function of the trim giving them: the lowest
        # sizes the run's end, the highest its step; never printed. A number is trim 0's lowest.
        self.f_guess = f_guess_ghz if callable(f_guess_ghz) else (
            lambda trim: (f_guess_ghz * RATIO[trim], F_TOP_GHZ * RATIO[trim]))
        self.f = {}

    def __call__(self, trim):
        if trim not in self.f:
            ic = dcobias.start_ic(self.work, self.vdd, self.cost, alters=self.alters, trim=trim)
            text = _deck(trim, self.vdd, ic, *self.f_guess(trim))
            if self.alters:
                text = text.replace(".control\nrun", ".control\n" + "\n".join(self.alters) + "\nrun")
            figs, dev, it, _ = ngrun.run(text, os.path.join(self.work, "trim"), f"centre_t{trim}", want=["q"],
                                         retry=True)
            self.cost.add(dev, it)
            if not figs["q"] > 0:
                raise ngrun.BenchError(f"trim {trim}: no period at the centre band")
            self.f[trim] = 1e-9 * NCYC / figs["q"]
        return self.f[trim]

    def pick(self, target_ghz):
        return pick(target_ghz, self)[0]
