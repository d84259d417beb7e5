#-------------------------------------------------------------------------------
# plot_loop_behav.py  Plots of the behavioural loop transients
#-------------------------------------------------------------------------------
#     python3 benches/behav/plot_loop_behav.py [supply]
#
# Runs three starts through benches/loop_behav.py (phase 90 deg at the exact fine code 128; phase 90 deg
# at fine 98, 60 MHz low; phase 270 deg at fine 158, 60 MHz high) and one 2 UI reference step, then
# plots phi and the fine word against reference cycles from the MMD's release, and the step against
# L(z). The figure's title names the runs.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import loop_behav  # noqa: E402

OUT = os.path.join(ROOT, "doc", "notes", "logic-lock-transient.png")
OUT_SUPPLY = os.path.join(ROOT, "doc", "notes", "logic-supply-step.png")
STARTS = [(90.0, None, "exact start (fine 128)"), (90.0, 98, "fine 98: -60 MHz"),
          (270.0, 158, "fine 158: +60 MHz")]


def main():
    loop_behav.build()
    fig, ax = plt.subplots(3, 1, figsize=(7.0, 7.5))
    for phase, fine0, label in STARTS:
        r = loop_behav.run_phase(phase, tstop_us=1.0, fine0=fine0)
        rows = r["rows"]            # (time ps, phi UI, fine, lock, dco gaps) a reference cycle
        t_rel = r["t_rel_ns"] * 1e3
        cyc = [(x[0] - t_rel) / 4000.0 for x in rows]
        flag = f"lock flag at {r['lock_cycles']:.0f} cycles" if "lock_cycles" in r else "no lock flag"
        ax[0].plot(cyc, [x[1] for x in rows], lw=0.8, label=f"{label}, {flag}")
        ax[1].plot(cyc, [x[2] for x in rows], lw=0.8, label=label)
    ax[0].set_ylabel("phi (UI)")
    ax[0].set_ylim(-3, 3)
    ax[0].legend(fontsize=7)
    ax[1].set_ylabel("fine code")
    ax[1].set_xlabel("reference cycles from MMD release")
    for a in ax[:2]:
        a.set_xlim(-5, 200)
        a.grid(alpha=0.3)
    st = loop_behav.run_step(90.0)
    ax[2].plot(st["meas"], "o-", ms=3, lw=0.8, label="behavioural loop (RTL through d_cosim)")
    ax[2].plot(st["model"], "s--", ms=3, lw=0.8, label="L(z), 0.9-cycle latency")
    ax[2].set_xlabel("reference cycles after a 2 UI reference step")
    ax[2].set_ylabel("phi / step")
    ax[2].set_title(f"largest difference {st['step_error_pct']:.1f} % of the step", fontsize=8)
    ax[2].legend(fontsize=7)
    ax[2].grid(alpha=0.3)
    fig.suptitle("Behavioural loop, N = 23.75, 12 ps converter, K_DCO 2 MHz/LSB, Kp 20, Ki 0.6\n"
                 "run: benches/behav/plot_loop_behav.py (benches/loop_behav.sp, ngspice d_cosim + Icarus)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT, dpi=90)
    print(f"wrote {OUT}")


def supply():
    """The two supply-step runs of the bench (loop_behav.run_supply): phi, its 16-cycle mean and the fine
    word against reference cycles from the step."""
    loop_behav.build()
    fig, ax = plt.subplots(2, 1, figsize=(7.0, 5.5), sharex=True)
    for up, label in ((False, "0.695 -> 0.665 V: DCO -1.1 %"), (True, "0.665 -> 0.695 V: DCO +1.1 %")):
        s = loop_behav.run_supply(up)
        rows, k0 = s["rows"], s["k_step"]
        phi = [x[1] for x in rows]
        cyc = list(range(-k0, len(rows) - k0))
        m16 = [sum(phi[k - 15:k + 1]) / 16 if k >= 15 else float("nan") for k in range(len(phi))]
        rec = (f"16-cycle mean under 0.1 UI from {s['recover_cycles']} cycles" if "recover_cycles" in s
               else "not recovered in the run")
        line, = ax[0].plot(cyc, phi, lw=0.6, label=f"{label}: peak |phi| {s['phi_peak_ui']:.2f} UI, {rec}")
        ax[0].plot(cyc, m16, lw=1.4, color=line.get_color(), alpha=0.6)
        ax[1].plot(cyc, [x[2] for x in rows], lw=0.8, color=line.get_color(), label=label)
    for y in (-0.1, 0.1):
        ax[0].axhline(y, color="k", lw=0.5, ls=":")
    ax[0].set_ylabel("phi (UI); thick: 16-cycle mean")
    ax[0].set_ylim(-2, 2)
    ax[0].legend(fontsize=7)
    ax[1].set_ylabel("fine code")
    ax[1].set_xlabel(f"reference cycles from the supply step (at {loop_behav.SUPPLY_T_NS:.0f} ns, 2 ns ramp)")
    ax[1].set_xlim(-20, 225)
    for a in ax:
        a.grid(alpha=0.3)
    fig.suptitle("Behavioural loop, N = 23.75, locked; DCO supply step with push 0.367 /V (Kp 20, Ki 0.6)\n"
                 "run: benches/behav/plot_loop_behav.py supply (loop_behav.run_supply, ngspice d_cosim + Icarus)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT_SUPPLY, dpi=90)
    print(f"wrote {OUT_SUPPLY}")


if __name__ == "__main__":
    if sys.argv[1:] == ["supply"]:
        supply()
    else:
        main()
