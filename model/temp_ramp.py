#-------------------------------------------------------------------------------
# temp_ramp.py  Temperature ramp after lock: fine range and band re-centring
#-------------------------------------------------------------------------------
# python3 -m model.temp_ramp PARAMS.json [DRIFT_PCT_PER_C]
#
# Quasi-static: the ramp is slow against the loop, so the fine word sits where the frequency needs it,
#   f_band(code) (1 + drift (T - T_params)) = N f_ref
# Loss of lock fires when the word stays within 2 % of an end (codes <= 5 or >= 250) for 128 cycles.
# Re-centring, as the logic is to do it: a word past RECENTRE codes from an end steps the band one
# toward the middle of the fine range and presets the word from the tuning table.
import sys

import numpy as np

from . import channels, params

DRIFT_PCT_PER_C = -0.07       # assumed ring drift (design review R10); no corner tables in hand
LOL_CODES = 5                 # 2 % of 255
RECENTRE = 32
T_RAMP = np.arange(-40.0, 125.01, 0.5)


def code_for(curve, f):
    grid = np.linspace(0, 255, 2041)
    fg = curve(grid)
    if not fg[0] <= f <= fg[-1]:
        return None
    return float(np.interp(f, fg, grid))


def ramp(p, n_int, frac, drift_pct=DRIFT_PCT_PER_C, temps=T_RAMP, recentre=True):
    """Ramp from the first to the last temperature after locking at the first. Returns the codes, the
    bands and whether loss of lock fires."""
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
    for t in temps:
        c = code_for(curves[band], scaled(t))
        if recentre and (c is None or c < RECENTRE or c > 255 - RECENTRE):
            step = 1 if (c is None and scaled(t) > curves[band](255.0)) or (c is not None and c > 127.5) else -1
            nb = band + step
            if nb in curves:
                c2 = code_for(curves[nb], scaled(t))
                if c2 is not None:
                    band, c = nb, c2
        if c is None:
            c = 0.0 if scaled(t) < curves[band](0.0) else 255.0
        if c <= LOL_CODES or c >= 255 - LOL_CODES:
            lol = True
        codes.append(c)
        used.append(band)
    return np.array(codes), np.array(used), lol


def main(argv):
    if not 1 <= len(argv) <= 2:
        sys.exit("usage: python3 -m model.temp_ramp PARAMS.json [DRIFT_PCT_PER_C]")
    p = params.load(argv[0])
    drift = float(argv[1]) if len(argv) == 2 else DRIFT_PCT_PER_C
    print(f"# temperature ramp after lock, model; parameters {argv[0]} ({p['corner']}, wire {p['wire']:g}); "
          f"DCO drift {drift:+.3f} %/C ({'assumed' if len(argv) == 1 else 'given'}), quasi-static")
    for n_int, frac in ((16, 0), (24, 0)):
        for temps, way in ((T_RAMP, "-40 to 125 C"), (T_RAMP[::-1], "125 to -40 C")):
            for rc in (False, True):
                codes, bands, lol = ramp(p, n_int, frac, drift, temps, rc)
                hops = int(np.count_nonzero(np.diff(bands)))
                print(f"N {n_int + frac / channels.F:.4f}, {way}, {'band re-centring' if rc else 'fine range only'}: "
                      f"code {codes.min():.1f} to {codes.max():.1f}, bands {sorted(set(bands.tolist()))}, "
                      f"{hops} band steps, loss of lock {'fires' if lol else 'does not fire'}")


if __name__ == "__main__":
    main(sys.argv[1:])
