#-------------------------------------------------------------------------------
# rtl_sim.py  Icarus runs of small RTL benches for unit tests
#-------------------------------------------------------------------------------
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(top, sources, plusargs, workdir):
    """Compile `sources` (paths from the project's root) with top `top`, run with plusargs; stdout lines."""
    vvp = os.path.join(workdir, f"{top}.vvp")
    src = [os.path.join(ROOT, s) for s in sources]
    c = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp] + src, capture_output=True, text=True)
    assert c.returncode == 0, f"iverilog failed:\n{c.stderr}"
    r = subprocess.run(["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in plusargs.items()],
                       capture_output=True, text=True, cwd=workdir)
    assert r.returncode == 0, f"vvp failed:\n{r.stdout}\n{r.stderr}"
    return r.stdout.splitlines()
