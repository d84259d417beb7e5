#-------------------------------------------------------------------------------
# dnl.py  DCO fine-code DNL over named mismatch draws
#-------------------------------------------------------------------------------
"""Bench `dnl`: the DCO's fine-code DNL with mismatch (transistors, command bench, cells dco_header
dco_ring dco_bank dco_tap).

One plain ngspice deck a draw in $SIGNOFF_DIR/<draw>/: a power-up (vdd and en from 0 V in 100 ps, no
operating point, as the dco bench), WARM for the header's bias, then fine codes at a fixed band, each
held for a settle time and then a window of ckv's falling edges. The frequency of a code is the
least-squares slope of its edge times, read from the waveform (wrdata) by linear interpolation at vdd/2.
At 50 time steps a period the simulated period ripples with the step grid and a code's frequency moved
by up to 0.35 LSB with its window's place; at 100 steps a period at 7.5 GHz the frequency still ripples
by about 1 MHz from one 0.2-ns stretch to the next, and a step read in a 1.5-ns window differs by up to
0.1 LSB from one run to another with the same devices (doc/notes/dco-dnl-timestep.md).

Codes: the ends first (255 then 0, which give the LSB as the dco bench's dnl_lsb and barely feel the
bias's last drift), then the steps that swap one 64-LSB unit of the header against the six binary
cells (63 -> 64, 127 -> 128, 191 -> 192: 127 LSB of current change sides, the most that any step of the
split moves), each read as its two codes one after the other. The band search leaves the fine word in
lock between 64 and 191 and the loop toggles a few codes around it, so these are the worst steps it can
meet. Each pair is reached by a 63-code move up; the bias then drifts for a few ns, so the first code of
a pair waits 1.2 ns (at 0.6 ns a bit-0 step read 1.31 LSB after a 124-code move up and 0.80 after a
65-code move down, nominal devices, tt) and the second 0.6 ns after its 1-code move. Read so, bit-0
steps and unit steps both read 1.04 to 1.14 LSB with nominal devices (tt, wire = 1).
CONRILL_DNL_CODES=window reads codes 120 to 136 one after the other and then the ends, with the binary
header's 1 ns settling and warm-up, to compare the two.

Trim and band: DNL in LSB is a ratio of the header's current steps (f = I / (3 C vv)), so it does not
depend on the band to first order. Once a run, with nominal devices, the logic's trim pick for 5.9375 GHz
(benches/dco.py Picks: three short decks at band 18, fine 128); a pick per draw would add three decks a
draw, so every draw runs at the nominal pick. The band is the one whose code 128 the pick's read at band
18 puts nearest 6 GHz (dco.f_guess_ghz scaled by that read). A draw moves the whole range by a few per
cent, so in lock it may use the next band; its span is printed on stderr.

Mismatch: every DCO device's delvtrand from N(0, 15 mV / sqrt(nfin)), one value per flattened instance,
names sorted, from python random.Random(seed), applied with alter before the run. Named draws: three at
each locked point (DRAWS_OF, a different three at each); CONRILL_DNL_DRAWS (for example "1001-1020" or
"5,7,9") sets them by hand (make mismatch), and CONRILL_DNL_DRAWS=nominal runs the devices without
mismatch, to compare with the dco bench's dnl_lsb.

Printed (every figure measured in this run; a failed run, measure or check stops the bench):
  dnl_mm_lsb       one line a draw: largest |f(k+1) - f(k) - LSB| / LSB over the steps read,
                   LSB = (f(255) - f(0)) / 255 of the same draw
  lsb_mhz          one line a draw: that LSB, MHz
  lsb_6g_mhz       one line a draw: that LSB at 6.0 GHz, LSB x 6.0 GHz / the band's mid frequency. A draw
                   moves the band by up to 16 % (ff_cold, wire 2, header of 68315ef: 5.08 to 6.34 GHz mid),
                   so at 6 GHz the loop runs at another band, or another trim; LSB / f is a ratio of the fine
                   cells' current to the base cell's, which neither changes to first order
  dnl_nominal_lsb  the same without mismatch (CONRILL_DNL_DRAWS=nominal only)
  draws, band      how many draws, and the band
  trim, fcentre_t<k>_ghz   the trim picked, and band 18, fine 128 at each trim the pick read
  devices, newton_iters, device_evals_m   cost of every draw's run
On stderr, a line a draw: its seed, LSB, worst step and the band's span. Each step k -> k+1 in LSB goes to
$SIGNOFF_DIR/dnl_steps.csv for benches/plot_dco.py.
"""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import dcobias  # noqa: E402
import ngrun  # noqa: E402
from mismatch import SIGMA_1FIN, read_subckts, flat_devices, draw_alters  # noqa: E402,F401
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco as dcobench  # noqa: E402
from dco import pwl  # noqa: E402

