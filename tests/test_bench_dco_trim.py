#-------------------------------------------------------------------------------
# test_bench_dco_trim.py  Trim pick, window guess and drift header
#-------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import dco  # noqa: E402
import dcotrim  # noqa: E402
import drift  # noqa: E402
import ngrun  # noqa: E402

# band 18, fine 128 at each trim, tt, Rr 4.5k (the header's scratch runs)
TT = [2.96 * r for r in dco.TRIM_RATIO]


def test_pick_tt():
    assert dcotrim.pick(4.0, TT.__getitem__) == (2, [4, 2, 3])
    assert dcotrim.pick(5.9375, TT.__getitem__) == (5, [4, 6, 5])
    assert dcotrim.pick(6.0, TT.__getitem__) == (5, [4, 6, 5])


def test_pick_ends():
    assert dcotrim.pick(1.0, TT.__getitem__) == (0, [4, 2, 1])
    assert dcotrim.pick(20.0, TT.__getitem__) == (7, [4, 6, 7])


def test_pick_threshold():
    # below channel x 1.0703 is kept, at or above it is not
    f = [1.0] * 8
    f[4] = 6.0 * dcotrim.THRESHOLD - 1e-6
    assert dcotrim.pick(6.0, lambda k: f[k] if k <= 4 else 99.0)[0] == 4
    f[4] = 6.0 * dcotrim.THRESHOLD
    assert dcotrim.pick(6.0, lambda k: f[k] if k <= 4 else 99.0)[0] == 3


def test_guess_ends():
    assert dco.f_guess_ghz(0, 0) == pytest.approx(3.33, rel=0.01)
    assert dco.f_guess_ghz(31, 255) == pytest.approx(8.03, rel=0.01)
    assert dco.f_guess_ghz(18, 128, 7) / dco.f_guess_ghz(18, 128, 0) == pytest.approx(2.685)


def test_drift_header(tmp_path, monkeypatch):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    p = drift.header_at(str(tmp_path), -40)
    assert open(p).read() == "* tt\n.temp -40\n.param vdd=0.7\n"
    h.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(ngrun.BenchError):
        drift.header_at(str(tmp_path), 125)
