"""Plot the lock transient of the whole transistor loop from a loop bench run folder.

    python3 benches/plot_loop.py RUN_DIR [OUT.png]

RUN_DIR is a loop bench run folder (build/signoff/conrill.sim.loop/spec/loop/tt_wire_1.0 after
`make loop`), holding cosim_trace.txt, the logic's trace (one line a reference cycle: time in ps, phi in UI,
converter word y, sat, fine word, lock). Writes OUT.png (default doc/plots/loop_lock_tt.png): phi and the
fine word against time, with the lock flag's rise marked. The PNG is generated: rerun this to remake it.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    path = os.path.join(sys.argv[1], "cosim_trace.txt")
    out = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/loop_lock_tt.png"
    rows = []
    for line in open(path):
        f = line.split()
        if len(f) != 6:
            sys.exit(f"{path}: unparsed line: {line.strip()}")
        rows.append((float(f[0]) * 1e-3, float(f[1]), int(f[4]), int(f[5])))
    if not rows:
        sys.exit(f"{path}: empty trace")
    t = [r[0] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    a1.plot(t, [r[1] for r in rows], lw=0.8)
    a1.set_ylabel("phi (UI)")
    a1.set_ylim(-1, 3)
    a1.grid(alpha=0.3)
    a2.plot(t, [r[2] for r in rows], lw=0.8, color="C1")
    a2.set_ylabel("fine word")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    locks = [r[0] for r in rows if r[3]]
    if locks:
        for a in (a1, a2):
            a.axvline(locks[0], color="k", ls="--", lw=0.8)
        a1.annotate("lock flag", (locks[0], 2.5), xytext=(4, 0), textcoords="offset points", fontsize=8)
    fig.suptitle("Conrill transistor loop, N = 23.75 (5.9375 GHz), tt, wire = 1", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
