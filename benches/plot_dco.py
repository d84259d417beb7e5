#-------------------------------------------------------------------------------
# plot_dco.py  Plot of the DCO's tuning curves
#-------------------------------------------------------------------------------
"""Plot the DCO's tuning curves (doc/plots/dco_tuning.png) from the tables the dco bench wrote.

Usage (from the project's root, after `signoff sim signoff/conrill.toml dco --corner C --at wire=1` for
the corners wanted; each run leaves build/signoff/conrill.sim.dco/spec/dco/<corner>_wire_1.0/dco_tuning.csv):

    python3 benches/plot_dco.py [RUN_DIR ...]
    python3 benches/plot_dco.py --dnl RUN_DIR "TITLE"

Each band is drawn as a bar from fine code 0 to fine code 255 at its band code, one colour a corner,
with the 4.0 to 6.0 GHz output range shaded. The title names the runs that made the figure: $PLOT_RUN
if set.
With --dnl, the fine steps of every draw in a dnl bench run (its dnl_steps.csv) go to
doc/plots/dco_dnl_mismatch.png, with the band that DNL <= 1 LSB allows shaded; TITLE names the run.
"""
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    rows = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            rows[(int(r["band"]), int(r["code"]))] = float(r["ghz"])
    return rows


def plot_dnl(run_dir, title):
    path = os.path.join(run_dir, "dnl_steps.csv")
    if not os.path.isfile(path):
        sys.exit(f"plot_dco: {path} not found; run the dnl bench first")
    draws = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            draws.setdefault(r["draw"], []).append((int(r["code"]), float(r["step_lsb"])))
    if not draws:
        sys.exit(f"plot_dco: {path} holds no steps")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.axhspan(0.0, 2.0, color="0.9", zorder=0)
    for name, steps in draws.items():
        steps.sort()
        ax.plot([c + 0.5 for c, _ in steps], [v for _, v in steps], lw=0.8, marker=".", ms=3, alpha=0.7)
    ax.axhline(1.0, color="k", lw=0.8)
    ax.set_xlabel("fine code step k -> k+1")
    ax.set_ylabel("step, LSB (shaded: DNL <= 1 LSB)")
    ax.grid(alpha=0.3)
    ax.set_title(title, fontsize=9)
    os.makedirs("doc/plots", exist_ok=True)
    fig.tight_layout()
    fig.savefig("doc/plots/dco_dnl_mismatch.png")
    print(f"wrote doc/plots/dco_dnl_mismatch.png from {len(draws)} draws in {run_dir}")


def main():
    if sys.argv[1:2] == ["--dnl"]:
        if len(sys.argv) != 4:
            sys.exit("usage: plot_dco.py --dnl RUN_DIR TITLE")
        plot_dnl(sys.argv[2], sys.argv[3])
        return
    dirs = sys.argv[1:] or sorted(glob.glob("build/signoff/conrill.sim.dco/spec/dco/*_wire_*"))
    runs = [(os.path.basename(d.rstrip("/")), load(os.path.join(d, "dco_tuning.csv"))) for d in dirs
            if os.path.isfile(os.path.join(d, "dco_tuning.csv"))]
    if not runs:
        sys.exit("plot_dco: no dco_tuning.csv found; run the dco bench first")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.axhspan(4.0, 6.0, color="0.9", zorder=0)
    colours = {"tt": "tab:green", "ss_hot": "tab:blue", "ff_cold": "tab:red"}
    width = 0.8 / len(runs)
    for i, (name, f) in enumerate(runs):
        corner = name.split("_wire_")[0]
        c = colours.get(corner, None)
        for b in range(32):
            x = b - 0.4 + (i + 0.5) * width
            ax.plot([x, x], [f[(b, 0)], f[(b, 255)]], color=c, lw=2.2,
                    label=name.replace("_wire_", ", wire ") if b == 0 else None)
    ax.set_xlabel("band code")
    ax.set_ylabel("frequency, GHz (fine code 0 to 255)")
    ax.set_xlim(-1, 32)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    ax.set_title(os.environ.get("PLOT_RUN", "Conrill DCO tuning, dco bench, transistors")
                 + " (the trim picked for 5.9375 GHz)", fontsize=9)
    os.makedirs("doc/plots", exist_ok=True)
    fig.tight_layout()
    fig.savefig("doc/plots/dco_tuning.png")
    print("wrote doc/plots/dco_tuning.png from", ", ".join(n for n, _ in runs))


if __name__ == "__main__":
    main()
