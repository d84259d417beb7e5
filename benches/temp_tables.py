#-------------------------------------------------------------------------------
# temp_tables.py  DCO tuning tables at tt, -40 and 125 C
#-------------------------------------------------------------------------------
"""python3 benches/temp_tables.py [OUT.json]   (make temp-tables; outside CI)

The tables of the temperature ramp (model/temp_ramp.py): tt models, 0.70 V, wire 1, at -40 and 125 C.
At each temperature the logic's trim pick on transistors (benches/lib/dcotrim.py) for N = 16.0 and 24.0,
then every band at fine codes 0, 128, 255 (model_measure.dco_tuning, the dco bench's deck) at each trim
that a pick chose at either temperature, at both temperatures, so that a ramp holds its trim. The
centre frequencies read for the pick are kept: the ramp places a channel in its trim's window from them.
Writes model/data/dco_tables_tt_temp.json unless OUT is given; the runs go to build/temp_tables/."""
import datetime
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import dcotrim  # noqa: E402
import model_measure as mm  # noqa: E402
import ngrun  # noqa: E402

TEMPS = (-40.0, 125.0)
VDD = 0.70
CHANNELS_N = (16.0, 24.0)
F_REF = 250e6
OUT = os.path.join(ROOT, "model", "data", "dco_tables_tt_temp.json")


def point(temp):
    """Run folder, header and netlist of tt at `temp`, as signoff would give a command bench."""
    work = os.path.join(ROOT, "build", "temp_tables", f"tt_{temp:+.0f}C")
    mm.dev_env(work, "tt", 1.0, temp=temp)
    return work


def main(argv):
    out = argv[0] if argv else OUT
    # the commit whose benches run, read before the runs start
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    cost = ngrun.Cost()
    centre, picks, works = {}, {}, {}
    try:
        for t in TEMPS:
            works[t] = point(t)
            centre[t] = dcotrim.CentreFreq(works[t], VDD, cost)
            picks[t] = {n: centre[t].pick(n * F_REF / 1e9) for n in CHANNELS_N}
            print(f"{t:+.0f} C: picks " + ", ".join(f"N {n:g} trim {k}" for n, k in picks[t].items()), flush=True)
        trims = sorted({k for t in TEMPS for k in picks[t].values()})
        tables = {}
        for t in TEMPS:
            point(t)
            for k in trims:
                # dco_tuning's windows take the corner's speed; -40 and 125 C lie within 8 % of 25 C
                f = mm.dco_tuning(works[t], VDD, "tt", cost, k)
                tables.setdefault(f"{t:g}", {})[str(k)] = f.tolist()
                print(f"{t:+.0f} C trim {k}: band 0 code 0 {f[0, 0] / 1e9:.4f} GHz, band 31 code 255 "
                      f"{f[-1, -1] / 1e9:.4f} GHz", flush=True)
    except ngrun.BenchError as e:
        cost.report()
        ngrun.fail(str(e))
    doc = {"generated": f"by benches/temp_tables.py (tt, {VDD} V, wire 1; working tree at {commit}, "
                        f"{datetime.date.today().isoformat()}); {cost.evals / 1e6:.1f} M device evaluations",
           "corner": "tt", "vdd": VDD, "wire": 1.0, "f_ref_hz": F_REF, "temps_c": list(TEMPS),
           "codes": list(mm.TUNING_CODES),
           "centre_band": dcotrim.CENTRE_BAND, "centre_code": dcotrim.CENTRE_CODE,
           "threshold": dcotrim.THRESHOLD,
           "centre_hz": {f"{t:g}": {str(k): v * 1e9 for k, v in sorted(centre[t].f.items())} for t in TEMPS},
           "picks": {f"{t:g}": {f"{n:g}": k for n, k in picks[t].items()} for t in TEMPS},
           "tables": tables}
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as fh:
        json.dump(doc, fh, indent=1)
    print(f"written {out}")
    cost.report()


if __name__ == "__main__":
    main(sys.argv[1:])
