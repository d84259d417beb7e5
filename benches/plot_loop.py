#-------------------------------------------------------------------------------
# plot_loop.py  Transistor loop's response to its phase offset
#-------------------------------------------------------------------------------
"""python3 benches/plot_loop.py RUN_DIR [OUT.png]

RUN_DIR: a loop or lock bench run folder (build/signoff/conrill.sim.loop/spec/loop/tt_wire_1.0 after
`make loop`). Reads tran/response.txt there (written by benches/lib/tworun.py) and writes OUT.png
(default doc/plots/loop_lock_tt.png, generated: rerun this to remake it): the physical phase psi from
the measured ref to div_rt interval, L(z)'s prediction, and phi as the logic read it, a sample a
reference cycle, the close at k = 0.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402
import tworun  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    out = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/loop_lock_tt.png"
    try:
        rows = tworun.read_response(os.path.join(sys.argv[1], "tran", tworun.RESPONSE))
    except ngrun.BenchError as e:
        sys.exit(str(e))
    k = [r[0] for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(k, [r[2] for r in rows], "o-", ms=4, lw=1, label="psi, measured interval (transistors)")
    ax.plot(k, [r[3] for r in rows], "s--", ms=3, lw=1, label="psi, L(z) from the offset")
    ax.plot(k, [r[1] for r in rows], "x:", ms=4, lw=0.8, label="phi, the logic's word")
    ax.axvline(-0.5, color="k", lw=0.8)
    ax.annotate("loop closed", (-0.5, ax.get_ylim()[1]), xytext=(4, -12), textcoords="offset points",
                fontsize=8)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("phase (UI)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.suptitle("Conrill transistor loop, N = 23.75 (5.9375 GHz), tt, wire = 1: two-run form", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
