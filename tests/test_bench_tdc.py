#-------------------------------------------------------------------------------
# test_bench_tdc.py  Converter bench: residue path, spectrum figures
#-------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import tdc  # noqa: E402

VDD = 0.7
DT = 0.5e-12


def ramp(t, t0, tr, rising):
    """0-to-VDD (or VDD-to-0) edge of 10-90 % time tr centred at t0."""
    v = np.clip((t - t0) / (tr / 0.8) + 0.5, 0, 1) * VDD
    return v if rising else VDD - v


def synthetic(cycles, c1_rise, c1_fall, drift):
    """Waveforms of ring 1's nodes, en1 and en2 over whole reference cycles: in each cycle one node
    switches at t_last (alternating direction), en2 rises C1 later (by direction) and falls at en1 + C2;
    the held node n4 sits at mid-rail and moves by `drift` (s of phase) over the idle span."""
    t = np.arange(0, tdc.T0 + tdc.T_REF * (cycles + 1), DT)
    ring = np.zeros((len(t), 5))
    en = np.zeros((len(t), 2))
    starts = tdc.T0 + tdc.T_REF * np.arange(cycles)
    slew = 0.8 * VDD / 10e-12
    for k, t_ref in enumerate(starts):
        rising = k % 2 == 0
        t_on, t_off = t_ref + 30e-12, t_ref + 400e-12 + 3e-12 * k
        t_last = t_off - 5e-12
        c1 = c1_rise if rising else c1_fall
        c2 = 150e-12
        m = (t >= t_ref) & (t < t_ref + tdc.T_REF)
        en[m, 0] = np.where(t[m] < t_off - 20e-12, ramp(t[m], t_on, 10e-12, True),
                            ramp(t[m], t_off, 10e-12, False))
        en[m, 1] = np.where(t[m] < t_last + c1 + 20e-12, ramp(t[m], t_last + c1, 10e-12, True),
                            ramp(t[m], t_off + c2, 10e-12, False))
        ring[m, 0] = ramp(t[m], t_last, 10e-12, rising)
        hold = t_off + 50e-12
        ring[m, 4] = np.where(t[m] < hold, 0.5 * VDD,
                              0.5 * VDD + slew * drift * (t[m] - hold) / (tdc.T_REF - 110e-12))
        ring[m, 4] = np.where(t[m] < t_on, 0.5 * VDD, ring[m, 4])
    return t, en, ring, starts


def test_crossings():
    t = np.arange(0, 100e-12, 1e-12)
    v = ramp(t, 40e-12, 10e-12, True)
    (tc, d), = tdc.crossings(t, v, VDD / 2)
    assert d == 1 and abs(tc - 40e-12) < 0.01e-12


def test_residue_path_c1_by_direction():
    t, en, ring, starts = synthetic(8, 80e-12, 70e-12, 0.0)
    rs = tdc.residue_path(t, en, ring, VDD, starts[:-1])
    ok = ~np.isnan(rs[:, 0])
    assert ok.sum() == len(starts) - 1
    assert np.allclose(rs[ok & (rs[:, 1] > 0), 0], 80e-12, atol=0.2e-12)
    assert np.allclose(rs[ok & (rs[:, 1] < 0), 0], 70e-12, atol=0.2e-12)
    assert np.allclose(rs[ok, 2], 5e-12, atol=0.2e-12)
    figs = tdc.residue_figures(rs, np.arange(len(rs), dtype=float))
    assert abs(figs["c1_dir_ps"] - 10.0) < 0.3


def test_spectrum_slopes():
    rng = np.random.default_rng(7)
    q = rng.uniform(-0.5, 0.5, 1024 + 2) * 9e-12
    first = np.diff(q)[1:]
    second = np.diff(q, 2)
    s1 = [first[k * 256:(k + 1) * 256] * 1e12 for k in range(4)]
    s2 = [second[k * 256:(k + 1) * 256] * 1e12 for k in range(4)]
    inb1, slope1 = tdc.spectrum_figures(s1)
    inb2, slope2 = tdc.spectrum_figures(s2)
    assert 14 < slope1 < 26 and 33 < slope2 < 46
    assert inb2 < inb1 < 1.0


def test_decode_stage1():
    # position 10 * c1 + ring state; a window of 23 steps from state 0, count 0
    def bits(pos, s2=0):
        c1, st = divmod(pos, 10)
        p = next(b for b in _ring_bits() if tdc.ring_state(b) == st)
        p2 = next(b for b in _ring_bits() if tdc.ring_state(b) == s2)
        return [0] + [(c1 >> k) & 1 for k in range(6)] + list(p) + list(p2)
    seq = [bits(0), bits(23), bits(46), bits(69)]
    y, y1, ym = tdc.decode(seq)
    assert list(y1) == [23, 23] and math.isclose(y[0], 23)


def _ring_bits():
    for n in range(32):
        yield [(n >> k) & 1 for k in range(5)]


def test_tracking_figures():
    rng = np.random.default_rng(3)
    e1 = rng.uniform(0, 9e-12, 41)
    err1 = e1[:-1] - e1[1:]                              # stage 1's error, window to window
    w2 = 40e-12 + e1[1:]                                 # en2's width follows the residue
    dw2 = np.diff(np.append(40e-12 + e1[0], w2))
    figs = tdc.tracking_figures(dw2, err1, 9e-12 - e1)
    assert abs(figs["resid_gain"] - 1) < 1e-6 and figs["resid_track_ps"] < 1e-6
    assert abs(figs["stop_spread_ps"] - 9 / math.sqrt(12)) < 0.6
    half = tdc.tracking_figures(0.5 * dw2, err1, 9e-12 - e1)
    assert abs(half["resid_gain"] - 0.5) < 1e-6
