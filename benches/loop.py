"""Bench `loop`: the whole Conrill loop in transistors on the 5.9375 GHz channel (N = 23.75).

Run by signoff (command bench, every leaf cell in `cell`), once for each corner and wire load, from the
project's root. Two steps, each a plain ngspice deck written into $SIGNOFF_DIR:

1. dco: the DCO alone at this corner (codes stepped in one transient): every band at fine code 128, then
   the band whose code-128 frequency is nearest the channel at fine codes 96, 128 and 160. From these:
   the band, the fine word that puts the DCO on the channel, and K_DCO (Hz per fine LSB) at that point.
   The loop's Kp and Ki follow from the measured K_DCO (benches/behav/loop_lz.py, the arithmetic of
   doc/notes/logic-loop-gains.md); the PI's integrator starts at that fine word (review R11: the loop
   run starts from the state the model predicts, here measured directly).
2. loop: analog/conrill_analog.sp (ref_buf, dco, div, tdc, out_buf, all transistors) with the logic
   (rtl/, through d_cosim and Icarus: build/cosim/conrill_cosim.vvp) closing the loop, a 0.3 Vpp 250 MHz
   sine on the reference pad, 0.5 pF on the clock output. The DCO is enabled at a random instant within
   one reference period (seed below), so its phase against the reference is random; the logic's reset is
   released at T_RST and the MMD is released aligned to the reference by the divider (review R1).

Printed (each from this run; a failed measure, an ngspice error or a missing figure stops the bench):
  locked        1 when the lock flag rose and stayed high to the end of the run, else 0
  lock_ns       lock flag's rise after the MMD's release, ns
  power_mw      vdd x mean supply current of every transistor block and the load over the run's last
                100 ns (the lock flag high throughout them), mW
  band, fine0, kdco_mhz_per_lsb, f_fine128_ghz    the DCO step's findings at this corner
  fine_end      the fine word at the end of the run
  phi_mean_ui, phi_rms_ui   phi as the PI uses it (the logic's trace) over the power window, UI
  devices, newton_iters, device_evals_m           the cost of both runs (review R11)
"""
import math
import os
import random
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches", "behav"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402
import loop_lz  # noqa: E402
import dco as dcobench  # noqa: E402

F_REF = 250e6
N_INT, FRAC = 23, 0.75                 # the 5.9375 GHz channel
F_CH = (N_INT + FRAC) * F_REF
PHI_SET_S = 400e-12                    # architecture: the interval ref -> div_rt held in lock
# Converter step preset into k_hat (the LMS that learns it comes later): the tdc bench's step at tt,
# wire = 1 (doc/notes/tdc-design.md names the run). Only the cancellation of eps_acc uses it.
TDC_STEP_TT_S = 9.3e-12
SEED = 20261220                        # named seed of the random initial phase ("loop-seed-1")
T_RST = 16e-9                          # logic reset released (DCO within 0.1 % of f 11 ns after power-up)
T_STOP = 0.4e-6                        # <= 0.5 us simulated (architecture, simulation cost)
T_AVG = 100e-9                         # power window at the end of the run
MAXSTEP = 2.5e-12                      # 1/67 of the DCO period at 5.94 GHz
NBANDS = 32
EDGE = 10e-12


def dco_run(work, vdd, cost):
    """Step 1: band and fine word for the channel, and K_DCO, at this corner. The DCO runs exactly as
    its own bench runs it (benches/dco.py's deck writer: power-up from 0 V, warm-up, load)."""
    speed = dcobench.SPEED.get(ngrun.env("SIGNOFF_CORNER"), 0.8)
    # pass 1: every band at fine code 128
    segs, t_end = dcobench.schedule([(b, 128) for b in range(NBANDS)], dcobench.NCYC,
                                    dcobench.WARM_SWEEP, speed)
    fmax = max(dcobench.f_guess_ghz(b, 128) for b in range(NBANDS)) * 1.1e9 * speed
    text, names = dcobench.deck(segs, vdd, dcobench.NCYC, tran_end=t_end + dcobench.TAIL,
                                maxstep=1 / (50 * fmax))
    figs, dev, it, _ = ngrun.run(text, work, "dco_bands", want=names)
    cost.add(dev, it)
    dcobench.check_windows(segs, names, figs)
    f128 = [dcobench.NCYC / figs[n] for n in names]
    for b in range(NBANDS - 1):
        if not f128[b + 1] > f128[b]:
            raise ngrun.BenchError(f"DCO band code not monotonic at {b} -> {b + 1}")
    band = min(range(NBANDS), key=lambda b: abs(f128[b] - F_CH))
    # pass 2: that band at fine codes 96, 128 and 160, more periods each
    codes = [96, 128, 160]
    segs2, t_end2 = dcobench.schedule([(band, c) for c in codes], dcobench.NCYC_DETAIL,
                                      dcobench.WARM_DETAIL, speed)
    text2, names2 = dcobench.deck(segs2, vdd, dcobench.NCYC_DETAIL, tran_end=t_end2 + dcobench.TAIL,
                                  maxstep=1 / (50 * fmax))
    figs2, dev2, it2, _ = ngrun.run(text2, work, "dco_fine", want=names2)
    cost.add(dev2, it2)
    dcobench.check_windows(segs2, names2, figs2)
    fk = {c: dcobench.NCYC_DETAIL / figs2[n] for c, n in zip(codes, names2)}
    kdco = (fk[160] - fk[96]) / 64.0
    if not kdco > 0:
        raise ngrun.BenchError(f"fine code does not raise the frequency at band {band}")
    fine0 = 128 + (F_CH - fk[128]) / kdco
    if not 16 <= fine0 <= 239:
        raise ngrun.BenchError(f"band {band} reaches {F_CH / 1e9:.4f} GHz only at fine code {fine0:.0f}")
    return band, int(round(fine0)), kdco, fk[128]