DCO_SP = os.path.join(ROOT, "analog", "dco.sp")
UNIT_STEPS = [(63, 64), (127, 128), (191, 192)]
WINDOW_CODES = list(range(120, 137))
ENDS = [255, 0]
F_CHANNEL = 5.9375      # GHz: the trim's channel
F_BAND = 6.0            # GHz: the band nearest this at code 128
F_LSB_AT = 6.0e9        # Hz: lsb_6g_mhz scales each draw's LSB to this

RAMP = 100e-12
# (settle after the code edge, window) a segment, seconds
FIRST_READ = (1.2e-9, 1.5e-9)   # after a 63-code move: 0.6 ns left 0.3 LSB of the bias's tail
STEP_READ = (0.6e-9, 1.5e-9)    # after a 1-code move
END_READ = (0.3e-9, 1.2e-9)     # the ends set the LSB only: 1 MHz off is 0.002 LSB
WINDOW_READ = (1.0e-9, 1.5e-9)  # the binary header's carry into bit 7 disturbed its bias for about 1 ns
MIN_PERIODS = 5
TAIL = 0.2e-9
# f within 0.01 % by 12 ns from power-up with vf started at its level (benches/lib/dcobias.py; scratch
# power-ups at band 18, trim 4, tt, ss_hot and ff_cold; 20 to 30 ns with vf from 0 V)
WARM = {"tt": 14e-9, "ss_hot": 14e-9, "ff_cold": 14e-9}
WARM_WINDOW = {"tt": 14e-9, "ss_hot": 14e-9, "ff_cold": 14e-9}
WARM_OTHER = 14e-9
F_MAX = 7.5e9           # the largest step: STEPS a period up to this frequency
STEPS = 100             # at 50 a period, steps moved by up to 0.35 LSB with the window's place
CLOAD = "3f"

# ---- named draws --------------------------------------------------------------
DRAWS_OF = {("tt", 1): (101, 102, 103), ("tt", 2): (201, 202, 203),
            ("ss_hot", 1): (301, 302, 303), ("ss_hot", 2): (401, 402, 403),
            ("ff_cold", 1): (501, 502, 503), ("ff_cold", 2): (601, 602, 603)}


def parse_draws(text):
    """'1001-1020' or '5,7,9' (or a mix) -> list of seeds, in order, no repeats; 'nominal' -> [None]."""
    if text.strip().lower() == "nominal":
        return [None]
    out = []
    for part in text.split(","):
        part = part.strip()
        m = re.fullmatch(r"(\d+)\s*-\s*(\d+)", part)
        if m:
            a, b = int(m.group(1)), int(m.group(2))
            if b < a:
                raise ngrun.BenchError(f"draw range {part} runs backwards")
            out += range(a, b + 1)
        elif re.fullmatch(r"\d+", part):
            out.append(int(part))
        else:
            raise ngrun.BenchError(f"cannot read draw '{part}' in CONRILL_DNL_DRAWS")
    if not out or len(set(out)) != len(out):
        raise ngrun.BenchError("CONRILL_DNL_DRAWS is empty or repeats a draw")
    return out


