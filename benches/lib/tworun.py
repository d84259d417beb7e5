#-------------------------------------------------------------------------------
# tworun.py  Two-run lock form: settling run, then transistor cycles
#-------------------------------------------------------------------------------
"""Shared by the `lock` and `loop` benches (benches/lock.py, benches/loop.py), on N = 23.75.

1. fit        converter step in cal mode; the range trim the logic picks for the channel (benches/lib/
              dcotrim.py); the DCO at the channel at that trim (benches/loop.py's cal and dco decks: the
              frequency at the start code, settled, and K_DCO over the 16 codes above it)
2. settle     the behavioural loop (benches/behav, the RTL through d_cosim) fitted with those figures,
              started as the transistor loop would be (preset band, fine word and k_hat), run past the
              lock flag; its state at the last ckl rising edge is the settled state (cosim_statelog.txt)
3. transistor analog/conrill_analog.sp at the picked trim, with the logic loaded from that state
              (benches/cosim, +state):
              MMD released, open cycles, the phase set to TARGET_UI by the bench, then CLOSED cycles
              closed (and `extra` more for the loop bench's power window)

Checks on the transistor run, from the deck's waveforms and the logic's trace:
  count     DCO edges between successive div_rt edges equal the ratio the logic sent for that interval
            (the trace line at ref edge j carries the ratio of the interval from the divider edge at j
            to the one at j + 1), every interval from the first whole one after the release
  response  psi_k = (ref -> div_rt interval - phi_set)/T_DCO - eps_acc (the logic's eps_d2), the
            physical phase; c = mean(phi - psi) over the open and closed cycles is the converter's own
            offset, so the loop settles at psi = -c; from the offset S = psi + c at the close, L(z) predicts
            psi_k = -c + S resp_k (benches/behav/loop_lz.py, with the gains and the measured latency:
            the fine word's register edge read on the logic (benches/model_readings.py), placed at the
            deck's own ref falling edge when it is ckl rising, less the mean ref -> div_rt interval);
            resp_err_pct = max |psi_k - prediction| / |S| over the closed cycles, at most 20 %
  offset    0.15 <= |S| <= 0.5 UI (about 0.3 UI asked; below 0.5 UI the LMS and integrator run)
"""
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "behav"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcobias  # noqa: E402
import dcotrim  # noqa: E402
import ngrun  # noqa: E402
import loop_lz  # noqa: E402

#---- form and schedule ---------------------------------------------------------
FORM = 2                               # two-run form
TARGET_UI = 0.3                        # phase offset set before the close
CLOSED = 10                            # closed reference cycles checked
NCL_RELEASE = 3                        # ckl rising edges of the wrapper's schedule (conrill_cosim.sv)
NCL_OPEN_FIRST = 7                     # first word used for the converter offset c (after the ratio step)
NCL_CLOSE = 10
RESP_MAX_PCT = 20.0
OFFSET_MIN, OFFSET_MAX = 0.15, 0.5
T_EN = 0.3e-9                          # DCO enable
T_RSTN = 0.2e-9                        # logic reset released, state loaded
RETRY_STEP = 50 / 56                   # largest step of the one rerun after 'timestep too small' (T_DCO/56)

#---- settling run --------------------------------------------------------------
SETTLE_TSTOP = 1.0e-6                  # preset start: flag near 580 ns (the gain unit's first round first)
SETTLE_PHASE = 90.0                    # behavioural DCO start phase, degrees
STATE_FIELDS = 30                      # after the time stamp (conrill_cosim.sv, STATE_FIELDS)

TRACEX = "cosim_tracex.txt"
STATELOG = "cosim_statelog.txt"
STATE = "cosim_state.txt"


def q16(x):
    return int(round(x * 65536))


#---- state file ----------------------------------------------------------------

def read_statelog(path):
    """Lines of the wrapper's state log: (time ps, [38 integers])."""
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: the settling run wrote no state log")
    out = []
    for line in open(path):
        f = line.split()
        try:
            if len(f) != STATE_FIELDS + 1:
                raise ValueError
            out.append((float(f[0]), [int(v) for v in f[1:]]))
        except ValueError:
            raise ngrun.BenchError(f"{path}: unparsed state line: {line.strip()}") from None
    if not out:
        raise ngrun.BenchError(f"{path}: empty state log")
    return out


