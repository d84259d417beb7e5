#-------------------------------------------------------------------------------
# test_bench_bufs.py  Buffer bench: slew, crossings, power
#-------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import bufs  # noqa: E402
import ngrun  # noqa: E402

VDD = 0.7
T = 1 / 6e9


def trapezoid(t, rise, fall):
    """0 to VDD clock of period T, linear 0-100 % edges of the given lengths."""
    ph = t % T
    up = np.clip(ph / rise, 0, 1)
    down = np.clip((ph - T / 2) / fall, 0, 1)
    return VDD * np.where(ph < T / 2, up, 1 - down)


@pytest.mark.parametrize("rise,fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_slew_picks_the_slower_edge(rise, fall):
    t = np.arange(0, 20 * T, 0.1e-12)
    s = bufs.slew_pct(t, trapezoid(t, rise, fall), VDD, 2 * T, 18 * T, T)
    assert s == pytest.approx(0.8 * max(rise, fall) / T * 100, rel=0.01)


def test_slew_refuses_a_flat_output():
    t = np.arange(0, 20 * T, 0.5e-12)
    with pytest.raises(ngrun.BenchError):
        bufs.slew_pct(t, np.full_like(t, 0.3), VDD, 2 * T, 18 * T, T)


def test_slew_refuses_a_slow_edge():
    # a rise of 0.4 T: 10-90 % takes 0.32 T, measured; the same clock three times slower takes 0.96 T
    t = np.arange(0, 40 * T, 0.2e-12)
    assert bufs.slew_pct(t, trapezoid(t, 0.4 * T, 20e-12), VDD, 2 * T, 38 * T, T) == pytest.approx(32, rel=0.02)
    with pytest.raises(ngrun.BenchError):
        bufs.slew_pct(t, trapezoid(t / 3, 0.4 * T, 20e-12), VDD, 2 * T, 38 * T, T)


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert bufs.crossings(t, v, 0.5, +1).tolist() == [0.5]
    assert bufs.crossings(t, v, 0.5, -1).tolist() == [2.5]


def test_mean_power_sign_and_value():
    t = np.linspace(0, 1e-9, 101)
    i = np.full_like(t, -2e-3)           # the supply source sources 2 mA
    assert bufs.mean_power(t, i, VDD, 0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(ngrun.BenchError):
        bufs.mean_power(t, i, VDD, 0, 5e-11)


def test_read_wr_refuses_missing(tmp_path):
    with pytest.raises(ngrun.BenchError):
        bufs.read_wr(str(tmp_path / "none.txt"), ["time"])
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n" + "".join(f"{k} {k}\n" for k in range(20)))
    with pytest.raises(ngrun.BenchError):
        bufs.read_wr(str(p), ["time", "v(b)"])