def read_plan(text):
    """'' or 'units': the ends first, then the unit steps; 'window': codes 120..136, then the ends, at the
    binary header's timing. Returns ([(code, settle, window)] in order, steps, warm-up of each corner)."""
    key = text.strip().lower() or "units"
    if key == "units":
        reads = [(c,) + END_READ for c in ENDS]
        for a, b in UNIT_STEPS:
            reads += [(a,) + FIRST_READ, (b,) + STEP_READ]
        return reads, list(UNIT_STEPS), WARM
    if key == "window":
        reads = [(c,) + WINDOW_READ for c in WINDOW_CODES + ENDS]
        return reads, [(k, k + 1) for k in WINDOW_CODES[:-1]], WARM_WINDOW
    raise ngrun.BenchError(f"CONRILL_DNL_CODES is '{text}', not 'units' or 'window'")


# ---- measurement ----------------------------------------------------------------

def falling_edges(t, v, level):
    """Times at which v falls through level, by linear interpolation between time points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ngrun.BenchError("waveform is empty, misshapen or not increasing in time")
    i = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    return t[i] + (v[i] - level) * (t[i + 1] - t[i]) / (v[i] - v[i + 1])


def ls_period(times):
    times = np.asarray(times, float)
    k = np.arange(len(times))
    return float(np.polyfit(k, times, 1)[0])


def code_freqs(edges, segments):
    """{code: Hz} from the edges inside each segment's window [t0 + settle, t0 + settle + window]."""
    out = {}
    for code, t0, settle, window in segments:
        e = edges[(edges >= t0 + settle) & (edges <= t0 + settle + window)]
        if len(e) < MIN_PERIODS + 1:
            raise ngrun.BenchError(f"code {code}: {len(e)} edges in its window, fewer than {MIN_PERIODS + 1}")
        per = ls_period(e)
        if not per > 0:
            raise ngrun.BenchError(f"code {code}: non-positive period")
        out[code] = 1.0 / per
    return out


def dnl(freqs, steps):
    """(largest |f(b) - f(a) - LSB| / LSB over the steps (a, b), LSB in Hz, code a of the worst step)."""
    missing = sorted({c for st in steps for c in st} - set(freqs)) + [c for c in ENDS if c not in freqs]
    if missing:
        raise ngrun.BenchError(f"no frequency for codes {missing}")
    lsb = (freqs[255] - freqs[0]) / 255
    if not lsb > 0:
        raise ngrun.BenchError("fine range not positive (f(255) <= f(0))")
    worst, at = -1.0, None
    for a, b in steps:
        if b != a + 1:
            raise ngrun.BenchError(f"step {a} -> {b} is not one code")
        d = abs(freqs[b] - freqs[a] - lsb) / lsb
        if d > worst:
            worst, at = d, a
    return worst, lsb, at


# ---- deck ------------------------------------------------------------------------

def schedule(warm, reads):
    """[(code, start, settle, window)] from [(code, settle, window)], and the run's end."""
    segs, t = [], warm
    for c, settle, window in reads:
        segs.append((c, t, settle, window))
        t += settle + window
    return segs, t + TAIL


def deck(band, vdd, segments, t_end, alters, filter_ic, trim):
    lines = ["* Conrill dnl bench: fine-code staircase at a fixed band, one mismatch draw",
             ngrun.header_includes().rstrip(),
             f".include {DCO_SP}",
             f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {vdd})",
             f"Ven en 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    for k in range(5):
        lines.append(f"Vb{k} b{k} 0 {(band >> k & 1) * vdd:.4f}")
    for k in range(8):
        pts = [(seg[1], (seg[0] >> k) & 1) for seg in segments]
        lines.append(f"Vf{k} f{k} 0 {pwl(pts, vdd)}")
    maxstep = 1 / (STEPS * F_MAX)
    # bias filters released and settled under this draw (benches/lib/dcobias.py, the draw's header lines)
    lines += dcobias.deck_lines("rel", "xd.xhdr", vdd, filter_ic, trim=trim)
    lines += ["Xd en rel b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd 0 dco",
              f"Cl ckv 0 {CLOAD}",
              ".option method=trap",
              f".tran {maxstep:.3e} {t_end:.6e} 0 {maxstep:.3e} uic",
              ".control", "set wr_singlescale", "set numdgt=12"]
    lines += alters
    lines += ["run", "wrdata ckv.txt v(ckv)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path} was not written")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise ngrun.BenchError(f"{path}: {e}")
    if d.shape[1] != 2:
        raise ngrun.BenchError(f"{path}: {d.shape[1]} columns, not 2")
    return d[:, 0], d[:, 1]


