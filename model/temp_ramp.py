#-------------------------------------------------------------------------------
# temp_ramp.py  Temperature ramp after lock: fine range and band re-centring
#-------------------------------------------------------------------------------
# python3 -m model.temp_ramp [TABLES.json]        measured tables (benches/temp_tables.py), the default
# python3 -m model.temp_ramp PARAMS.json DRIFT    one table and an assumed drift, %/C
#
# Quasi-static: the ramp is slow against the loop, so the fine word sits where the frequency needs it,
#   f_band(code, T) = N f_ref
# with f_band(code, T) log-linear in T between the tables measured at -40 and 125 C (tt), at the trim the
# logic picked at the ramp's start; the trim holds through the ramp (it is picked only before a search).
# Loss of lock fires when the word stays within 2 % of an end (codes <= 5 or >= 250) for 128 cycles.
# Re-centring, as rtl/conrill_seq.sv does it: a word below RECENTRE_LO or above RECENTRE_HI steps the
# band one toward the middle and moves the integrator the other way by the band step that the search
# measured at mid-code. Where the curves are not parallel that jump misses the new band's code; the
# frequency error it leaves is run through the loop (hop_transient).
#
# Trim quantisation: the pick keeps the largest trim k with f_c(k) < N f_ref THRESHOLD (f_c: band 18,
# code 128), so the channel lies between f_c(k) / THRESHOLD and f_c(k+1) / THRESHOLD. Each ramp runs
# with the channel where the tables put it, and with both tables scaled (as a process shift would) so
# that it sits at either edge of that window: 'top' is the farthest above the centre band the pick allows.
import json
import os
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import channels, loop, params

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "dco_tables_tt_temp.json")

DRIFT_PCT_PER_C = -0.07       # assumed ring drift (design review R10); no corner tables in hand
LOL_CODES = 5                 # 2 % of 255
RECENTRE_LO, RECENTRE_HI = 48, 207
RECENTRE = RECENTRE_LO
T_RAMP = np.arange(-40.0, 125.01, 0.5)
LOL_MEAN_UI = 0.5             # 16-cycle mean of |phi| over this for 8 windows in a row: loss of lock
HOP_CYCLES = 512


def band_step_lsb(curves, band, up, kdco_meas):
    """The integrator jump of a band step: the step at mid-code over the measured K_DCO (fine LSB)."""
    other = band + (1 if up else -1)
    return abs(float(curves[other](127.5) - curves[band](127.5))) / kdco_meas


def hop_transient(f_ref, df, kdco, kdco_meas, ncyc=HOP_CYCLES):
    """Phase error (UI) after the DCO's frequency steps by df (Hz) in lock: the loop of loop.py, gains
    from the measured K_DCO, run on the local one."""
    kp, ki = loop.gains(f_ref, kdco_meas)
    a, b = loop.coefficients(f_ref, kp, ki, kdco)
    m, r = loop.taps(loop.D)
    phi = np.zeros(ncyc)
    u = np.zeros(ncyc)
    acc = 0.0
    for n in range(1, ncyc):
        fb = (1 - r) * (u[n - 1 - m] if n >= 1 + m else 0.0) + r * (u[n - 2 - m] if n >= 2 + m else 0.0)
        phi[n] = phi[n - 1] + df / f_ref - fb
        acc += phi[n]
        u[n] = a * phi[n] + b * acc
    return phi


def lol_from_phase(phi):
    """Worst 16-cycle mean of |phi| (UI) and whether 8 windows in a row exceed LOL_MEAN_UI."""
    n = len(phi) // 16
    if n == 0:
        raise ValueError("fewer than 16 cycles of phase to judge")
    means = np.abs(phi[:16 * n]).reshape(n, 16).mean(axis=1)
    run, worst_run = 0, 0
    for m in means:
        run = run + 1 if m > LOL_MEAN_UI else 0
        worst_run = max(worst_run, run)
    return float(means.max()), worst_run >= 8


def code_for(curve, f):
    grid = np.linspace(0, 255, 2041)
    fg = curve(grid)
    if not fg[0] <= f <= fg[-1]:
        return None
    return float(np.interp(f, fg, grid))