def write_state(path, t_ps, fields):
    if len(fields) != STATE_FIELDS or not all(isinstance(v, int) for v in fields):
        raise ngrun.BenchError(f"state: {len(fields)} fields, {STATE_FIELDS} whole numbers expected")
    with open(path, "w") as f:
        f.write(f"{t_ps:.3f} " + " ".join(str(v) for v in fields) + "\n")


def state_summary(fields):
    """The named parts of a state line (conrill_cosim.sv, STATE_FIELDS)."""
    return {"band": fields[0], "fine": fields[1], "integ_lsb": fields[2] / 8192.0,
            "khat": fields[3] / 2.0 ** 22, "khat_pre": fields[4], "g_dco": fields[5] / 4096.0,
            "acc1": fields[6], "acc2": fields[7], "c2_d": fields[8], "r": fields[9],
            "eps_acc": fields[10], "eps_d1": fields[11], "eps_d2": fields[12], "gain": fields[15] / 4096.0,
            "lock": fields[17], "phi_ui": fields[29] / 65536.0}


#---- trace of the transistor run -----------------------------------------------

def read_tracex(path):
    """The wrapper's extended trace: (t s, phi UI, y, sat, fine, lock, r, eps_d2 UI, k_hat)."""
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: the logic wrote no trace")
    rows = []
    for line in open(path):
        f = line.split()
        try:
            if len(f) != 9:
                raise ValueError
            rows.append((float(f[0]) * 1e-12, float(f[1]), int(f[2]), int(f[3]), int(f[4]), int(f[5]),
                         int(f[6]), int(f[7]) / 2.0 ** 14, int(f[8])))
        except ValueError:
            raise ngrun.BenchError(f"{path}: unparsed trace line: {line.strip()}") from None
    if not rows:
        raise ngrun.BenchError(f"{path}: empty trace")
    return rows


#---- judgement -----------------------------------------------------------------

def edge_near(edges, t, half):
    """The one edge within half of t, else None; two such edges are an error."""
    near = [e for e in edges if abs(e - t) < half]
    if len(near) > 1:
        raise ngrun.BenchError(f"{len(near)} divider edges within {half * 1e9:.2f} ns of {t * 1e9:.3f} ns")
    return near[0] if near else None


def count_check(ref_r, div_r, ckv_r, rows, t_ref, t_dco, t_from):
    """Divider count of every interval between divider edges next to successive ref edges from t_from.
    rows: read_tracex rows (line at ref edge j + t_ref... printed at the ref edge after the capture).
    Returns (intervals checked, errors, list of (t, counted, sent))."""
    refs = [t for t in ref_r if t >= t_from]
    checked, errors, detail = 0, 0, []
    for j in range(len(refs) - 1):
        row = [r for r in rows if abs(r[0] - refs[j]) < t_ref / 4]
        if len(row) != 1:
            continue
        e0 = edge_near(div_r, refs[j], t_ref / 2)
        e1 = edge_near(div_r, refs[j + 1], t_ref / 2)
        if e0 is None or e1 is None:
            continue
        counted = sum(1 for t in ckv_r if e0 - t_dco / 2 < t <= e1 - t_dco / 2)
        sent = row[0][6]
        checked += 1
        if counted != sent:
            errors += 1
        detail.append((refs[j], counted, sent))
    return checked, errors, detail


def model_response(n, a, b, d):
    """resp_k: phi_k / S after an initial phase offset S with the loop closed at k = 0 (L(z))."""
    return [-v for v in loop_lz.step_error(n, a, b, d)]


