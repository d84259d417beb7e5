#-------------------------------------------------------------------------------
# test_model_dco_pn.py  DCO phase noise read at each offset, by source
#-------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import model_bench  # noqa: E402
import model_measure as mm  # noqa: E402
from ngrun import BenchError  # noqa: E402

F0 = 6e9
FREQ = np.logspace(4, 10, 61)              # the deck's dec 10 grid

HEADER = """\
*-------------------------------------------------------------------------------
* dco_header.sp  Test header
*-------------------------------------------------------------------------------
.subckt dco_header vdd vv en f0 f1 f2 f3 f4 f5 f6 f7 vss
*---- enable --------------------------------------------------------------------
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1
*---- reference -----------------------------------------------------------------
Nr1a ra vr vdd vdd pmos_slvt l=40n nfin=20
Rr   rs vss '1.75k*rscale'
*---- base filter ---------------------------------------------------------------
Rf vr vb '1k*rscale'
Cf vb vdd '250f*cscale'
*---- base cell -----------------------------------------------------------------
Nba ba vb vdd vdd pmos_slvt l=40n nfin=1300
*---- cascode bias --------------------------------------------------------------
Npc vc vc vdd vdd pmos_slvt l=40n nfin=6
*---- fine cells ----------------------------------------------------------------
Nc0 d0 vf s0 vdd pmos_lvt l=40n nfin=8
*---- local nets ----------------------------------------------------------------
Cw1 enb vss '0.15f*wire'
.ends dco_header
"""

# one device a group: (device, group)
DEVICES = [("n.xhdr.nr1a", "bias_reference"), ("r.xhdr.rf", "filter"), ("n.xhdr.nba", "base_cell"),
           ("n.xhdr.npc", "cascode"), ("n.xring.n1n", "ring"), ("n.xhdr.nc0", "fine_cells")]
# each group's flat thermal density (distinct powers of ten, so a swapped group shows)
LEVEL = {"bias_reference": 1e-14, "filter": 1e-15, "base_cell": 1e-16, "cascode": 1e-17, "ring": 1e-18,
         "fine_cells": 1e-19}


def header(tmp_path, text=HEADER):
    p = tmp_path / "dco_header.sp"
    p.write_text(text)
    return str(p)


def mos(name, thermal, flick):
    """A MOS device's columns as ngspice writes them: total, 1/f, and parts with _id, _igd, _igs twice."""
    th = np.sqrt(thermal)
    zero = np.zeros_like(th)
    name = "onoise_" + name
    return [(name, np.sqrt(thermal + flick ** 2)), (name + "_1overf", flick), (name + "_corl", zero),
            (name + "_id", zero), (name + "_id", 0.999 * th), (name + "_igd", zero),
            (name + "_igd", 0.03 * th), (name + "_igs", zero), (name + "_igs", 0.03 * th)]


def res(name, thermal):
    name = "onoise_" + name
    return [(name, np.sqrt(thermal)), (name + "_1overf", np.zeros_like(thermal)),
            (name + "_thermal", np.sqrt(thermal))]


