#-------------------------------------------------------------------------------
# test_bench_div.py  Divider bench: latency, periods, margin, counts
#-------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import div  # noqa: E402
import ngrun  # noqa: E402


def divider_edges(nint, d_release, latency):
    """Edges of an ideal divider that takes the ratio registered on ckl k at edge k + latency."""
    f, regs, rises, falls = div.lat_plan(nint, d_release)
    T = 1.0 / f
    e = [rises[1] + d_release]
    k = 1
    while len(e) < len(rises) - 1:
        k += 1
        r = regs[min(max(k - latency, 0), len(regs) - 1)]
        e.append(e[-1] + r * T)
    return f, regs, rises, np.array(e)


@pytest.mark.parametrize("nint", [15, 23])
def test_latency_two_edges_is_clean(nint):
    f, regs, rises, e = divider_edges(nint, 0.7e-9, 2)
    errors, eps = div.latency_check(e, rises, regs, f, 2)
    assert errors == 0
    # the plan centres the offsets on PHI and reaches near +-7/8 T_DCO
    v = [eps[k] for k in sorted(eps) if k >= 2]
    assert min(v) == pytest.approx(-0.875, abs=0.01)
    assert max(v) == pytest.approx(0.875, abs=0.01)


@pytest.mark.parametrize("latency", [1, 3])
def test_latency_off_by_one_is_caught(latency):
    f, regs, rises, e = divider_edges(15, 0.7e-9, latency)
    errors, _ = div.latency_check(e, rises, regs, f, 2)
    assert errors >= 3


def test_latency_missing_edge_is_an_error():
    f, regs, rises, e = divider_edges(23, 0.7e-9, 2)
    errors, _ = div.latency_check(np.delete(e, 5), rises, regs, f, 2)
    assert errors >= 1


def test_mash_mean_and_range():
    y = div.mash11(0.75, 64, 0.0, 0.0)
    assert np.mean(y) == pytest.approx(0.75, abs=0.05)
    assert set(y) <= {-1, 0, 1, 2}


def test_period_errors():
    f = 5e9
    t_rel = 5e-9
    ratio = {True: 20, False: 24}
    e = [t_rel + 0.3e-9]
    for r in (20, 20, 24, 24):
        e.append(e[-1] + r / f)
    at = lambda x: ratio[x < 12e-9]  # noqa: E731
    bad, seen, rel = div.period_errors(np.array(e), f, at, t_rel, "t")
    assert bad == 0 and seen == [20, 20, 24, 24] and rel == pytest.approx(300, abs=1e-6)
    e2 = list(e)
    e2[2] += 1 / f                      # a period of 21 and one of 19
    bad, _, _ = div.period_errors(np.array(e2), f, at, t_rel, "t")
    assert bad == 2
    bad, _, _ = div.period_errors(np.array([2e-9] + e), f, at, t_rel, "t")
    assert bad == 1                     # an edge while the divider is held
    with pytest.raises(ngrun.BenchError):
        div.period_errors(np.array(e[:1]), f, at, t_rel, "t")


def square(t, period, delay):
    return np.where(((t - delay) % period) < period / 2, 1.0, 0.0)


@pytest.mark.parametrize("early,late", [(0.2, 0.3), (0.3, 0.2)])
def test_retime_margin_picks_the_smaller(early, late):
    T = 200e-12
    t = np.arange(0, 20e-9, 0.5e-12)
    ckd = square(t, T, 0.0)
    # q1b changes early*T after a ckd edge, then late*T before one
    q1b = np.zeros_like(t)
    q1b[(t > 3e-9 + early * T) & (t < 4e-9 - late * T)] = 1.0
    m = div.retime_margin(t, q1b, ckd, 0.5, 1e-9, T)
    assert m == pytest.approx(100 * min(early, late), abs=0.5)


def test_retime_margin_needs_transitions():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ngrun.BenchError):
        div.retime_margin(t, np.zeros_like(t), square(t, 2e-10, 0), 0.5, 1e-9, 2e-10)


def test_cnt_errors():
    # 5.9375 GHz, 8 reference periods: 95 counts; the counter wraps at 1024
    assert div.cnt_errors([1000, 71], [8], 5.9375e9) == [0.0]
    assert div.cnt_errors([10, 106], [8], 5.9375e9) == [1.0]
    assert div.cnt_errors([10, 104], [8], 5.9375e9) == [1.0]
    with pytest.raises(ngrun.BenchError):
        div.cnt_errors([10], [8], 5.9375e9)


def test_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert div.crossings(t, v, 0.25).tolist() == [0.25]
    assert div.crossings(t, v, 0.25, False).tolist() == [2.75]