def q(x, frac_bits):
    return int(round(x * (1 << frac_bits)))


def loop_run(work, vdd, band, fine0, kdco, cost):
    """Step 2: the whole transistor loop with the logic through d_cosim."""
    vvp = os.path.join(ROOT, "build", "cosim", "conrill_cosim.vvp")
    subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "benches/cosim/Makefile"), vvp],
                   check=True, stdout=sys.stderr)
    if not os.path.isfile(vvp):
        raise ngrun.BenchError(f"{vvp} was not built")
    kp, ki = loop_lz.gains_q88(kdco)
    khat = q(TDC_STEP_TT_S * F_CH, 16)
    phiset = q(PHI_SET_S * F_CH, 16)
    rng = random.Random(SEED)
    t_en = 1e-9 + rng.random() * (1.0 / F_REF)          # the DCO starts at a random reference phase
    args = [vvp, f"+band={band}", f"+fine={fine0}", f"+integ={fine0}", f"+khat={khat}", f"+kp={kp}",
            f"+ki={ki}", f"+nint={N_INT}", f"+frac={q(FRAC, 20)}", f"+phiset={phiset}", "+trace"]
    sim_args = " ".join(f'"{a}"' for a in args)
    # d_cosim's input list: din = {rst_n, ckl, raw[20:0]} then dq = q[9:0], most significant bit first;
    # raw = {p2[4:0], c2[3:0] (no stage-2 counter: zero), p1[4:0], c1[5:0], sgn}
    words = ([f"p2_{k}" for k in range(4, -1, -1)] + [f"p1_{k}" for k in range(4, -1, -1)]
             + [f"c1_{k}" for k in range(5, -1, -1)] + ["sgn"] + [f"q{k}" for k in range(9, -1, -1)])
    ana_in = ["rst_n", "ref", "zero"] + words
    dig_in = [n + "_d" for n in ana_in]
    raw_d = dig_in[3:8] + ["zero_d"] * 4 + dig_in[8:]
    logic_in = ["rst_n_d", "ckl_d"] + raw_d
    outs = (["lock", "out_en", "cnt_en", "cal", "mmd_rst"] + [f"r{k}" for k in range(4, -1, -1)]
            + [f"f{k}" for k in range(7, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)])
    outs_d = [n + "_d" for n in outs]
    lines = [
        "* Conrill loop bench, step 2: the whole transistor loop, N = 23.75, logic through d_cosim",
        ngrun.header_includes(),
        f".include {ROOT}/analog/conrill_analog.sp",
        f"Vdd vdd 0 PWL(0 0 {dcobench.RAMP:.3e} {vdd:.4f})",
        "Vzero zero 0 0",
        "* reference pad: 0.3 Vpp 250 MHz sine (the buffer's worst input)",
        f"Vref ref_in 0 sin(0.35 0.15 {F_REF:.6g} 0 0 0)",
        f"Ven en_dco 0 PWL(0 0 {t_en:.6e} 0 {t_en + EDGE:.6e} {{vdd}})",
        f"Vrst rst_n 0 PWL(0 0 {T_RST:.6e} 0 {T_RST + EDGE:.6e} {{vdd}})",
        "Xa ref_in ckout en_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 r3 r4 mmd_rst cnt_en",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 cal sgn c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 p1_0 p1_1 p1_2 p1_3 p1_4",
        "+ p2_0 p2_1 p2_2 p2_3 p2_4 out_en ref vdd 0 conrill_analog",
        "Cload ckout 0 '0.5p*cscale'",
        "* the logic: ckl = ref inverted (the logic's clock inverter); words in through bridges at vdd/2",
        f"aain [{' '.join(ana_in)}]",
        f"+ [{' '.join(dig_in)}] bin",
        f".model bin adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
        "ackl ref_d ckl_d inv",
        ".model inv d_inverter rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [{' '.join(logic_in)}]",
        f"+ [{' '.join(outs_d)}] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=20e-12 sim_args=[{sim_args}]",
        f"aaout [{' '.join(outs_d)}]",
        f"+ [{' '.join(outs)}] bout",
        f".model bout dac_bridge out_low=0 out_high={vdd:.4f} t_rise=10e-12 t_fall=10e-12",
        "* a power-up (uic, vdd ramped from 0 V as in the dco bench): the converter's held rings and the",
        "* DCO's bias loop give the operating point no unique solution (doc/notes/loop-operating-point.md);",
        "* the held rings and the reference buffer's self-bias start from .ic where they settle",
        f".ic v(xa.xref.a)={0.47 * vdd:.4f} v(xa.xref.b)={0.47 * vdd:.4f} v(ref_in)={0.5 * vdd:.4f}",
    ] + [f".ic v(xa.xtdc.{g}.n0)=0 v(xa.xtdc.{g}.n1)={vdd:.4f} v(xa.xtdc.{g}.n2)=0 "
         f"v(xa.xtdc.{g}.n3)={vdd:.4f} v(xa.xtdc.{g}.n4)={vdd / 2:.4f}" for g in ("xgro1", "xgro2")] + [
        ".option method=trap rshunt=1e12",
        f".tran {MAXSTEP:.3e} {T_STOP:.6e} 0 {MAXSTEP:.3e} uic",
        ".control",
        "save lock mmd_rst f0 f1 f2 f3 f4 f5 f6 f7 i(Vdd)",
        "run",
        "meas tran t_rel when v(mmd_rst)={vdd/2} fall=1",
        "meas tran lockmax max v(lock)",
        "let t_lock_ns = -1",
        "if lockmax > {vdd/2}",
        "  meas tran t_lock when v(lock)={vdd/2} rise=1",
        "  let t_lock_ns = t_lock*1e9",
        "end",
        f"meas tran idd avg i(Vdd) from={T_STOP - T_AVG:.6e} to={T_STOP:.6e}",
        f"meas tran lockmin min v(lock) from={T_STOP - T_AVG:.6e} to={T_STOP:.6e}",
        "let t_rel_ns = t_rel*1e9",
        "let pw_mw = -idd*{vdd}*1e3",
        "let lock_low = lockmin",
        "let n = length(time) - 1",
        "let fine_end = 0",
        "let k = 0",
        "foreach b f0 f1 f2 f3 f4 f5 f6 f7",
        "  let fine_end = fine_end + (2^k)*(v($b)[n] gt {vdd/2})",
        "  let k = k + 1",
        "end",
        "print t_rel_ns t_lock_ns pw_mw lock_low fine_end",
        ".endc",
        ".end",
    ]
    # the control section takes numbers, not parameter expressions
    text = "\n".join(lines).replace("={vdd/2}", f"={vdd / 2:.4f}").replace("*{vdd}*", f"*{vdd:.4f}*")
    text = text.replace(" {vdd/2}", f" {vdd / 2:.4f}") + "\n"
    figs, dev, it, _ = ngrun.run(text, work, "loop", want=["t_rel_ns", "t_lock_ns", "pw_mw", "lock_low", "fine_end"])
    cost.add(dev, it)
    return figs