# ---- bench -----------------------------------------------------------------------

def header_param(name):
    text = open(ngrun.env("SIGNOFF_HEADER")).read()
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not m:
        raise ngrun.BenchError(f"no .param {name} in $SIGNOFF_HEADER")
    return float(m.group(1))


def main():
    work = ngrun.env("SIGNOFF_DIR")
    corner = ngrun.env("SIGNOFF_CORNER")
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    wire = header_param("wire")
    hand = os.environ.get("CONRILL_DNL_DRAWS", "").strip()
    if hand:
        seeds = parse_draws(hand)
    else:
        key = (corner, int(round(wire)))
        if key not in DRAWS_OF or abs(wire - key[1]) > 1e-9:
            raise ngrun.BenchError(f"no named draws for corner {corner}, wire {wire:g}")
        seeds = list(DRAWS_OF[key])

    reads, steps, warm = read_plan(os.environ.get("CONRILL_DNL_CODES", ""))
    devs = flat_devices(read_subckts([ngrun.env("SIGNOFF_NETLIST"), DCO_SP]), "dco", "xd")
    segments, t_end = schedule(warm.get(corner, WARM_OTHER), reads)
    cost = ngrun.Cost()
    picks = dcobench.Picks(work, vdd, cost, corner)
    trim = picks.pick(F_CHANNEL)
    speed = picks.speed(trim)
    band = min(range(32), key=lambda b: abs(dcobench.f_guess_ghz(b, 128, trim) * speed - F_BAND))
    results = []
    table = ["draw,code,step_lsb"]
    for seed in seeds:
        tag = "nominal" if seed is None else f"draw{seed}"
        folder = os.path.join(work, tag)
        wave = os.path.join(folder, "ckv.txt")
        if os.path.exists(wave):
            os.remove(wave)
        alters = draw_alters(devs, seed)
        filter_ic = dcobias.start_ic(folder, vdd, cost, alters=alters, trim=trim)
        _, ndev, iters, _ = ngrun.run(deck(band, vdd, segments, t_end, alters, filter_ic, trim), folder, tag,
                                      retry=True)
        cost.add(ndev, iters)
        t, v = read_wave(wave)
        freqs = code_freqs(falling_edges(t, v, vdd / 2), segments)
        worst, lsb, at = dnl(freqs, steps)
        results.append((seed, worst, lsb, lsb * F_LSB_AT / ((freqs[0] + freqs[255]) / 2)))
        table += [f"{tag},{a},{(freqs[b] - freqs[a]) / lsb:.5f}" for a, b in steps]
        print(f"dnl: {corner} wire {wire:g} {tag}: lsb {lsb / 1e6:.4f} MHz, worst step {at} -> {at + 1} "
              f"{(freqs[at + 1] - freqs[at]) / 1e6:.4f} MHz, band {band} spans {freqs[0] / 1e9:.4f} to "
              f"{freqs[255] / 1e9:.4f} GHz",
              file=sys.stderr)

    for seed, worst, _, _ in results:
        print(f"{'dnl_nominal_lsb' if seed is None else 'dnl_mm_lsb'} = {worst:.4f}")
    for _, _, lsb, _ in results:
        print(f"lsb_mhz = {lsb / 1e6:.4f}")
    for _, _, _, lsb6 in results:
        print(f"lsb_6g_mhz = {lsb6 / 1e6:.4f}")
    print(f"draws = {len(results)}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    for k, f in sorted(picks.cf.f.items()):
        print(f"fcentre_t{k}_ghz = {f:.4f}")
    cost.report()
    with open(os.path.join(work, "dnl_steps.csv"), "w") as fh:
        fh.write("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except ngrun.BenchError as e:
        ngrun.fail(str(e))