def counter_waves(extra_at=None):
    """ref and q0..q9 of an ideal gated counter from 1000 (wraps): counts ckp edges from ref edge 1 to 33."""
    vdd, tp = 0.7, 2.0 / div.F_CNT
    t = np.arange(0.0, 136e-9, 2e-12)
    rises, _ = div.periodic_ref(34)
    ref = np.where(((t - div.T0) % div.TREF < div.TREF / 2) & (t >= div.T0), vdd, 0.0)
    edges = np.arange(0.5e-9 + tp / 3, t[-1], tp)
    edges = edges[(edges > rises[1] + 20e-12) & (edges < rises[33] + 20e-12)]
    n = np.searchsorted(edges + 15e-12, t)
    if extra_at is not None:
        n = n + 2 * (t > extra_at)
    cnt = (1000 + n) % 1024
    q = [np.where((cnt >> b) & 1, vdd, 0.0) for b in range(10)]
    return t, [ref] + q, vdd, len(rises)


def read_windows(extra_at=None):
    t, cols, vdd, nref = counter_waves(extra_at)
    ckl = lambda j: div.T0 + div.TREF / 2 + (j - 1) * div.TREF  # noqa: E731
    counts = div.cnt_reads(t, cols, vdd, nref, ckl(1) + 0.1e-9, ckl(34) + 0.1e-9)
    return div.cnt_errors(counts, div.CNT_WINDOWS, div.F_CNT)


def test_nested_windows_known_answer():
    assert max(read_windows()) <= 1.0


def test_nested_windows_catch_a_double_count():
    # two counts too many in the first 8 periods show in every window
    err = read_windows(extra_at=10e-9)
    assert min(err) >= 1.0 and max(err) > 1.0


@pytest.mark.parametrize("f", [6.0e9, 7.2e9, 8.6e9])
def test_walk_plan_copies_between_reloads(f):
    T = 1.0 / f
    rises, falls, regs, t_rel, t_stop = div.walk_plan(f, div.RATIOS)
    e = [t_rel + div.WALK_DREL]
    for r in div.RATIOS:
        e.append(e[-1] + r * T)
    for j in range(1, len(div.RATIOS)):
        for lag in (2 * T, 4 * T):      # the copy: 1 to 2 ckp periods after ckl
            c = falls[j] + div.CLKQ + lag
            assert e[j - 1] + 0.3e-9 < c + T / 2 + 80e-12 < e[j] - 0.3e-9
    assert min(b - a for a, b in zip(rises, falls)) >= 4 * T         # ref high 2 ckp periods or more
    assert min(a - b for a, b in zip(rises[1:], falls)) >= 4 * T     # and low
    assert t_stop > e[-1]
    assert [r for _, r in regs] == div.RATIOS


def walk_edges(f, seq, stuck=False):
    rises, falls, regs, t_rel, t_stop = div.walk_plan(f, seq)
    e = [t_rel + div.WALK_DREL]
    for r in seq:
        e.append(e[-1] + (r - (r & 1 if stuck else 0)) / f)
    return np.array(e), t_rel


def test_walk_errors():
    f = 7.2e9
    e, t_rel = walk_edges(f, div.RATIOS)
    bad, seen, _ = div.walk_errors(e, f, div.RATIOS, t_rel, "t")
    assert bad == 0 and sorted(seen) == list(range(14, 29))
    e, _ = walk_edges(f, div.RATIOS, stuck=True)           # the swallow never stretches
    bad, _, _ = div.walk_errors(e, f, div.RATIOS, t_rel, "t")
    assert bad == 7
    bad, _, _ = div.walk_errors(np.delete(e, -1), f, div.RATIOS, t_rel, "t")
    assert bad == 8                                          # and the last period (16) missing
    bad, _, _ = div.walk_errors(np.concatenate([[2e-9], walk_edges(f, div.RATIOS)[0]]), f, div.RATIOS,
                                t_rel, "t")
    assert bad == 1                                          # an edge while the divider is held


def release_wave(t_pin, t_ckf, t_edge, T=250e-12, vdd=0.7):
    """ref rising at t_pin, ckv falling at t_ckf (then every T), div_rt rising at t_edge; 1 ps grid."""
    t = np.arange(0.0, 3e-9, 1e-12)
    ref = np.where(t >= t_pin, vdd, 0.0)
    ckv = np.where(((t - t_ckf) % T) < T / 2, 0.0, vdd)
    ckv[t < t_ckf - T / 2] = 0.0
    rt = np.where(t >= t_edge, vdd, 0.0)
    return t, ckv, ref, rt


