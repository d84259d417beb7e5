#-------------------------------------------------------------------------------
# drift.py  DCO frequency drift over temperature at fixed codes
#-------------------------------------------------------------------------------
"""Bench `drift` (signoff/crossings.toml, at tt): how far the DCO's frequency at fixed codes moves between
-40 and 125 C, the codes that the logic set at 25 C (transistors, command bench, cells dco_header dco_ring
dco_bank dco_tap).

At the corner's own temperature (tt: 25 C) the logic's trim pick for 5.9375 GHz (benches/dco.py Picks,
benches/lib/dcotrim.py), whose read at that trim is f(25): band 18, fine 128, the bias filters released
and settled. Then the same short deck at that trim at -40 and at 125 C. signoff sets one temperature a
corner, so this bench sets the others itself: it writes a copy of $SIGNOFF_HEADER whose `.temp` line
names the other temperature and includes that copy in place of the corner's header, in the filters'
level decks (benches/lib/dcobias.py) as in the DCO deck, so that the filters start at that
temperature's released levels as they would in lock.

Printed:
  drift_pct        the larger of |f(-40) / f(25) - 1| and |f(125) / f(25) - 1|, %
  f_m40_ghz, f_25_ghz, f_125_ghz   band 18, fine 128 at the trim picked at 25 C
  trim             that trim;  fcentre_t<k>_ghz  each trim the pick read at 25 C
  devices, newton_iters, device_evals_m
"""
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco as dcobench  # noqa: E402
import dcotrim  # noqa: E402
import ngrun  # noqa: E402

F_CHANNEL = 5.9375      # GHz
TEMPS = (-40, 125)      # C, besides the corner's own
T_HOME = 25             # C, where the logic picks


def header_at(work, temp):
    """A copy of the corner's header at `temp` C; its path."""
    text = open(ngrun.env("SIGNOFF_HEADER")).read()
    new, n = re.subn(r"^\s*\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.M)
    if n != 1:
        raise ngrun.BenchError(f"$SIGNOFF_HEADER has {n} .temp lines, not one")
    path = os.path.join(work, f"header_t{temp}.spice".replace("-", "m"))
    with open(path, "w") as fh:
        fh.write(new)
    return path


def main():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        if abs(float(ngrun.env("SIGNOFF_TEMP")) - T_HOME) > 1e-9:
            raise ngrun.BenchError(f"the drift bench runs at a {T_HOME} C corner, not {ngrun.env('SIGNOFF_TEMP')} C")
        cost = ngrun.Cost()
        picks = dcobench.Picks(work, vdd, cost, ngrun.env("SIGNOFF_CORNER"))
        trim = picks.pick(F_CHANNEL)
        f = {T_HOME: picks.cf(trim)}
        home = os.environ["SIGNOFF_HEADER"]
        for temp in TEMPS:
            folder = os.path.join(work, f"temp_{temp}".replace("-", "m"))
            os.environ["SIGNOFF_HEADER"] = header_at(work, temp)
            try:
                # cold runs slower: the run's end from 0.6 of the 25 C read, its step from 1.3
                cf = dcotrim.CentreFreq(folder, vdd, cost, f_guess_ghz=lambda k: (0.6 * f[T_HOME], 1.3 * f[T_HOME]))
                f[temp] = cf(trim)
            finally:
                os.environ["SIGNOFF_HEADER"] = home
    except ngrun.BenchError as e:
        ngrun.fail(str(e))

    drift = max(abs(f[t] / f[T_HOME] - 1) for t in TEMPS) * 100
    print(f"drift_pct = {drift:.3f}")
    print(f"f_m40_ghz = {f[-40]:.4f}")
    print(f"f_25_ghz = {f[T_HOME]:.4f}")
    print(f"f_125_ghz = {f[125]:.4f}")
    print(f"trim = {trim}")
    for k, v in sorted(picks.cf.f.items()):
        print(f"fcentre_t{k}_ghz = {v:.4f}")
    cost.report()


if __name__ == "__main__":
    main()
