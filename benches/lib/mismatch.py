#-------------------------------------------------------------------------------
# mismatch.py  Named mismatch draws over a flattened subcircuit
#-------------------------------------------------------------------------------
"""Each kit device's delvtrand from N(0, 15 mV / sqrt(nfin)), one value a flattened instance (names
sorted), from Python's random.Random(seed): the same draw for the same seed and netlist."""
import math
import random
import re

import ngrun

SIGMA_1FIN = 15e-3                     # V, threshold sigma of a one-fin device


def read_subckts(paths):
    """{name: body lines} from SPICE files (first definition wins, as in ngspice)."""
    subs = {}
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        cur = None
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            low = line.lower()
            if low.startswith(".subckt"):
                name = line.split()[1].lower()
                cur = None if name in subs else name
                if cur:
                    subs[cur] = []
            elif low.startswith(".ends"):
                cur = None
            elif cur:
                subs[cur].append(line)
    return subs


def flat_devices(subs, top, prefix):
    """[(instance path as ngspice names it, nfin)] of every kit device under an instance of top."""
    out = []
    for line in subs[top]:
        f = line.split()
        name = f[0].lower()
        if name.startswith("n"):
            m = re.search(r"nfin\s*=\s*(\d+)", line, re.I)
            if not m:
                raise ngrun.BenchError(f"device without nfin: {line}")
            out.append((f"n.{prefix}.{name}", int(m.group(1))))
        elif name.startswith("x"):
            sub = f[-1].lower()
            if sub not in subs:
                raise ngrun.BenchError(f"subcircuit {sub} is not defined")
            out += flat_devices(subs, sub, f"{prefix}.{name}")
    return out


def draw_alters(devs, seed):
    """ngspice alter lines of one named draw; none for seed None (nominal devices)."""
    if seed is None:
        return []
    rng = random.Random(seed)
    return [f"alter @{p}[delvtrand]={rng.gauss(0.0, SIGMA_1FIN / math.sqrt(nf)):.6e}"
            for p, nf in sorted(devs)]