def read_trace(work, t_from):
    """phi after t_from (s), from the logic's trace (one line a reference cycle)."""
    path = os.path.join(work, "cosim_trace.txt")
    if not os.path.isfile(path):
        raise ngrun.BenchError(f"{path}: the logic wrote no trace")
    phis = []
    for line in open(path):
        f = line.split()
        if len(f) != 6:
            raise ngrun.BenchError(f"{path}: unparsed trace line: {line.strip()}")
        if float(f[0]) * 1e-12 >= t_from:
            phis.append(float(f[1]))
    if len(phis) < 16:
        raise ngrun.BenchError(f"{path}: fewer than 16 cycles after {t_from * 1e9:.0f} ns")
    mean = sum(phis) / len(phis)
    rms = math.sqrt(sum(p * p for p in phis) / len(phis))
    return mean, rms


def main():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        band, fine0, kdco, f128 = dco_run(work, vdd, cost)
        figs = loop_run(work, vdd, band, fine0, kdco, cost)
        phi_mean, phi_rms = read_trace(work, T_STOP - T_AVG)
    except (ngrun.BenchError, subprocess.CalledProcessError) as e:
        ngrun.fail(str(e))
    rose = figs["t_lock_ns"] > 0
    locked = rose and figs["lock_low"] > vdd / 2 and figs["t_lock_ns"] * 1e-9 < T_STOP - T_AVG
    print(f"band = {band}")
    print(f"fine0 = {fine0}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"f_fine128_ghz = {f128 / 1e9:.4f}")
    print(f"locked = {1 if locked else 0}")
    if rose:
        print(f"lock_ns = {figs['t_lock_ns'] - figs['t_rel_ns']:.2f}")
    print(f"power_mw = {figs['pw_mw']:.3f}")
    print(f"fine_end = {int(figs['fine_end'])}")
    print(f"phi_mean_ui = {phi_mean:.4f}")
    print(f"phi_rms_ui = {phi_rms:.4f}")
    cost.report()


if __name__ == "__main__":
    main()
