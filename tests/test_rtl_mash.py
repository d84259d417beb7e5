#-------------------------------------------------------------------------------
# test_rtl_mash.py  conrill_mash: mean ratio, range, accumulated error
#-------------------------------------------------------------------------------
import re

import pytest

from rtl_sim import run

F = 1 << 20
NCYC = 4096
# (n_int, frac): the loop's channel set (architecture, "Loop") and two long-period fractions
CHANNELS = [(23, 786432), (16, 0), (16, F >> 6), (20, (F >> 1) + (F >> 6)), (23, F - (F >> 6)),
            (24, 0), (16, 1), (21, 0x5A5A5)]


@pytest.mark.parametrize("nint,frac", CHANNELS)
def test_mash(nint, frac, tmp_path):
    out = run("tb_mash", ["rtl/conrill_mash.sv", "tests/rtl/tb_mash.sv"],
              {"nint": nint, "frac": frac, "ncyc": NCYC}, str(tmp_path))
    assert not any(l.startswith("HELD_WRONG") for l in out), out
    res = [l for l in out if l.startswith("RESULT")]
    assert len(res) == 1, out
    v = {k: int(x) for k, x in re.findall(r"(\w+)=(-?\d+)", res[0])}
    n = nint + frac / F
    mean = v["sum_r"] / NCYC
    print(f"N = {n:.7f}: mean ratio {mean:.7f} over {NCYC} cycles, r {v['rmin']}..{v['rmax']}")
    assert abs(mean - n) < 1.0 / NCYC          # |sum(r - N)| = |eps_acc| < 1 UI
    assert v["rmin"] >= nint - 1 and v["rmax"] <= nint + 2
    assert v["bad_range"] == 0
    assert v["bad_eps"] == 0                   # eps_acc == sum(r - N) and |eps_acc| < 1 UI each cycle
    if frac:
        assert v["rmax"] > v["rmin"]           # the modulator moves the ratio
