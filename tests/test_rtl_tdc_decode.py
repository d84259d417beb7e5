#-------------------------------------------------------------------------------
# test_rtl_tdc_decode.py  Converter decode: RTL against the bench's decode
#-------------------------------------------------------------------------------
"""conrill_tdc_decode at both orders gives, on seeded random raw words, the y, sat and cal_steps that the
converter bench's own decode (benches/tdc.py) computes from the same words, and y's parts (count, state
steps, sign and magnitude) rebuild it."""
import importlib.util
import os
import re

import pytest

from rtl_sim import ROOT, run

spec = importlib.util.spec_from_file_location("tdc_bench", os.path.join(ROOT, "benches", "tdc.py"))
tdc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc)

SAT_STEPS = 150


def fields(r):
    c1 = (r >> 1) & 63
    pos = 10 * c1 + tdc.ring_state([(r >> (7 + k)) & 1 for k in range(5)])
    return pos, tdc.ring_state([(r >> (16 + k)) & 1 for k in range(5)])


def model(raws):
    """(y first order, y second order, sat, cal) after each capture of raws. The reset clears r and the
    histories; one capture of a zero word comes between the reset and the first raw word."""
    r, p1_d1, p1_d2, s2_d1, y2_d1 = 0, 0, 0, 0, 0
    out = []
    for k, new in enumerate([0] + list(raws)):
        pos, s2 = fields(r)                                  # the histories step on the old r
        y2 = tdc.mod_diff(s2, s2_d1, 10)
        p1_d2, p1_d1, s2_d1, y2_d1, r = p1_d1, pos, s2, y2, new
        pos, s2 = fields(r)
        y1 = tdc.mod_diff(pos, p1_d1, 640)
        y2 = tdc.mod_diff(s2, s2_d1, 10)
        sg = -1 if r & 1 else 1
        if k:
            out.append((sg * y1, sg * (y1 + y2 - y2_d1), int(y1 >= SAT_STEPS), tdc.mod_diff(pos, p1_d2, 640)))
    return out


@pytest.mark.parametrize("seed", [1, 7])
def test_decode(seed, tmp_path):
    lines = run("tb_tdc_decode", ["rtl/conrill_tdc_decode.sv", "tests/rtl/tb_tdc_decode.sv"],
                {"ncyc": 300, "seed": seed}, str(tmp_path))
    rows = [{k: int(v) for k, v in re.findall(r"(\w+)=(-?\d+)", l)} for l in lines if l.startswith("W ")]
    assert len(rows) == 300, lines[-5:]
    want = model([r["raw"] for r in rows])
    for r, (ya, yb, sat, cal) in zip(rows, want):
        assert (r["y1"], r["y2"], r["sat"], r["cal"], r["sat2"], r["cal2"]) == (ya, yb, sat, cal, sat, cal), r
    parts = [{k: int(v) for k, v in re.findall(r"(\w+)=(-?\d+)", l)} for l in lines if l.startswith("P ")]
    assert len(parts) == 300, lines[-5:]
    for r, p in zip(rows, parts):
        sg = -1 if r["raw"] & 1 else 1
        for k, y in (("1", r["y1"]), ("2", r["y2"])):
            assert p["neg" + k] == (r["raw"] & 1), (r, p)
            assert 0 <= p["cnt" + k] <= 64 and sg * (10 * p["cnt" + k] + p["st" + k]) == y, (r, p)
            assert p["abs" + k] == abs(y), (r, p)
        assert -9 <= p["st1"] <= 9, p