def response_check(samples, n_open, a, b, d):
    """samples: (phi UI, psi UI) per capture, in order, the last n_open before the close first, then
    the closed ones (k = 0 is the close's own word). Returns the figures of the module's docstring.
    c, the converter's own offset phi - psi, holds open or closed: it is the mean over every sample
    (the loop moves phi and psi together), its word-to-word scatter and standard error are returned."""
    if n_open < 2 or len(samples) < n_open + 2:
        raise ngrun.BenchError(f"response: {n_open} open and {len(samples) - n_open} closed samples")
    opened, closed = samples[:n_open], samples[n_open:]
    diffs = [p - s for p, s in samples]
    n = len(diffs)
    c = sum(diffs) / n
    c_rms = math.sqrt(sum((x - c) ** 2 for x in diffs) / (n - 1))
    s_off = 0.5 * (opened[-1][1] + closed[0][1]) + c
    resp = model_response(len(closed), a, b, d)
    err = [s - (-c + s_off * r) for (_, s), r in zip(closed, resp)]
    f = {"tdc_offset_ui": c, "tdc_offset_rms_ui": c_rms, "tdc_offset_se_ui": c_rms / math.sqrt(n),
         "offset_ui": s_off, "resp": resp, "err": err,
         "resp_err_pct": 100 * max(abs(e) for e in err) / abs(s_off) if s_off != 0 else float("inf")}
    f["offset_ok"] = OFFSET_MIN <= abs(s_off) <= OFFSET_MAX
    f["resp_ok"] = f["resp_err_pct"] <= RESP_MAX_PCT
    return f


#---- step 2: settling run ------------------------------------------------------

def dco_fit(fit):
    """Behavioural DCO (benches/behav/dco_behav.sp) through the two measured codes (loop.dco_run): the
    start code and FIT_SPAN above it, the codes the closed cycles visit. f128 is the line's value at
    code 128, the behavioural model's reference point."""
    (c_lo, f_lo), (c_hi, f_hi) = sorted(fit["f_codes"].items())
    kfine = (f_hi - f_lo) / (c_hi - c_lo)
    return {"f128": f_lo + kfine * (128 - c_lo), "kfine": kfine, "c_fit": c_lo, "f_fit": f_lo}


def settle_deck(fit, vvp):
    lm = dco_fit(fit)
    kband = 0.06
    f0g = lm["f128"] / 1e9 - kband * (fit["band"] - 16)
    args = [vvp, f"+band={fit['band']}", f"+fine={fit['fine0']}", f"+integ={fit['fine0']}",
            f"+khat={fit['khat']}", f"+kp={fit['kp']}", f"+nint={fit['nint']}",
            f"+frac={fit['frac']}", f"+phiset={fit['phiset']}",
            f"+tdcstep={int(round(fit['step_s'] * 1e15))}", "+trace", "+logstate"]
    sim_args = " ".join(f'"{a}"' for a in args)
    return "\n".join([
        "* Conrill two-run lock form, settling run: behavioural DCO, divider and converter fitted to the point",
        ".param vdd=0.7",
        f".include {ROOT}/benches/behav/dco_behav.sp",
        "Vdd vdd 0 {vdd}",
        "Vrc rctl 0 0.25",
        "aref rctl refd refosc",
        ".model refosc d_osc cntl_array=[0 0.1 20] freq_array=[1e3 0.1e9 20e9] duty_cycle=0.5 init_phase=0",
        "+ rise_delay=1e-12 fall_delay=1e-12",
        "Vrst rst 0 pwl(0 0 10n 0 10.001n {vdd})",
        "arst [rst ckv] [rstd ckvd] bri",
        ".model bri adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        "alogic [rstd refd ckvd] [lockd oend mrd divd fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 bd4 bd3 bd2 bd1 bd0] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=20e-12 sim_args=[{sim_args}]",
        "abo [lockd oend mrd divd fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 bd4 bd3 bd2 bd1 bd0]",
        "+ [lock out_en mmd_rst div_rt f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0] bro",
        ".model bro dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12",
        "Xdco vdd b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd 0 dco_behav",
        f"+ f0g={f0g:.9f} kband={kband} kfine={lm['kfine'] / 1e9:.9f} phase0={SETTLE_PHASE:g}",
        ".option method=trap",
        f".tran 10p {SETTLE_TSTOP:.4e} 0 10p",
        ".control",
        "save lock mmd_rst",
        "run",
        "meas tran t_rel when v(mmd_rst)=0.35 fall=1",
        "let t_lock = -1",
        "meas tran t_lock when v(lock)=0.35 rise=1",
        "let t_rel_ns = t_rel*1e9",
        "let t_lock_ns = t_lock*1e9",
        "print t_rel_ns t_lock_ns",
        ".endc",
        ".end",
    ]) + "\n"


