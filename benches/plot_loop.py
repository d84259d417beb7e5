#-------------------------------------------------------------------------------
# plot_loop.py  Lock transient of the transistor loop
#-------------------------------------------------------------------------------
"""python3 benches/plot_loop.py RUN_DIR [OUT.png]

RUN_DIR: a loop bench run folder (build/signoff/conrill.sim.loop/spec/loop/tt_wire_1.0 after `make loop`).
Reads the logic's trace there and writes OUT.png (default doc/plots/loop_lock_tt.png, generated: rerun
this to remake it): phi and the fine word against time, the lock flag's rise and the power window.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import loop  # noqa: E402
import ngrun  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    out = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/loop_lock_tt.png"
    try:
        rows = loop.read_trace(os.path.join(sys.argv[1], loop.TRACE))
    except ngrun.BenchError as e:
        sys.exit(str(e))
    t = [r[0] * 1e9 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    a1.plot(t, [r[1] for r in rows], lw=0.8)
    a1.set_ylabel("phi (UI)")
    a1.set_ylim(-1, 3)
    a1.grid(alpha=0.3)
    a2.plot(t, [r[4] for r in rows], lw=0.8, color="C1")
    a2.set_ylabel("fine word")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    locks = [x for x, r in zip(t, rows) if r[5]]
    if locks:
        t_a = locks[0] + loop.T_REF * 1e9
        for a in (a1, a2):
            a.axvline(locks[0], color="k", ls="--", lw=0.8)
            a.axvspan(t_a, t_a + loop.W * loop.T_REF * 1e9, color="0.85", lw=0)
        a1.annotate("lock flag", (locks[0], 2.5), xytext=(-52, 0), textcoords="offset points", fontsize=8)
        a1.annotate("power window", (t_a, 2.5), xytext=(4, 0), textcoords="offset points", fontsize=8)
    fig.suptitle("Conrill transistor loop, N = 23.75 (5.9375 GHz), tt, wire = 1", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
