#-------------------------------------------------------------------------------
# loop_behav.py  Driver and bench of the behavioural loop
#-------------------------------------------------------------------------------
#     python3 benches/loop_behav.py --bench              the sign-off bench (below)
#     python3 benches/loop_behav.py [PHASE_DEG ...]      per-run figures (default: the 16 phases)
#
# Builds the vvp files (benches/cosim/Makefile), writes one deck a run into its own folder under
# $SIGNOFF_DIR when set, else build/loop_behav/ (p0900, p0900_f98, step_p0900, supply_dn, ...), with the
# phase, absolute paths, presets and +trace filled in, runs it once through benches/lib/ngrun.py (one
# thread) and reads the logic's trace (loop_trace.txt, one line a reference cycle). Per run:
#   lock_cycles  reference cycles from the MMD's release to the lock flag (ngspice meas on the nodes;
#                absent when the flag never rose within the run)
#   fine_end     fine code at the end of the run
#   phi_mean_ui, phi_rms_ui   phi after the lock flag (one sample a cycle)
#   mean16_max_ui             the largest |16-cycle mean of phi| after the lock flag
# A DCO edge lost by the divider model (dco_gaps, a d_cosim fault: note logic-cosim-lost-edge), an
# ngspice error or a missing figure is a failed run: BenchError. A flag that never rises is a figure.
#
# --bench (signoff command bench, no corners: no kit devices) prints, as `name = number`:
#   phases_locked            of the 16 initial DCO phases (review R1), those that lock (judge() below)
#   lock_cycles_max          the largest lock time of the 16 (only when all 16 raised the flag)
#   phi_rms_max_ui           the largest phi rms after lock of those that raised the flag
#   band_step_locked         of the two starts one band step off (fine 98 and 158: -60 and +60 MHz)
#   supply_step_recovered    1 when, after a -1.1 % DCO step (supply 0.695 -> 0.665 V) in lock, the
#                            16-cycle mean of phi is back under 0.1 UI within 200 cycles and stays there,
#                            and the fine word never reaches 0 or 255; else 0
#   supply_step_phi_peak_ui  the largest |phi| after the step
#   supply_step_recover_cycles  reference cycles from the step to the first 16-cycle window from which on
#                            every window's |mean| < 0.1 UI (printed only when that happens in the run)
#   supply_up_*              the same for a +1.1 % step (0.665 -> 0.695 V)
#   step_error_pct           a 2 UI reference step after lock against L(z) (the larger of phases 90 and
#                            270 deg), largest difference over 40 cycles in % of the step
#   devices, newton_iters, device_evals_m   the cost over all runs (no kit devices here)
# Exit 2 when any run fails to simulate; a start that does not lock only lowers a count.
import fcntl
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(HERE, "behav"))
sys.path.insert(0, HERE)
import logic  # noqa: E402
import ngrun  # noqa: E402

# The fixed list of initial DCO phases (degrees of one DCO period): 16 evenly spaced starts (review R1).
PHASES = [22.5 * k for k in range(16)]
TSTOP_US = 0.9          # run length: 24 ns of reset and hold, then 219 reference cycles. The preset
# start closes the loop after the gain unit's first round (68 cycles from the commit), so the flag comes
# near 580 ns from reset, whether the MMD is released before that round ends or after it
BUDGET_CYCLES = 120     # lock within this many reference cycles of the MMD's release
OFF_FREQ = [(90.0, 98), (270.0, 158)]   # (phase, fine preset): one band step (60 MHz) low and high
OFF_BUDGET = 200        # cycles, for the starts one band step off
OFF_TSTOP_US = 1.4
MEAN16_MAX = 0.1        # UI: the lock flag's own criterion, held after the flag
PHI_RMS_MAX = 0.15      # UI. Locked phi carries the converter's shaped error (0.71 step rms = 0.05 UI)
# and the fine word's dither; eps_acc cancelled one cycle off (z^-1) gave 0.82 UI and none at all
# 0.47 UI, while the 16-cycle mean (the lock flag) passed in both: this catches a broken cancellation.
STEP_PHASES = [90.0, 270.0]
WANT = ("t_rel_ns", "fine_end")