def write_raw(path, cols, freq=FREQ, spectrum=True):
    """noise1 raw file (ASCII) with the given columns; onoise_spectrum as the sum of the totals."""
    cols = list(cols)
    if spectrum:
        totals = [v for n, v in cols if not any(n.startswith(m + "_") for m, _ in cols if m != n)]
        cols = [("onoise_spectrum", np.sqrt(sum(v ** 2 for v in totals)))] + cols
    if freq is not None:
        cols = [("frequency", freq)] + cols
    npts = len(cols[0][1])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(cols)}", f"No. Points: {npts}", "Variables:"]
    lines += [f"\t{j}\t{n}\tvoltage-density" for j, (n, _) in enumerate(cols)]
    lines.append("Values:")
    for k in range(npts):
        lines.append(f" {k}\t{cols[0][1][k]:.15e}")
        lines += [f"\t{v[k]:.15e}" for _, v in cols[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def flat_cols(freq=FREQ, scale=None):
    """Every group's device with its flat thermal level (scale: {group: density against f})."""
    cols = []
    for dev, g in DEVICES:
        th = LEVEL[g] * (scale[g](freq) if scale and g in scale else np.ones_like(freq))
        cols += res(dev, th) if dev.startswith("r.") else mos(dev, th, np.zeros_like(freq))
    return cols


def l_hand(s, df):
    """L (dBc/Hz) of a density s (thermal, s^2/s-equivalent of u) at offset df: f0^2 (s / 2) / df^2."""
    return 10 * math.log10(F0 ** 2 * (s / 2) / df ** 2)


# ---- known answers ---------------------------------------------------------------

def test_step_in_density_read_on_both_sides(tmp_path):
    # bias reference: A below 1 MHz, B = A / 100 from the next point up (1.26 MHz)
    step = {"bias_reference": lambda f: np.where(f <= 1.0001e6, 1.0, 0.01)}
    p = write_raw(tmp_path / "z0.raw", flat_cols(scale=step))
    total, by, share, group = mm.dco_pn_read([p], F0, header(tmp_path))
    for i, df in enumerate(mm.OFFSETS):
        a = LEVEL["bias_reference"] * (1.0 if df <= 1e6 else 0.01)
        assert by["bias_reference"][i] == pytest.approx(l_hand(a, df), abs=0.01)
        for g in ("filter", "base_cell", "cascode", "ring", "fine_cells"):
            assert by[g][i] == pytest.approx(l_hand(LEVEL[g], df), abs=0.01)
        summed = a + sum(LEVEL[g] for g in LEVEL if g != "bias_reference")
        assert total[i] == pytest.approx(l_hand(summed, df), abs=0.01)
    # 1 MHz on the step's low side, 3 MHz on its high side: 20 dB apart beyond the 1/df^2
    k1, k3 = mm.OFFSETS.index(1e6), mm.OFFSETS.index(3e6)
    assert by["bias_reference"][k1] - by["bias_reference"][k3] == pytest.approx(
        20 + 20 * math.log10(3), abs=0.01)
    assert group["n.xhdr.nr1a"] == "bias_reference" and group["n.xring.n1n"] == "ring"


def test_density_between_points_read_log_log(tmp_path):
    # a 1/f^2 roll-off above 30 MHz: at 100 MHz the density is 1/11.1 of the flat level, read
    # between the run's points; a dec 4 grid gives the same answer where the shape is a power law
    roll = {"filter": lambda f: 1.0 / (1.0 + (f / 30e6) ** 2)}
    for n, freq in ((10, np.logspace(4, 10, 61)), (4, np.logspace(4, 10, 25))):
        off = np.array([1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8])
        p = write_raw(tmp_path / f"r{n}.raw", flat_cols(freq, roll), freq)
        _, by, _, _ = mm.dco_pn_read([p], F0, header(tmp_path))
        want = [l_hand(LEVEL["filter"] / (1 + (df / 30e6) ** 2), df) for df in off]
        assert by["filter"] == pytest.approx(want, abs=0.05 if n == 10 else 0.3)


@pytest.mark.parametrize("amps", [(1.0, 3.0), (3.0, 1.0)])
@pytest.mark.parametrize("flicker_larger", [True, False])
def test_flicker_coherent_thermal_incoherent(tmp_path, amps, flicker_larger):
    # ring device over two phases: its 1/f amplitude a_j sqrt(1 MHz / f) and its thermal power b_j^2,
    # unequal between the phases; flicker as ((a1 + a2) / 2)^2, thermal as (b1^2 + b2^2) / 2
    a = np.array(amps) * (3e-8 if flicker_larger else 1e-9)
    b = np.array(amps[::-1]) * (1e-9 if flicker_larger else 3e-8)
    paths = []
    for j in range(2):
        cols = [c for c in flat_cols() if not c[0].startswith("onoise_n.xring.n1n")]
        cols += mos("n.xring.n1n", np.full_like(FREQ, b[j] ** 2), a[j] * np.sqrt(1e6 / FREQ))
        paths.append(write_raw(tmp_path / f"z{j}.raw", cols))
    _, by, share, _ = mm.dco_pn_read(paths, F0, header(tmp_path))
    off = np.array(mm.OFFSETS)
    fl, th = np.mean(a) ** 2 * 1e6 / off, np.mean(b ** 2)
    assert by["ring"] == pytest.approx([l_hand(x, df) for x, df in zip(fl + th, off)], abs=0.01)
    # the larger part taken the other way reads about 1 dB off (3 to 1 amplitudes: 4 against 5)
    if flicker_larger:
        wrong = np.mean(a ** 2) * 1e6 / off + th
    else:
        wrong = fl + np.mean(b) ** 2
    assert max(abs(by["ring"][i] - l_hand(x, df)) for i, (x, df) in enumerate(zip(wrong, off))) > 0.5
    th_pct, fl_pct = share["n.xring.n1n"]
    assert fl_pct / th_pct == pytest.approx(np.mean(a) ** 2 / np.mean(b ** 2), rel=1e-6)


def test_parts_never_summed_twice(tmp_path):
    # the device total holds the second _id; summing the parts (with their repeats) reads too much
    p = write_raw(tmp_path / "z.raw", flat_cols())
    raw = mm.read_noise(p)
    assert list(raw).count("onoise_n.xhdr.nr1a_id") == 1
    devs = mm.device_spectra(raw, p)
    assert sorted(devs) == sorted(d for d, _ in DEVICES)
    th, fl = devs["n.xhdr.nr1a"]
    assert th == pytest.approx(np.full_like(FREQ, LEVEL["bias_reference"]), rel=1e-9)
    th_r, _ = devs["r.xhdr.rf"]
    assert th_r == pytest.approx(np.full_like(FREQ, LEVEL["filter"]), rel=1e-9)


# ---- bad input ---------------------------------------------------------------------

def test_no_frequency_column_fails(tmp_path):
    p = write_raw(tmp_path / "z.raw", flat_cols(), freq=None)
    with pytest.raises(BenchError, match="frequency"):
        mm.dco_pn_read([p], F0, header(tmp_path))


@pytest.mark.parametrize("bad", [-1e-12, float("nan"), float("inf")])
def test_negative_or_non_finite_density_fails(tmp_path, bad):
    cols = flat_cols()
    name, v = cols[0]
    v = v.copy()
    v[20] = bad
    cols[0] = (name, v)
    p = write_raw(tmp_path / "z.raw", cols)
    with pytest.raises(BenchError, match="negative|non-finite"):
        mm.dco_pn_read([p], F0, header(tmp_path))


@pytest.mark.parametrize("freq", [np.logspace(4, 7, 31),          # stops at 10 MHz
                                  np.logspace(4.5, 10, 56),        # starts at 31.6 kHz
                                  np.array([1e4, 1e6, 1e8, 2e8, 3e8, 5e8, 1e9, 2e9, 5e9, 1e10]),
                                  np.logspace(4, 10, 7)],          # seven points
                         ids=["to_10mhz", "from_31khz", "sparse", "seven"])
def test_short_file_fails(tmp_path, freq):
    p = write_raw(tmp_path / "z.raw", flat_cols(freq), freq)
    with pytest.raises(BenchError, match="points|decades"):
        mm.dco_pn_read([p], F0, header(tmp_path))


def test_totals_that_miss_the_spectrum_fail(tmp_path):
    # a device's total lost (its parts kept), or an extra column: the totals no longer add up
    spec = mm.read_raw_ascii(write_raw(tmp_path / "full.raw", flat_cols()))["onoise_spectrum"]
    lost = [c for c in flat_cols() if c[0] != "onoise_n.xhdr.nba"]
    extra = flat_cols() + res("r.xhdr.rr", np.full_like(FREQ, 1e-16))
    for cols in (lost, extra):
        p = write_raw(tmp_path / "z.raw", [("onoise_spectrum", spec)] + cols, spectrum=False)
        with pytest.raises(BenchError, match="add up|no noise group"):
            mm.dco_pn_read([p], F0, header(tmp_path))


def test_bad_noise_file_stops_the_model_bench(tmp_path, monkeypatch, capsys):
    p = write_raw(tmp_path / "z.raw", flat_cols(np.logspace(4, 7, 31)), np.logspace(4, 7, 31))
    hdr = header(tmp_path)
    monkeypatch.setattr(model_bench, "measured", lambda cost: mm.dco_pn_read([p], F0, hdr))
    with pytest.raises(SystemExit) as e:
        model_bench.main(["--no-lock"])
    assert e.value.code != 0
    out, err = capsys.readouterr()
    assert "=" not in out and "bench error" in err and "z.raw" in err


# ---- groups ------------------------------------------------------------------------

def test_header_groups_from_section_titles(tmp_path):
    g = mm.header_groups(header(tmp_path))
    assert g["nenp"] == "bias_reference" and g["rr"] == "bias_reference" and g["rf"] == "filter"
    assert g["cf"] == "filter" and g["nba"] == "base_cell" and g["npc"] == "cascode"
    assert g["nc0"] == "fine_cells" and g["cw1"] is None


def test_the_project_header_maps():
    # every device of analog/dco_header.sp stands under a known title
    g = mm.header_groups()
    assert g["nr1"] == "bias_reference" and g["nm1"] == "bias_reference" and g["rr"] == "bias_reference"
    assert all(g[d] == "bias_reference" for d in ("nqd", "npa", "nsa", "nsf", "nwz"))
    assert g["rfl"] == "filter" and g["nba"] == "base_cell" and g["rcf"] == "cascode"
    assert all(v is None for k, v in g.items() if k.startswith("cw"))
    assert all(v is not None for k, v in g.items() if k[0] in "nr")


def test_unknown_section_fails(tmp_path):
    text = HEADER.replace("*---- cascode bias ----", "*---- cascode mirror ----")
    with pytest.raises(BenchError, match="unknown section 'cascode mirror'"):
        mm.header_groups(header(tmp_path, text))
    p = write_raw(tmp_path / "z.raw", flat_cols())
    with pytest.raises(BenchError, match="unknown section"):
        mm.dco_pn_read([p], F0, header(tmp_path, text))


def test_device_before_any_title_or_in_local_nets_fails(tmp_path):
    text = HEADER.replace("*---- enable ----", "Nx a b c d nmos_lvt l=20n nfin=1\n*---- enable ----")
    with pytest.raises(BenchError, match="no section"):
        mm.header_groups(header(tmp_path, text))
    text = HEADER.replace("Cw1 enb vss", "Rw1 enb vss 1k\nCw1 enb vss")
    with pytest.raises(BenchError, match="capacitors only"):
        mm.header_groups(header(tmp_path, text))


def test_device_in_no_group_fails(tmp_path):
    hdr = header(tmp_path)
    for stray in ("n.xdiv.n1", "n.xhdr.nzz", "r.rtop"):
        p = write_raw(tmp_path / "z.raw", flat_cols() + res(stray, np.full_like(FREQ, 1e-20)))
        with pytest.raises(BenchError, match="no noise group"):
            mm.dco_pn_read([p], F0, hdr)


def test_empty_group_fails(tmp_path):
    # today's header: Rf and Cf under 'base cell', no 'base filter' title
    text = HEADER.replace("*---- base filter ---------------------------------------------------------------\n", "")
    text = text.replace("*---- base cell -----------------------------------------------------------------\n", "")
    text = text.replace("Rf vr vb", "*---- base cell ----\nRf vr vb")
    assert mm.header_groups(header(tmp_path, text))["rf"] == "base_cell"
    p = write_raw(tmp_path / "z.raw", flat_cols())
    with pytest.raises(BenchError, match="group.*filter"):
        mm.dco_pn_read([p], F0, header(tmp_path, text))


def test_phases_with_other_devices_fail(tmp_path):
    a = write_raw(tmp_path / "a.raw", flat_cols())
    b = write_raw(tmp_path / "b.raw", flat_cols() + res("r.xhdr.rr", np.full_like(FREQ, 1e-20)))
    with pytest.raises(BenchError, match="not the devices"):
        mm.dco_pn_read([a, b], F0, header(tmp_path))
