#-------------------------------------------------------------------------------
# plot_dco.py  Plot of the DCO's tuning curves
#-------------------------------------------------------------------------------
"""Plot the DCO's tuning curves (doc/plots/dco_tuning.png) from the tables the dco bench wrote.

Usage (from the project's root, after `signoff sim signoff/conrill.toml dco --corner C --at wire=1` for
the corners wanted; each run leaves build/signoff/conrill.sim.dco/spec/dco/<corner>_wire_1.0/dco_tuning.csv):

    python3 benches/plot_dco.py [RUN_DIR ...]

Each band is drawn as a bar from fine code 0 to fine code 255 at its band code, one colour a corner,
with the 4.0 to 6.0 GHz output range shaded. The title names the runs that made the figure.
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


def main():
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
    ax.set_title("Conrill DCO tuning, dco bench (signoff sim), transistors", fontsize=9)
    os.makedirs("doc/plots", exist_ok=True)
    fig.tight_layout()
    fig.savefig("doc/plots/dco_tuning.png")
    print("wrote doc/plots/dco_tuning.png from", ", ".join(n for n, _ in runs))


if __name__ == "__main__":
    main()