# Supply-step case (doc/notes/logic-supply-step.md): in lock at N = 23.75 the DCO's supply falls from
# 0.695 to 0.665 V in 2 ns; the DCO's push, 0.011/0.030 /V, makes it a -1.1 % frequency step (0.26 UI a
# reference cycle). Step at 800 ns (the lock flag rises near 580 ns), then 225 reference cycles.
SUPPLY_V = (0.695, 0.665)
SUPPLY_PUSH = 0.011 / 0.030       # 1/V
SUPPLY_T_NS = 800.0
SUPPLY_TSTOP_US = 1.7
SUPPLY_PHASE = 90.0
RECOVER_MAX = 200                 # cycles


def build():
    """make the vvp files, under a lock: signoff may start this bench at several corners at once."""
    os.makedirs(os.path.join(ROOT, "build", "cosim"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "cosim", ".make.lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "benches/cosim/Makefile")], check=True)


def work_dir(tag):
    """The run folder: $SIGNOFF_DIR/tag under signoff, else build/loop_behav/tag."""
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "loop_behav")
    work = os.path.join(base, tag)
    os.makedirs(work, exist_ok=True)
    return work


def phase_tag(phase_deg):
    return f"p{int(round(phase_deg * 10)):04d}"


# The behavioural DCO's placeholder fit (benches/behav/dco_behav.sp) and converter step (tdc_behav.sv)
F0, KBAND, KFINE, STEP = 5.9375e9, 60e6, 2e6, 12e-12
FREF, PHI_SET = 250e6, 400e-12


def channel(n):
    """Presets for channel N on the placeholder DCO: the band and fine code nearest N*f_ref (what band
    search and frequency lock would give), k_hat = step*f and phi_set = 400 ps * f in their codes."""
    f = n * FREF
    band = int(round((f - F0) / KBAND)) + 16
    fine = int(round(128 + (f - F0 - (band - 16) * KBAND) / KFINE))
    if not (0 <= band <= 31 and 0 <= fine <= 255):
        raise ngrun.BenchError(f"N = {n}: {f / 1e9:.4f} GHz is outside the placeholder DCO's range")
    nint = int(n)
    return {"band": band, "fine": fine, "integ": fine, "khat": int(round(STEP * f * 65536)),
            "nint": nint, "frac": int(round((n - nint) * (1 << 20))),
            "phiset": int(round(PHI_SET * f * 65536))}


def deck_for(phase_deg, tstop_us=TSTOP_US, fine0=None, presets=None, supply=None):
    """The deck for one start; fine0 (optional) presets the fine word and the integrator to another code
    than the DCO model's exact 128, i.e. a start with a frequency error of (fine0 - 128) * 2 MHz;
    presets (optional) replaces the deck's plusargs (e.g. channel(N)); supply (optional), a tuple
    (v0, v1, t_ns, push): the DCO's supply steps from v0 to v1 at t_ns, with push in 1/V (the fit
    holds at v0)."""
    text = open(os.path.join(ROOT, "benches/loop_behav.sp")).read()
    if fine0 is not None:
        presets = dict(presets or {}, fine=fine0, integ=fine0)
    for key, val in (presets or {}).items():
        text, n0 = re.subn(rf'"\+{key}=\d+"', f'"+{key}={val}"', text)
        if n0 != 1:
            raise ngrun.BenchError(f"benches/loop_behav.sp changed: its +{key} preset not found")
    text, n1 = re.subn(r"^\.param vdd=0\.7 phase0=\S+ tstop=\S+$",
                       f".param vdd=0.7 phase0={phase_deg:g} tstop={tstop_us:g}u", text, flags=re.M)
    text, n2 = re.subn(r"^\.include benches/behav/dco_behav\.sp$",
                       f".include {ROOT}/benches/behav/dco_behav.sp", text, flags=re.M)
    text, n3 = re.subn(r'"build/cosim/loop_behav\.vvp"',
                       f'"{ROOT}/build/cosim/loop_behav.vvp" "+trace"', text)
    n4 = 1
    if supply is not None:
        v0, v1, t_ns, push = supply
        text, n4 = re.subn(r"^\.param vdco0=\S+ vdco1=\S+ tsup=\S+ push=\S+$",
                           f".param vdco0={v0:g} vdco1={v1:g} tsup={t_ns:g}n push={push:.8g}", text,
                           flags=re.M)
    if (n1, n2, n3, n4) != (1, 1, 1, 1):
        raise ngrun.BenchError("benches/loop_behav.sp changed: its .param, .include or sim_args line not found")
    return text


def read_rows(path):
    """The logic's trace: (time ps, phi UI, fine, lock, dco_gaps) a reference cycle. A lost DCO edge is a
    failed run (d_cosim, note logic-cosim-lost-edge)."""
    rows = []
    for line in open(path):
        f = line.split()
        if len(f) != 10:
            raise ngrun.BenchError(f"{path}: unparsed trace line: {line.strip()}")
        rows.append((float(f[0]), float(f[1]), int(f[4]), int(f[5]), int(f[9])))
    if not rows:
        raise ngrun.BenchError(f"{path}: empty trace")
    if rows[-1][4] != 0:
        raise ngrun.BenchError(f"{path}: the divider model lost {rows[-1][4]} DCO edge(s) (d_cosim)")
    return rows


def simulate(text, tag, deck_name="loop_behav"):
    """Run one deck in its folder; returns (figures, trace rows, work folder). The lock flag's measure
    may fail (no flag within the run): lock_cycles and t_lock_ns are then absent."""
    work = work_dir(tag)
    trace = os.path.join(work, "loop_trace.txt")
    if os.path.exists(trace):
        os.remove(trace)
    t0 = time.monotonic()
    try:
        figs, devices, iters, _ = ngrun.run(text, work, deck_name, want=WANT, may_fail=("t_lock",))
    except ngrun.BenchError as e:
        raise ngrun.BenchError(f"run {tag}: {e}") from None
    figs.update({"newton_iters": iters, "devices": devices, "wall_s": time.monotonic() - t0,
                 "work": work})
    if ("lock_cycles" in figs) != ("t_lock_ns" in figs):
        raise ngrun.BenchError(f"run {tag}: lock_cycles and t_lock_ns not printed together")
    return figs, read_rows(trace), work


def after_lock(rows, t_lock_ps):
    """phi after the lock flag: mean, rms and the largest |16-cycle mean|."""
    after = [r[1] for r in rows if r[0] > t_lock_ps]
    if len(after) < 16:
        raise ngrun.BenchError("fewer than 16 cycles after the lock flag; lengthen the run")
    mean = sum(after) / len(after)
    rms = (sum(p * p for p in after) / len(after)) ** 0.5
    m16 = max(abs(sum(after[i:i + 16]) / 16) for i in range(len(after) - 15))
    return {"phi_mean_ui": mean, "phi_rms_ui": rms, "mean16_max_ui": m16}


def run_phase(phase_deg, tstop_us=TSTOP_US, fine0=None, n=None):
    """Run one start (channel N = 23.75, or n); returns the figures, with 'rows' the trace. Raises
    ngrun.BenchError if the run fails; a start whose flag never rises has no lock_cycles."""
    tag = (phase_tag(phase_deg) + ("" if fine0 is None else f"_f{fine0}")
           + ("" if n is None else f"_n{n:.6f}"))
    text = deck_for(phase_deg, tstop_us, fine0, None if n is None else channel(n))
    figs, rows, _ = simulate(text, tag)
    if "t_lock_ns" in figs:
        figs.update(after_lock(rows, figs["t_lock_ns"] * 1e3))
    figs.update({"phase_deg": phase_deg, "dco_gaps": rows[-1][4], "rows": rows})
    return figs


def judge(r, budget):
    """Why a start is not locked (empty: locked): the flag within budget cycles of the MMD's release,
    the flag's criterion held after it, and phi's rms after it within PHI_RMS_MAX."""
    if "lock_cycles" not in r:
        return ["no lock flag within the run"]
    why = []
    if not 0 < r["lock_cycles"] <= budget:
        why.append(f"lock flag at {r['lock_cycles']:.0f} cycles, budget {budget}")
    if r["mean16_max_ui"] >= MEAN16_MAX:
        why.append(f"16-cycle mean reached {r['mean16_max_ui']:.3f} UI after the flag")
    if r["phi_rms_ui"] >= PHI_RMS_MAX:
        why.append(f"phi rms {r['phi_rms_ui']:.3f} UI after the flag")
    return why


def deck_loop(text):
    """a, b and d of the deck's loop as the logic runs it: a from the KP register the deck writes (the
    register map's reset value where it writes none) on the placeholder DCO's K_DCO, k_hat preset exact;
    Ki/Kp and the latency read on the logic (benches/model_readings.py)."""
    import model_readings
    sys.path.insert(0, os.path.join(ROOT, "sw"))
    import regmap
    resets = {r["name"]: regmap.reset_word(r) for r in regmap.load()["reg"]}
    m = re.findall(r'"\+kp=(\d+)"', text)
    if len(m) > 1:
        raise ngrun.BenchError(f"the deck writes +kp {len(m)} times")
    code = int(m[0]) if m else resets.get("KP")
    if code is None:
        raise ngrun.BenchError("the deck writes no +kp and rtl/regmap.toml has no KP reset")
    a = code / 256 * KFINE / FREF                         # Q8.8, fine LSB per UI, times K_DCO / f_ref
    try:
        r = model_readings.latency()
    except (model_readings.ReadingError, logic.BenchError) as e:
        raise ngrun.BenchError(f"the logic's latency: {e}")
    return a, a * r.b / r.a, r.d


def run_step(phase_deg=90.0, step_ps=337, step_cycle=200, n=40, tstop_us=1.1):
    """Reference phase step (later by step_ps, applied at ref edge step_cycle, well after lock): the
    measured phi after the step, over the step, against L(z)'s step_error (benches/behav/loop_lz.py) at
    the deck's gains and the latency read on the logic.
    Returns the figures, with step_error_pct = max |measured - model| over n cycles, in % of the step
    (absent, with 'why', when the loop had not raised its lock flag before the step)."""
    import loop_lz
    if step_ps <= 0:
        raise ngrun.BenchError("the bench's reference step delays ref: give a positive step")
    text = deck_for(phase_deg, tstop_us)
    text, ns = re.subn(r'"\+phiset=(\d+)"', rf'"+phiset=\1" "+pstep={step_ps}" "+pstepcyc={step_cycle}"', text)
    if ns != 1:
        raise ngrun.BenchError("benches/loop_behav.sp changed: its +phiset preset not found")
    figs, rows, work = simulate(text, f"step_{phase_tag(phase_deg)}", "loop_step")
    phi = [r[1] for r in rows]
    t_step = 2000.0 + (step_cycle - 1) * 4000.0          # ps: ref edges at 2 ns + 4 ns k
    s_ui = step_ps * F0 * 1e-12
    out = {"step_ui": s_ui, "dco_gaps": rows[-1][4], "newton_iters": figs["newton_iters"],
           "devices": figs["devices"], "wall_s": figs["wall_s"]}
    if "t_lock_ns" not in figs or figs["t_lock_ns"] * 1e3 > t_step:
        return dict(out, why="no lock flag before the reference step")
    k_first = next(i for i, r in enumerate(rows) if r[0] > t_step)
    pre = phi[k_first - 20:k_first]
    base = sum(pre) / len(pre)
    # the first sample that carries the step: phi drops by more than half of it
    k0 = next((i for i in range(k_first, min(k_first + 4, len(phi))) if phi[i] - base < -0.5 * s_ui), None)
    if k0 is None or k0 + n > len(phi):
        raise ngrun.BenchError(f"{work}: the step was not seen in phi, or the run is too short")
    meas = [(p - base) / s_ui for p in phi[k0:k0 + n]]
    a, b, d = deck_loop(text)
    model = loop_lz.step_error(n, a, b, d)
    err = max(abs(m - mo) for m, mo in zip(meas, model))
    return dict(out, step_error_pct=100 * err, delay_cycles=k0 - k_first, meas=meas, model=list(model),
                a=a, b=b, d=d)


def run_supply(up=False, phase_deg=SUPPLY_PHASE):
    """The supply-step case: locked at N = 23.75, the DCO's supply steps 0.695 -> 0.665 V (up: the
    reverse) at SUPPLY_T_NS, a -1.1 % (+1.1 %) frequency step. Figures: phi_peak_ui (largest |phi|
    from the step on), recover_cycles (cycles from the step to the first 16-cycle window from which on
    every window's |mean| < 0.1 UI; absent if that never happens in the run), fine_min and fine_max
    from the step on, recovered (1/0), and 'why' when not recovered."""
    v0, v1 = SUPPLY_V[::-1] if up else SUPPLY_V
    text = deck_for(phase_deg, SUPPLY_TSTOP_US, supply=(v0, v1, SUPPLY_T_NS, SUPPLY_PUSH))
    figs, rows, work = simulate(text, "supply_up" if up else "supply_dn")
    t_step = SUPPLY_T_NS * 1e3
    out = {"newton_iters": figs["newton_iters"], "devices": figs["devices"], "wall_s": figs["wall_s"],
           "rows": rows, "t_rel_ns": figs["t_rel_ns"]}
    if "t_lock_ns" not in figs or figs["t_lock_ns"] * 1e3 > t_step:
        return dict(out, recovered=0, why="no lock flag before the supply step")
    k0 = next(i for i, r in enumerate(rows) if r[0] > t_step)       # first reference edge after it
    phi = [r[1] for r in rows]
    fine = [r[2] for r in rows[k0:]]
    out.update({"t_lock_ns": figs["t_lock_ns"], "k_step": k0,
                "phi_peak_ui": max(abs(p) for p in phi[k0:]), "fine_min": min(fine), "fine_max": max(fine),
                "cycles_after": len(rows) - k0})
    if out["cycles_after"] < RECOVER_MAX + 16:
        raise ngrun.BenchError(f"{work}: only {out['cycles_after']} cycles after the supply step")
    # |16-cycle mean| of the window ending at each cycle k >= k0; recovery: 1 + the last k above 0.1 UI
    bad = [k - k0 for k in range(k0, len(phi)) if abs(sum(phi[k - 15:k + 1]) / 16) >= MEAN16_MAX]
    why = []
    if bad and bad[-1] == len(phi) - 1 - k0:
        why.append("16-cycle mean still at or above 0.1 UI at the end of the run")
    else:
        out["recover_cycles"] = bad[-1] + 1 if bad else 0
        if out["recover_cycles"] > RECOVER_MAX:
            why.append(f"recovered after {out['recover_cycles']} cycles, over {RECOVER_MAX}")
    if out["fine_min"] <= 0 or out["fine_max"] >= 255:
        why.append(f"fine word reached an end ({out['fine_min']} to {out['fine_max']})")
    out["recovered"] = 0 if why else 1
    if why:
        out["why"] = "; ".join(why)
    return out


def bench():
    """The sign-off command bench (module docstring). Exit 0 once every run simulated, else 2."""
    build()
    cost = ngrun.Cost()
    notes = []
    out = []               # figures, printed once every run has simulated

    def ran(r):
        cost.add(r["devices"], r["newton_iters"])
        return r

    # 16 initial phases
    res = [ran(run_phase(ph)) for ph in PHASES]
    for ph, r in zip(PHASES, res):
        why = judge(r, BUDGET_CYCLES)
        if why:
            notes.append(f"phase {ph:g} deg not locked: {'; '.join(why)}")
    out.append(f"phases_locked = {sum(1 for r in res if not judge(r, BUDGET_CYCLES))}")
    if all("lock_cycles" in r for r in res):
        out.append(f"lock_cycles_max = {max(r['lock_cycles'] for r in res):.0f}")
    rms = [r["phi_rms_ui"] for r in res if "phi_rms_ui" in r]
    if rms:
        out.append(f"phi_rms_max_ui = {max(rms):.4f}")

    # one band step off
    off = [ran(run_phase(ph, tstop_us=OFF_TSTOP_US, fine0=f0)) for ph, f0 in OFF_FREQ]
    for (ph, f0), r in zip(OFF_FREQ, off):
        why = judge(r, OFF_BUDGET)
        if why:
            notes.append(f"phase {ph:g} deg, fine preset {f0}: not locked: {'; '.join(why)}")
    out.append(f"band_step_locked = {sum(1 for r in off if not judge(r, OFF_BUDGET))}")

    # supply step, down (the case) and up
    for up, name in ((False, "supply_step"), (True, "supply_up")):
        s = ran(run_supply(up))
        out.append(f"{name}_recovered = {s['recovered']}")
        if "phi_peak_ui" in s:
            out.append(f"{name}_phi_peak_ui = {s['phi_peak_ui']:.3f}")
        if "recover_cycles" in s:
            out.append(f"{name}_recover_cycles = {s['recover_cycles']}")
        if "why" in s:
            notes.append(f"{name}: not recovered: {s['why']}")

    # reference phase step against L(z)
    errs = []
    for ph in STEP_PHASES:
        st = ran(run_step(ph))
        if "step_error_pct" in st:
            errs.append(st["step_error_pct"])
        else:
            notes.append(f"phase step at {ph:g} deg: {st['why']}")
    if len(errs) == len(STEP_PHASES):
        out.append(f"step_error_pct = {max(errs):.2f}")

    print("\n".join(out))
    cost.report()          # devices: the kit's (BSIM-CMG) devices, none in this behavioural deck
    for n in notes:
        print(f"note: {n}", file=sys.stderr)
    return 0


def main(argv):
    if argv == ["--bench"]:
        try:
            return bench()
        except ngrun.BenchError as e:
            print(f"bench error: {e}", file=sys.stderr)
            return 2
    phases = [float(a) for a in argv] or PHASES
    build()
    bad = []
    cost = ngrun.Cost()
    wall = 0.0
    for ph in phases:
        try:
            f = run_phase(ph)
        except ngrun.BenchError as e:
            print(f"bench error: {e}", file=sys.stderr)
            bad.append(ph)
            continue
        tag = phase_tag(ph)
        cost.add(f["devices"], f["newton_iters"])
        wall += f["wall_s"]
        for k in ("lock_cycles", "fine_end", "phi_mean_ui", "phi_rms_ui", "mean16_max_ui", "dco_gaps",
                  "newton_iters", "wall_s"):
            if k in f:
                print(f"{tag}.{k} = {f[k]:.6g}")
        if judge(f, BUDGET_CYCLES):
            bad.append(ph)
    cost.report()
    print(f"wall_s = {wall:.1f}")
    if bad:
        print(f"bench error: not locked within {BUDGET_CYCLES} cycles at phases {bad}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
