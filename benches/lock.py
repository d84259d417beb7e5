#-------------------------------------------------------------------------------
# lock.py  Lock at the corner, two-run form
#-------------------------------------------------------------------------------
"""Bench `lock`: the settling run fitted at this corner and wire load, then ten closed reference cycles
of the whole transistor loop from its settled state with a known phase offset (benches/lib/tworun.py).
locked = 1 when every divider interval carries the ratio the logic sent, the measured ref -> div_rt
interval follows L(z)'s response to the offset within 20 % of it, and the offset is about 0.3 UI."""
import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ngrun  # noqa: E402
import tworun  # noqa: E402


def main():
    try:
        work = ngrun.env("SIGNOFF_DIR")
        vdd = float(ngrun.env("SIGNOFF_VDD"))
        cost = ngrun.Cost()
        fit, st, settled, rc, _, _ = tworun.run(work, vdd, 0, cost)
    except (ngrun.BenchError, subprocess.CalledProcessError) as e:
        ngrun.fail(str(e))
    tworun.print_lock(fit, st, settled, rc)
    for k, (e, r) in enumerate(zip(rc["err"], rc["resp"])):
        print(f"* closed cycle {k}: response {r:+.4f}, measured - model {e:+.4f} UI")
    print(f"locked = {int(rc['locked'])}")
    cost.report()


if __name__ == "__main__":
    main()