def test_release_latency_from_the_aligning_edge():
    t, ckv, ref, rt = release_wave(1.0e-9, 1.1e-9, 2.0e-9)
    assert div.release_latency(t, ckv, ref, rt, 0.35, 0.5e-9, "x") == pytest.approx(0.9e-9, abs=2e-12)
    # a ckv fall before ref does not align it: the next one does
    t, ckv, ref, rt = release_wave(1.0e-9, 0.95e-9, 2.0e-9)
    assert div.release_latency(t, ckv, ref, rt, 0.35, 0.5e-9, "x") == pytest.approx(0.8e-9, abs=2e-12)


def test_release_latency_without_a_divider_edge_fails():
    t, ckv, ref, rt = release_wave(1.0e-9, 1.1e-9, 5.0e-9)
    with pytest.raises(ngrun.BenchError):
        div.release_latency(t, ckv, ref, rt, 0.35, 0.5e-9, "x")
    with pytest.raises(ngrun.BenchError):
        div.release_latency(t, ckv, ref, rt, 0.35, 2.5e-9, "x")


def test_release_fit_known_answer():
    f4, f6 = 3.9375e9, 5.9375e9
    lat = {f6: [60e-12 + 3 / f6, 60e-12 + 4 / f6], f4: [60e-12 + 3 / f4, 60e-12 + 4 / f4]}
    out = div.release_fit(lat)
    assert out["periods"] == pytest.approx([3.0, 4.0], abs=1e-6)
    assert out["fixed_s"] == pytest.approx([60e-12, 60e-12], abs=1e-15)
    with pytest.raises(ngrun.BenchError):
        div.release_fit({f4: lat[f4]})


def copy_wave(copies_en, falls, changes, T=1e-9, vdd=0.7):
    """ckp rising every T from 0.1 ns; en high over the ckp period before each copy edge; ref falling at
    falls (high from 1 ns before); r0 toggling at changes; 1 ps grid."""
    t = np.arange(0.0, 12e-9, 1e-12)
    ckp = np.where(((t - 0.1e-9) % T) < T / 2, vdd, 0.0)
    en = np.zeros_like(t)
    for c in copies_en:
        en[(t > c - T + 0.05e-9) & (t < c + 0.05e-9)] = vdd
    ref = np.zeros_like(t)
    for f in falls:
        ref[(t > f - 1e-9) & (t < f)] = vdd
    r0 = np.zeros_like(t)
    for k, c in enumerate(changes):
        r0[t >= c] = vdd * ((k + 1) % 2)
    return t, ckp, en, ref, [r0]


def test_copy_window_known_answer():
    # copies on the ckp edges at 3.1 and 8.1 ns; ref falls at 2.7 and 7.5 ns; r moves at 1.0, 4.0 and 7.9 ns
    t, ckp, en, ref, rb = copy_wave([3.1e-9, 8.1e-9], [2.7e-9, 7.5e-9], [1.0e-9, 4.0e-9, 7.9e-9])
    after, setup, hold = div.copy_window(t, ckp, en, ref, rb, 0.35)
    assert after == pytest.approx(0.4e-9, abs=3e-12)
    assert setup == pytest.approx(0.2e-9, abs=3e-12)
    assert hold == pytest.approx(0.9e-9, abs=3e-12)


def test_copy_window_late_ratio_reads_as_a_short_hold():
    # r moves 20 ps after the copy at 3.1 ns: the copy took the old ratio
    t, ckp, en, ref, rb = copy_wave([3.1e-9, 8.1e-9], [2.7e-9, 7.5e-9], [1.0e-9, 3.12e-9, 6.0e-9])
    _, _, hold = div.copy_window(t, ckp, en, ref, rb, 0.35)
    assert hold == pytest.approx(20e-12, abs=3e-12)


def test_copy_window_without_copies_fails():
    t, ckp, en, ref, rb = copy_wave([], [2.7e-9], [1.0e-9])
    with pytest.raises(ngrun.BenchError):
        div.copy_window(t, ckp, en, ref, rb, 0.35)


def test_sdc_values_and_ratio_times(tmp_path):
    sdc = tmp_path / "x.sdc"
    sdc.write_text("set period 4000\nset ratio_budget 1200\n")
    assert div.sdc_value("ratio_budget", str(sdc)) == pytest.approx(1.2e-9)
    with pytest.raises(ngrun.BenchError):
        div.sdc_value("ref_to_ckl", str(sdc))
    rises = [0.0, 4e-9, 8e-9, 12e-9]
    top = div.sdc_value("ref_to_ckl") + div.sdc_value("to_block")
    late = div.sdc_value("ratio_budget")
    got = div.ratio_times(rises, 3, early=True)
    assert got == pytest.approx([4e-9 + top + div.CLKQ, 8e-9 + top + late, 12e-9 + top + div.CLKQ])