def ramp_step(curves, band, f, t, f_ref, recentre, hops):
    """One temperature step of a ramp: the code that meets f in the band, and a re-centring hop as the
    logic makes it (rtl/conrill_seq.sv) when the code leaves RECENTRE_LO..RECENTRE_HI, its transient
    appended to hops. Returns (band, code, loss of lock fired by the hop)."""
    c = code_for(curves[band], f)
    fired = False
    if recentre and (c is None or c < RECENTRE_LO or c > RECENTRE_HI):
        up = (c is None and f > curves[band](255.0)) or (c is not None and c > 127.5)
        nb = band + (1 if up else -1)
        if nb in curves and c is not None:
            kd_meas = (curves[band](min(255.0, c + 64)) - curves[band](max(0.0, c - 64))) / (
                min(255.0, c + 64) - max(0.0, c - 64))
            jumped = c + (-1 if up else 1) * band_step_lsb(curves, band, up, kd_meas)
            c2 = code_for(curves[nb], f)
            if c2 is not None and 0.0 <= jumped <= 255.0:
                df = float(curves[nb](jumped)) - f
                phi = hop_transient(f_ref, df, float(curves[nb](c2, 1)), kd_meas)
                worst, fired = lol_from_phase(phi)
                hops.append({"temp_c": float(t), "band": nb, "df_hz": df, "code_miss": c2 - jumped,
                             "peak_ui": float(np.max(np.abs(phi))), "mean16_ui": worst, "lol": fired})
                band, c = nb, c2
    if c is None:
        c = 0.0 if f < curves[band](0.0) else 255.0
    return band, c, fired


def ramp(p, n_int, frac, drift_pct=DRIFT_PCT_PER_C, temps=T_RAMP, recentre=True, hops=None):
    """Ramp from the first to the last temperature after locking at the first. Returns the codes, the
    bands and whether loss of lock fires; each band hop's transient is appended to hops if given."""
    alpha = drift_pct / 100
    f_target = (n_int + frac / channels.F) * p["f_ref_hz"]
    t0 = p["temp_c"]

    # lock at the ramp's start: the band search's choice at that temperature
    def scaled(t):
        return f_target / (1 + alpha * (t - t0))     # the table frequency that meets the target at t
    ch = channels.select(p, n_int, frac) if temps[0] == t0 else None
    bands = range(p["tuning"]["f_hz"].shape[0])
    curves = {b: channels.band_curve(p, b) for b in bands}
    start = [(abs(c - 127.5), b, c) for b in bands for c in [code_for(curves[b], scaled(temps[0]))] if c is not None]
    if not start:
        raise ValueError(f"no band holds N = {n_int + frac / channels.F} at {temps[0]} C")
    _, band, _ = min(start)
    if ch is not None:
        band = ch.band
    codes, used, lol = [], [], False
    hops = [] if hops is None else hops
    for t in temps:
        band, c, fired = ramp_step(curves, band, scaled(t), t, p["f_ref_hz"], recentre, hops)
        lol = lol or fired
        if c <= LOL_CODES or c >= 255 - LOL_CODES:
            lol = True
        codes.append(c)
        used.append(band)
    return np.array(codes), np.array(used), lol


def load_tables(path=TABLES):
    """The measured tables: {temp: {trim: f_hz [band][code]}}, the centre frequencies and picks."""
    try:
        with open(path) as fh:
            d = json.load(fh)
    except FileNotFoundError:
        raise ValueError(f"{path} is missing: make temp-tables writes it")
    temps = [float(t) for t in d["temps_c"]]
    if temps != [-40.0, 125.0]:
        raise ValueError(f"{path}: tables at {temps}, -40 and 125 C expected")
    tabs = {float(t): {int(k): np.array(v, float) for k, v in by.items()} for t, by in d["tables"].items()}
    for t, by in tabs.items():
        for k, f in by.items():
            if f.shape != (32, len(d["codes"])) or not np.all(f > 0) or np.any(np.diff(f, axis=1) <= 0):
                raise ValueError(f"{path}: the table at {t:g} C, trim {k} is not 32 rising bands")
    return {"codes": np.array(d["codes"], float), "tabs": tabs, "f_ref_hz": d["f_ref_hz"],
            "threshold": d["threshold"], "generated": d["generated"],
            "centre": {float(t): {int(k): v for k, v in by.items()} for t, by in d["centre_hz"].items()},
            "picks": {float(t): {float(n): k for n, k in by.items()} for t, by in d["picks"].items()}}


def curves_at(tb, trim, t, scale=1.0):
    """{band: f(code)} at temperature t: log-linear between the two tables."""
    w = (t + 40.0) / 165.0
    f = scale * np.exp((1 - w) * np.log(tb["tabs"][-40.0][trim]) + w * np.log(tb["tabs"][125.0][trim]))
    return {b: PchipInterpolator(tb["codes"], f[b]) for b in range(f.shape[0])}


def window_scales(tb, n, t0):
    """The trim picked for N at t0, and the table scales: as measured, the channel at the window's top
    (farthest above the centre band the pick allows) and at its bottom."""
    k = tb["picks"][t0][n]
    fc = tb["centre"][t0]
    f = n * tb["f_ref_hz"]
    out = {"as measured": 1.0}
    if k + 1 in fc:
        out["top"] = f * tb["threshold"] / fc[k + 1] * (1 + 1e-6)
    if k > 0:
        out["bottom"] = f * tb["threshold"] / fc[k] * (1 - 1e-6)
    return k, out


