#-------------------------------------------------------------------------------
# plots.py  Phase noise and supply-ripple plots of the model
#-------------------------------------------------------------------------------
# python3 -m model.plots PARAMS.json "the run the parameters came from"
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import channels, noise, params, supply  # noqa: E402

LABELS = {"dco": "DCO", "tdc_inband": "converter, in band", "tdc_outband": "converter, out of band",
          "fine_quant": "fine quantisation", "mash_residue": "MASH residue after LMS",
          "reference": "reference (assumed)", "ref_buf": "ref_buf", "retime_ff": "retime_ff",
          "out_buf": "out_buf"}
GROUP_LABELS = {"bias_reference": "bias reference", "filter": "base filter", "base_cell": "base cell",
                "cascode": "cascode bias", "ring": "ring, bank and tap", "fine_cells": "fine bias and cells"}


def phase_noise(p, source, path, n_int=23, frac=3 << 18):
    ch = channels.select(p, n_int, frac)
    s, bw = noise.sources(p, ch)
    total, by = noise.jitter(p, ch)
    f = noise.GRID
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for k, v in s.items():
        if np.any(v > 0):
            l_dbc = np.where(v > 0, noise.sx_to_l(v, ch.f_hz), np.nan)
            ax.semilogx(f, l_dbc, lw=1.2, label=f"{LABELS[k]} ({by[k] * 1e12:.2f} ps)")
    ax.semilogx(f, noise.sx_to_l(sum(s.values()), ch.f_hz), "k", lw=2, label=f"total ({total * 1e12:.2f} ps)")
    ax.axvline(bw, color="0.6", ls=":", lw=1)
    ax.set_ylim(-170, -80)
    ax.set_xlim(noise.F_LO, noise.F_HI)
    ax.set_xlabel("offset, Hz")
    ax.set_ylabel("L(f), dBc/Hz at the output")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    ax.set_title(f"Conrill phase noise by source, model, {p['corner']}, wire {p['wire']:g}, "
                 f"N = {ch.n:g} ({ch.f_hz / 1e9:.4f} GHz)\n{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def dco_split(p, source, path):
    """The free-running DCO's phase noise by source group, at the measured offsets and its own f0."""
    pn = p["dco_pn"]
    if "by_source" not in pn:
        raise params.ParamError("dco_pn.by_source is not in this parameter file: no DCO split to draw")
    off = pn["offsets_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.semilogx(off, pn["l_dbc_hz"], color="0.6", lw=4, label=f"total ({pn['l_1mhz_6ghz_dbc_hz']:.1f} dBc/Hz "
                f"at 1 MHz from 6 GHz)")
    for g in params.DCO_GROUPS:
        ax.semilogx(off, pn["by_source"][g], "o-", ms=3, lw=1.2, label=GROUP_LABELS[g])
    ax.set_xlim(off[0], off[-1])
    ax.set_xlabel("offset, Hz")
    ax.set_ylabel(f"L(f), dBc/Hz at {pn['f_hz'] / 1e9:.4f} GHz")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Conrill DCO phase noise by source, free running, {p['corner']}, wire {p['wire']:g}, "
                 f"f0 = {pn['f_hz'] / 1e9:.4f} GHz\n{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def supply_ripple(p, source, path, n_int=23, frac=3 << 18):
    ch = channels.select(p, n_int, frac)
    dev, parts = supply.deviation(p, ch)
    fm = supply.F_SWEEP
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, v in parts.items():
        ax.semilogx(fm, v * 1e12, lw=1.2, label=k)
    ax.semilogx(fm, dev * 1e12, "k", lw=2, label=f"total, peak {dev.max() * 1e12:.1f} ps")
    ax.axhline(60, color="tab:red", ls="--", lw=1, label="specification, 60 ps")
    ax.axhline(30, color="tab:orange", ls=":", lw=1, label="stretch, 30 ps")
    ax.set_xlabel("ripple frequency, Hz (5 mV on vdd)")
    ax.set_ylabel("peak output deviation, ps")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title(f"Conrill supply ripple, model, {p['corner']}, wire {p['wire']:g}, N = {ch.n:g}\n{source}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m model.plots PARAMS.json RUN (the run the parameters came from)")
    p = params.load(argv[0])
    os.makedirs("doc/plots", exist_ok=True)
    tag = p["corner"]
    phase_noise(p, argv[1], f"doc/plots/phase_noise_{tag}.png")
    supply_ripple(p, argv[1], f"doc/plots/supply_ripple_{tag}.png")
    print(f"wrote doc/plots/phase_noise_{tag}.png and doc/plots/supply_ripple_{tag}.png")
    if "by_source" not in p["dco_pn"]:
        sys.exit(f"{argv[0]} holds no dco_pn.by_source: doc/plots/dco_pn_by_source_{tag}.png not drawn")
    dco_split(p, argv[1], f"doc/plots/dco_pn_by_source_{tag}.png")
    print(f"wrote doc/plots/dco_pn_by_source_{tag}.png")


if __name__ == "__main__":
    main(sys.argv[1:])