def build_cosim():
    import fcntl
    os.makedirs(os.path.join(ROOT, "build", "cosim"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "cosim", ".make.lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "benches/cosim/Makefile")], check=True,
                       stdout=sys.stderr, stderr=subprocess.DEVNULL)


def settle(work, fit, cost):
    """The settling run; returns its figures and the settled state line."""
    sdir = os.path.join(work, "settle")
    os.makedirs(sdir, exist_ok=True)
    for name in (STATELOG, "loop_trace.txt"):
        if os.path.exists(os.path.join(sdir, name)):
            os.remove(os.path.join(sdir, name))
    vvp = os.path.join(ROOT, "build", "cosim", "loop_behav.vvp")
    figs, dev, it, _ = ngrun.run(settle_deck(fit, vvp), sdir, "settle", want=["t_rel_ns", "t_lock_ns"],
                                 may_fail=("t_lock",))
    cost.add(dev, it)
    if figs["t_lock_ns"] <= 0:
        raise ngrun.BenchError("settling run: no lock flag within the run")
    log = read_statelog(os.path.join(sdir, STATELOG))
    t_ps, fields = log[-1]
    if fields[17] != 1:
        raise ngrun.BenchError("settling run: the lock flag is low at the end of the run")
    rows = []
    for line in open(os.path.join(sdir, "loop_trace.txt")):
        f = line.split()
        if len(f) != 10:
            raise ngrun.BenchError(f"settling trace: unparsed line: {line.strip()}")
        rows.append((float(f[0]), float(f[1]), float(f[7]), int(f[9])))
    if rows[-1][3] != 0:
        raise ngrun.BenchError("settling run: the divider model lost a DCO edge (d_cosim)")
    tail = [r[1] for r in rows[-16:]]
    t_dco = 1.0 / fit["f_ch"]
    phase = (rows[-1][2] * 1e-12 % t_dco) / t_dco
    out = {"t_rel_ns": figs["t_rel_ns"], "t_lock_ns": figs["t_lock_ns"],
           "lock_cycles": (figs["t_lock_ns"] - figs["t_rel_ns"]) / 4.0,
           "phi_mean_ui": sum(tail) / 16, "phi_rms_ui": math.sqrt(sum(p * p for p in tail) / 16),
           "dco_phase_ui": phase, "t_state_ps": t_ps}
    return out, fields


#---- step 3: transistor run ----------------------------------------------------

WAVES = "lock_waves.txt"
WAVE_VECS = ["v(ref)", "v(div_rt)", "v(xa.ckv)", "v(lock)", "v(out_en)", "v(mmd_rst)", "i(vdd)"]


def loop_core(vdd, sim_args, filter_ic, trim):
    """Deck lines shared by the two-run form and the whole-loop run (benches/loop.py): conrill_analog
    with its 0.5 pF load, the logic through d_cosim behind bridges at vdd/2, and the power-up .ic.
    The DCO's bias filters are held released and settled (filter_ic, benches/lib/dcobias.py): the
    loop starts from the state the band search leaves, so the logic's dco_rel is not wired here. The
    logic drives the range trim (t0..t2), loaded with the rest of its state at the trim the pick found
    (the wrapper's +trim, which the caller puts in sim_args; `trim` sizes nothing else)."""
    # d_cosim inputs: {rst_n, ckl, raw[20:0]}, q[9:0], then div_rt (the reference monitor's clock), most
    # significant bit first; raw = {p2[4:0], c2[3:0] (zero: no stage-2 counter), p1[4:0], c1[5:0], sgn}
    words = ([f"p2_{k}" for k in range(4, -1, -1)] + [f"p1_{k}" for k in range(4, -1, -1)]
             + [f"c1_{k}" for k in range(5, -1, -1)] + ["sgn"] + [f"q{k}" for k in range(9, -1, -1)]
             + ["div_rt"])
    ana_in = ["rst_n", "ref", "zero"] + words
    dig_in = [n + "_d" for n in ana_in]
    raw_d = dig_in[3:8] + ["zero_d"] * 4 + dig_in[8:]
    logic_in = ["rst_n_d", "ckl_d"] + raw_d
    outs = (["t2", "t1", "t0", "lock", "out_en", "cnt_en", "cal", "mmd_rst"] + [f"r{k}" for k in range(4, -1, -1)]
            + [f"f{k}" for k in range(7, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)])
    outs_d = [n + "_d" for n in outs]
    h = vdd / 2
    return [
        "Xa ref_in ckout en_dco rel_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 r0 r1 r2 r3 r4 mmd_rst cnt_en",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 cal sgn c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 p1_0 p1_1 p1_2 p1_3 p1_4",
        "+ p2_0 p2_1 p2_2 p2_3 p2_4 out_en ref div_rt vdd 0 conrill_analog",
        "Cload ckout 0 '0.5p*cscale'",
    ] + dcobias.deck_lines("rel_dco", "xa.xdco.xhdr", vdd, filter_ic, trim=None) + [
        "*---- logic: ckl = ref inverted; words in through bridges at vdd/2",
        f"aain [{' '.join(ana_in)}]",
        f"+ [{' '.join(dig_in)}] bin",
        f".model bin adc_bridge in_low={h:.4f} in_high={h:.4f} rise_delay=1e-12 fall_delay=1e-12",
        "ackl ref_d ckl_d inv",
        ".model inv d_inverter rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [{' '.join(logic_in)}]",
        f"+ [{' '.join(outs_d)}] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=20e-12 sim_args=[{sim_args}]",
        f"aaout [{' '.join(outs_d)}]",
        f"+ [{' '.join(outs)}] bout",
        f".model bout dac_bridge out_low=0 out_high={vdd:.4f} t_rise=10e-12 t_fall=10e-12",
        "*---- power-up from 0 V: held rings and ref_buf's self-bias from .ic (doc/notes/loop-operating-point.md)",
        f".ic v(xa.xref.a)={0.47 * vdd:.4f} v(xa.xref.b)={0.47 * vdd:.4f} v(ref_in)={0.5 * vdd:.4f}",
    ] + [f".ic v(xa.xtdc.{g}.n0)=0 v(xa.xtdc.{g}.n1)={vdd:.4f} v(xa.xtdc.{g}.n2)=0 "
         f"v(xa.xtdc.{g}.n3)={vdd:.4f} v(xa.xtdc.{g}.n4)={vdd / 2:.4f}" for g in ("xgro1", "xgro2")]


def tran_deck(vdd, fit, vvp, t_end, maxstep, options, xtrtol, filter_ic):
    kdcoui = q16(dco_fit(fit)["kfine"] / fit["f_ref"])
    args = [vvp, f"+nint={fit['nint']}", f"+frac={fit['frac']}", f"+phiset={fit['phiset']}",
            f"+kp={fit['kp']}", "+loadstate", f"+trim={fit['trim']}", "+xtrace",
            f"+target={q16(TARGET_UI)}",
            f"+kdcoui={kdcoui}"]
    sim_args = " ".join(f'"{a}"' for a in args)
    lines = [
        "* Conrill two-run lock form, transistor run: the whole loop from the settled state, N = 23.75",
        ngrun.header_includes(),
        f".include {ROOT}/analog/conrill_analog.sp",
        f"Vdd vdd 0 PWL(0 0 100p {vdd:.4f})",
        "Vzero zero 0 0",
        f"Vref ref_in 0 sin(0.35 0.15 {fit['f_ref']:.6g} 0 0 0)",
        f"Ven en_dco 0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 10e-12:.4e} {vdd:.4f})",
        f"Vrst rst_n 0 PWL(0 0 {T_RSTN:.4e} 0 {T_RSTN + 10e-12:.4e} {vdd:.4f})",
    ] + loop_core(vdd, sim_args, filter_ic, fit["trim"]) + [
        options,
        f".tran {maxstep:.3e} {t_end:.6e} 0 {maxstep:.3e} uic",
        ".control",
        f"set xtrtol={xtrtol}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(v if not v.startswith("v(") else v[2:-1] for v in WAVE_VECS),
        "run",
        "let t_last = time[length(time) - 1]",
        "print t_last",
        f"wrdata {WAVES} " + " ".join(WAVE_VECS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor(work, vdd, fit, state_t_ps, state, extra, cost, maxstep, options, xtrtol):
    """The transistor run from the settled state: CLOSED + extra closed cycles. A run that ngspice stops
    on 'timestep too small' is run once more at RETRY_STEP of the largest step (its cost counts too;
    doc/notes/lock-ff-cold-stop.md). Returns (run folder, last time, largest step, retries)."""
    vvp = os.path.join(ROOT, "build", "cosim", "conrill_cosim.vvp")
    # the last closed word is captured on ckl rising NCL_CLOSE + CLOSED + extra - 1 (4k - 2 ns) and
    # traced at the ref edge 2 ns later
    t_end = 4e-9 * (NCL_CLOSE + CLOSED + extra - 1) + 0.6e-9
    filter_ic = dcobias.start_ic(work, vdd, cost, t_en=T_EN, trim=fit["trim"])
    for retry, step in enumerate((maxstep, maxstep * RETRY_STEP)):
        tdir = os.path.join(work, "tran" if retry == 0 else "tran_retry")
        os.makedirs(tdir, exist_ok=True)
        for name in (TRACEX, WAVES):
            if os.path.exists(os.path.join(tdir, name)):
                os.remove(os.path.join(tdir, name))
        write_state(os.path.join(tdir, STATE), state_t_ps, state)
        try:
            figs, dev, it, _ = ngrun.run(tran_deck(vdd, fit, vvp, t_end, step, options, xtrtol, filter_ic), tdir,
                                         "tran", want=["t_last"])
        except ngrun.BenchError:
            if retry or not stopped_on_step(os.path.join(tdir, "tran.log")):
                raise
            dev, it = stopped_cost(os.path.join(tdir, "tran.log"))
            cost.add(dev, it)
            print(f"* transistor run stopped on 'timestep too small' (see {tdir}/tran.log); run again at a "
                  f"largest step of {step * RETRY_STEP * 1e12:.3f} ps")
            continue
        cost.add(dev, it)
        return tdir, figs["t_last"], step, retry
    raise ngrun.BenchError("transistor run: no retry left")


def stopped_on_step(log):
    """True when ngspice's log says the transient stopped on 'timestep too small'."""
    return os.path.isfile(log) and "timestep too small" in open(log, errors="replace").read().lower()


def stopped_cost(log):
    """Devices and Newton iterations of a run that ngspice stopped (ngrun's counts, read from its log)."""
    dev, its = ngrun.log_cost(open(log, errors="replace").read())
    if not its or not dev:
        raise ngrun.BenchError(f"{log}: the stopped run left no cost")
    return dev, its


def assess(tdir, vdd, fit, crossings, read_wrdata):
    """Count and response checks of the transistor run; returns a dict of figures, the rows and waves."""
    cols = read_wrdata(os.path.join(tdir, WAVES), WAVE_VECS)
    t, ref, drt, ckv, lock, oen, mrst, idd = cols
    h = vdd / 2
    rows = read_tracex(os.path.join(tdir, TRACEX))
    t_ref, t_dco = 1.0 / fit["f_ref"], 1.0 / fit["f_ch"]
    ref_r, div_r, ckv_r = crossings(t, ref, h), crossings(t, drt, h), crossings(t, ckv, h)
    rel = crossings(t, mrst, h, rising=False)
    if not rel:
        raise ngrun.BenchError("the MMD was never released")
    n_cnt, n_err, detail = count_check(ref_r, div_r, ckv_r, rows, t_ref, t_dco, rel[0])
    if n_cnt < CLOSED + 4:
        raise ngrun.BenchError(f"count: {n_cnt} intervals between divider edges after the release")
    # samples: one a trace line; the line at ref edge t carries the word of the divider edge after the
    # ref edge t - T_ref
    close = [i for i, r in enumerate(rows) if r[5] == 1]
    if not close:
        raise ngrun.BenchError("the loop was never closed (no trace line with the lock flag)")
    i0 = close[0]
    n_open = NCL_CLOSE - NCL_OPEN_FIRST
    if i0 < n_open or i0 + CLOSED > len(rows):
        raise ngrun.BenchError(f"trace: {i0} lines before the close, {len(rows) - i0} from it")
    phiset_ui = fit["phiset"] / 65536.0
    samples, intervals = [], []
    for r in rows[i0 - n_open:i0 + CLOSED]:
        tr = min(ref_r, key=lambda x: abs(x - (r[0] - t_ref)))
        if abs(tr - (r[0] - t_ref)) > t_ref / 4:
            raise ngrun.BenchError(f"no ref edge one period before the trace line at {r[0] * 1e9:.3f} ns")
        e = edge_near(div_r, tr, t_ref / 2)
        if e is None:
            raise ngrun.BenchError(f"no divider edge near the ref edge at {tr * 1e9:.3f} ns")
        iv = e - tr
        intervals.append(iv)
        samples.append((r[1], iv / t_dco - phiset_ui - r[7]))
    d_meas = register_edge(fit, ref_r, crossings(t, ref, h, rising=False), t_ref) - sum(intervals[n_open:]) / CLOSED / t_ref
    a = fit["kp"] / 256.0 * dco_fit(fit)["kfine"] / fit["f_ref"]
    b = a * fit["ki_ratio"]
    rc = response_check(samples, n_open, a, b, d_meas)
    rc.update({"count_intervals": n_cnt, "count_errors": n_err, "count_detail": detail,
               "latency_cycles": d_meas, "a": a, "b": b, "samples": samples,
               "t_close": rows[i0][0] - t_ref, "i_close": i0, "t_rel": rel[0]})
    rc["locked"] = n_err == 0 and rc["resp_ok"] and rc["offset_ok"]
    return rc, rows, cols


def register_edge(fit, ref_r, ref_f, t_ref):
    """The fine word's register edge after the ref rising edge, cycles, in this deck: the logic's whole
    cycles (fit["t_reg"], "edge"), and on ckl rising the deck's mean ref high time."""
    whole = math.floor(fit["t_reg"] + 1e-9)
    if fit["edge"] == "ckl falling":
        return float(round(fit["t_reg"]))
    highs = [min((f for f in ref_f if f > r), default=None) for r in ref_r[:-1]]
    highs = [f - r for f, r in zip(highs, ref_r) if f is not None and f - r < t_ref]
    if len(highs) < CLOSED:
        raise ngrun.BenchError(f"ref: {len(highs)} high times read, {CLOSED} needed for the register edge")
    return whole + sum(highs) / len(highs) / t_ref


def print_trim(trim, read):
    """The picked range trim and the centre frequencies the pick read (benches/lib/dcotrim.py)."""
    print("* trim pick: " + ", ".join(f"trim {k} {read[k]:.4f} GHz" for k in sorted(read))
          + f" at band {dcotrim.CENTRE_BAND}, code {dcotrim.CENTRE_CODE}")
    print(f"trim = {trim}")


def print_lock(fit, st, settled, rc):
    """The figures both benches print for the two-run form."""
    print("* two-run form: behavioural settling run fitted at this point, then transistor cycles")
    print(f"form = {FORM}")
    print(f"tdc_step_ps = {fit['step_s'] * 1e12:.3f}")
    print(f"khat_preset = {fit['khat']}")
    print_trim(fit["trim"], fit["trim_ghz"])
    print(f"band = {fit['band']}")
    print(f"fine0 = {fit['fine0']}")
    print(f"kdco_mhz_per_lsb = {dco_fit(fit)['kfine'] / 1e6:.4f}")
    print(f"fit_code = {dco_fit(fit)['c_fit']}")
    print(f"f_fit_ghz = {dco_fit(fit)['f_fit'] / 1e9:.4f}")
    print(f"settle_lock_cycles = {st['lock_cycles']:.1f}")
    print(f"settle_phi_mean_ui = {st['phi_mean_ui']:.4f}")
    print(f"settle_phi_rms_ui = {st['phi_rms_ui']:.4f}")
    print(f"settle_dco_phase_ui = {st['dco_phase_ui']:.4f}")
    print(f"settled_fine = {settled['fine']}")
    print(f"settled_integ_lsb = {settled['integ_lsb']:.4f}")
    print(f"settled_khat = {settled['khat']:.6f}")
    print(f"settled_g_dco = {settled['g_dco']:.4f}")
    print(f"tdc_offset_ui = {rc['tdc_offset_ui']:.4f}")
    print(f"tdc_offset_rms_ui = {rc['tdc_offset_rms_ui']:.4f}")
    print(f"tdc_offset_se_ui = {rc['tdc_offset_se_ui']:.4f}")
    print(f"offset_ui = {rc['offset_ui']:.4f}")
    print(f"latency_cycles = {rc['latency_cycles']:.4f}")
    print(f"tran_maxstep_ps = {rc['tran_maxstep_ps']:.3f}")
    print(f"tran_retries = {rc['tran_retries']}")
    print(f"count_intervals = {rc['count_intervals']}")
    print(f"count_errors = {rc['count_errors']}")
    print(f"resp_err_pct = {rc['resp_err_pct']:.2f}")
    print(f"offset_ok = {int(rc['offset_ok'])}")


#---- step 1: fit ---------------------------------------------------------------

def fit_point(work, vdd, cost):
    """The converter's step and the DCO at the channel, measured at this corner and wire load."""
    import loop
    step_s, cal_steps = loop.cal_run(work, vdd, cost)
    centre = dcotrim.CentreFreq(work, vdd, cost)
    trim = centre.pick(loop.F_CH / 1e9)
    band, fine0, kdco, fk = loop.dco_run(work, vdd, cost, trim, centre(trim))
    fit = {"step_s": step_s, "cal_steps": cal_steps, "khat": q16(step_s * loop.F_CH), "band": band,
           "trim": trim, "trim_ghz": dict(centre.f),
           "fine0": fine0, "kdco": kdco, "f_codes": fk, "nint": loop.N_INT, "frac": loop.q(loop.FRAC, 20),
           "phiset": loop.q(loop.PHI_SET_S * loop.F_CH, 16), "f_ch": loop.F_CH, "f_ref": loop.F_REF}
    fit["kp"] = loop_lz.gains_q88(dco_fit(fit)["kfine"])[0]
    fit["t_reg"], fit["edge"], fit["ki_ratio"] = logic_latency()
    return fit


def logic_latency():
    """The fine word's register edge after the ref edge (cycles), its clock edge and Ki/Kp, read on the
    logic (Ki is Kp/32 by a shift in the logic: no register sets it)."""
    import model_readings
    try:
        r = model_readings.latency()
    except Exception as e:
        raise ngrun.BenchError(f"the logic's latency: {e}")
    return r.t_reg, r.edge, r.b / r.a


def run(work, vdd, extra, cost):
    """fit, settle, transistor run and its checks; returns (fit, settling figures, settled state,
    response figures, trace rows, waveform columns)."""
    import loop
    build_cosim()
    fit = fit_point(work, vdd, cost)
    st, fields = settle(work, fit, cost)
    tdir, _, step, retries = transistor(work, vdd, fit, st["t_state_ps"], fields, extra, cost, loop.MAXSTEP,
                                        loop.OPTIONS, loop.XTRTOL)
    rc, rows, cols = assess(tdir, vdd, fit, loop.crossings, loop.read_wrdata)
    rc.update({"tran_maxstep_ps": step * 1e12, "tran_retries": retries})
    write_response(os.path.join(tdir, RESPONSE), rc)
    return fit, st, state_summary(fields), rc, rows, cols


RESPONSE = "response.txt"


def write_response(path, rc):
    """The run's samples for benches/plot_loop.py: k (0 = the close), phi, psi, L(z)'s psi (UI)."""
    n_open = len(rc["samples"]) - len(rc["resp"])
    with open(path, "w") as f:
        f.write("k phi_ui psi_ui model_ui\n")
        for i, (phi, psi) in enumerate(rc["samples"]):
            k = i - n_open
            model = -rc["tdc_offset_ui"] + rc["offset_ui"] * (rc["resp"][k] if k >= 0 else 1.0)
            f.write(f"{k} {phi:.6f} {psi:.6f} {model:.6f}\n")


def read_response(path):
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: no response file (run the loop or lock bench first)")
    rows = []
    with open(path) as f:
        if f.readline().split() != ["k", "phi_ui", "psi_ui", "model_ui"]:
            raise ngrun.BenchError(f"{path}: not a response file")
        for line in f:
            v = line.split()
            try:
                if len(v) != 4:
                    raise ValueError
                rows.append((int(v[0]), float(v[1]), float(v[2]), float(v[3])))
            except ValueError:
                raise ngrun.BenchError(f"{path}: unparsed line: {line.strip()}") from None
    if not rows:
        raise ngrun.BenchError(f"{path}: no samples")
    return rows