def ramp_tables(tb, n, trim, temps, scale=1.0, recentre=True, hops=None):
    """ramp() on the measured tables. Returns codes, bands, loss of lock and the channel's place against
    the centre band at the start (f / f_c(trim))."""
    f = n * tb["f_ref_hz"]
    cur = curves_at(tb, trim, temps[0], scale)
    start = [(abs(c - 127.5), b, c) for b in cur for c in [code_for(cur[b], f)] if c is not None]
    if not start:
        raise ValueError(f"no band holds N = {n} at {temps[0]} C, trim {trim}")
    _, band, _ = min(start)
    codes, used, lol = [], [], False
    hops = [] if hops is None else hops
    for t in temps:
        cur = curves_at(tb, trim, t, scale)
        band, c, fired = ramp_step(cur, band, f, t, tb["f_ref_hz"], recentre, hops)
        lol = lol or fired
        if c <= LOL_CODES or c >= 255 - LOL_CODES:
            lol = True
        codes.append(c)
        used.append(band)
    place = f / (scale * tb["centre"][float(temps[0])][trim]) if trim in tb["centre"][float(temps[0])] else None
    return np.array(codes), np.array(used), lol, place


def main_tables(path):
    tb = load_tables(path)
    print(f"# temperature ramp after lock, model, on measured tables: {path} ({tb['generated']}); quasi-static, "
          f"0.5 C steps, band re-centring")
    for n in (16.0, 24.0):
        for temps, way in ((T_RAMP, "-40 to 125 C"), (T_RAMP[::-1], "125 to -40 C")):
            k, scales = window_scales(tb, n, float(temps[0]))
            for where, s in scales.items():
                for rc in (False, True):
                    hop_list = []
                    codes, bands, lol, place = ramp_tables(tb, n, k, temps, s, rc, hop_list)
                    steps = int(np.count_nonzero(np.diff(bands)))
                    text = ""
                    if rc and hop_list:
                        w = max(hop_list, key=lambda h: h["peak_ui"])
                        text = (f"; worst hop {w['df_hz'] / 1e6:+.2f} MHz ({w['code_miss']:+.1f} LSB missed), "
                                f"phase peak {w['peak_ui']:.3f} UI, 16-cycle mean {w['mean16_ui']:.3f} UI")
                    print(f"N {n:.4f}, {way}, trim {k}, {where} (table x {s:.4f}, f / f_c "
                          f"{'not read' if place is None else f'{place:.4f}'}), "
                          f"{'band re-centring' if rc else 'fine range only'}: code {codes.min():.1f} to "
                          f"{codes.max():.1f}, bands {sorted(set(bands.tolist()))}, {steps} band steps, loss of "
                          f"lock {'fires' if lol else 'does not fire'}{text}")


def main(argv):
    if len(argv) <= 1:
        try:
            main_tables(argv[0] if argv else TABLES)
        except (ValueError, KeyError) as e:
            sys.exit(f"temp_ramp: {e}")
        return
    if len(argv) != 2:
        sys.exit("usage: python3 -m model.temp_ramp [TABLES.json] | PARAMS.json DRIFT_PCT_PER_C")
    p = params.load(argv[0])
    drift = float(argv[1])
    print(f"# temperature ramp after lock, model; parameters {argv[0]} ({p['corner']}, wire {p['wire']:g}); "
          f"DCO drift {drift:+.3f} %/C (given), quasi-static")
    for n_int, frac in ((16, 0), (24, 0)):
        for temps, way in ((T_RAMP, "-40 to 125 C"), (T_RAMP[::-1], "125 to -40 C")):
            for rc in (False, True):
                hop_list = []
                codes, bands, lol = ramp(p, n_int, frac, drift, temps, rc, hop_list)
                hops = int(np.count_nonzero(np.diff(bands)))
                hop_text = ""
                if rc and hop_list:
                    worst = max(hop_list, key=lambda h: h["peak_ui"])
                    hop_text = (f"; worst hop {worst['df_hz'] / 1e6:+.2f} MHz ({worst['code_miss']:+.1f} LSB "
                                f"missed), phase peak {worst['peak_ui']:.3f} UI, 16-cycle mean "
                                f"{worst['mean16_ui']:.3f} UI")
                print(f"N {n_int + frac / channels.F:.4f}, {way}, {'band re-centring' if rc else 'fine range only'}: "
                      f"code {codes.min():.1f} to {codes.max():.1f}, bands {sorted(set(bands.tolist()))}, "
                      f"{hops} band steps, loss of lock {'fires' if lol else 'does not fire'}{hop_text}")


if __name__ == "__main__":
    main(sys.argv[1:])
