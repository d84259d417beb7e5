#-------------------------------------------------------------------------------
# test_model_measure.py  Arithmetic of the model bench's block measurements
#-------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest
from scipy.signal import welch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import model_measure as mm  # noqa: E402
from ngrun import BenchError  # noqa: E402


# ---- edges and periods --------------------------------------------------------

def test_crossings_of_a_sine():
    f = 1e9
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * math.pi * f * t)
    up = mm.crossings(t, v, 0.0, +1)
    down = mm.crossings(t, v, 0.0, -1)
    assert np.allclose(up, [1e-9, 2e-9], atol=1e-15)
    assert np.allclose(down, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


def test_period_and_frequency_from_edges():
    edges = 3e-9 + np.arange(9) * 166.7e-12
    assert mm.period_from_edges(edges) == pytest.approx(166.7e-12, rel=1e-9)
    with pytest.raises(BenchError):
        mm.period_from_edges(edges[:2])


def test_kick_shift_sign_and_size():
    per = 170e-12
    edges = np.arange(40) * per
    t_kick = 20.3 * per
    late = edges + np.where(edges > t_kick, 2e-12, 0.0)
    shift, p = mm.kick_shift(late, t_kick, 3, 2)
    assert shift == pytest.approx(2e-12, abs=1e-16)
    assert p == pytest.approx(per, rel=1e-9)
    early = edges - np.where(edges > t_kick, 1e-12, 0.0)
    assert mm.kick_shift(early, t_kick, 3, 2)[0] == pytest.approx(-1e-12, abs=1e-16)
    with pytest.raises(BenchError):
        mm.kick_shift(edges, 39.5 * per, 3, 2)


def edges_of(frac, t, f0):
    """Edge times of a clock whose relative frequency deviation is frac(t)."""
    phase = f0 * np.cumsum(1 + frac) * (t[1] - t[0])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_fit_triangle_sign_size_and_drift():
    f0, amp, per = 6e9, 5e-3, 40e-9
    t = np.linspace(0, per, 1_000_001)
    u = t / per
    tri = amp * np.where(u < 0.25, 4 * u, np.where(u < 0.75, 2 - 4 * u, 4 * u - 4))
    assert mm.fit_triangle(edges_of(0.22 * tri, t, f0), 0.0, per, amp) == pytest.approx(0.22, rel=0.01)
    assert mm.fit_triangle(edges_of(-0.22 * tri, t, f0), 0.0, per, amp) == pytest.approx(-0.22, rel=0.01)
    # a slow drift of the frequency as large as the triangle's own swing is taken out
    drift = 1e-3 * t / per
    drifted = edges_of(0.22 * tri + drift, t, f0)
    assert mm.fit_triangle(drifted, 0.0, per, amp) == pytest.approx(0.22, rel=0.01)


def test_fit_tones_recovers_each_tone():
    f0, amp = 6e9, 5e-3
    t = np.linspace(0, 33.3e-9, 1_000_001)
    w30, w100 = 2 * math.pi * 30e6, 2 * math.pi * 100e6
    frac = amp * (0.25 * np.sin(w30 * t) - 0.30 * np.sin(w100 * t + 0.4))
    s30, s100 = mm.fit_tones(edges_of(frac, t, f0), (30e6, 100e6), 0.0, amp)
    assert s30 == pytest.approx(0.25, rel=0.02)
    assert s100 == pytest.approx(0.30, rel=0.02)
    # the two tones in the other order of size
    frac = amp * (0.40 * np.sin(w30 * t) + 0.10 * np.sin(w100 * t))
    s30, s100 = mm.fit_tones(edges_of(frac, t, f0), (30e6, 100e6), 0.0, amp)
    assert s30 == pytest.approx(0.40, rel=0.02)
    assert s100 == pytest.approx(0.10, rel=0.05)


def test_edge_slope():
    t = np.linspace(0, 1e-9, 1001)
    v = 1e9 * 0.7 * t            # 0.7 V/ns ramp
    assert mm.edge_slope(t, v, 0.35, 0.0) == pytest.approx(0.7e9, rel=1e-6)
    with pytest.raises(BenchError):
        mm.edge_slope(t, -v, -0.35, 0.0)


# ---- impulse sensitivity and phase noise --------------------------------------

def test_periodic_interp_and_lag():
    xs = np.arange(10) / 10
    ys = np.sin(2 * math.pi * xs)
    assert mm.periodic_interp(0.95, xs, ys) == pytest.approx(0.5 * (ys[9] + ys[0]))
    n = 240
    x = np.arange(n) / n
    v1 = np.sin(2 * math.pi * x)
    v2 = np.sin(2 * math.pi * (x - 0.3))          # lags by 0.3 of a period
    assert mm.lag_of(v1, v2, n) == pytest.approx(0.3, abs=2e-3)
    assert mm.lag_of(v2, v1, n) == pytest.approx(0.7, abs=2e-3)


def test_isf_integral_against_a_random_walk():
    # edges whose time error takes independent steps of variance c T each period: L = f0^2 c / df^2
    rng = np.random.default_rng(1)
    f0 = 1e9
    c = 1e-26                       # s^2 a second of time
    n = 1 << 18
    tau = np.cumsum(rng.normal(0.0, math.sqrt(c / f0), n))
    phi = 2 * math.pi * f0 * tau
    fr, s_phi = welch(phi, fs=f0, nperseg=1 << 14, detrend="linear")
    df = 1e6
    k = np.argmin(np.abs(fr - df))
    l_sim = 10 * math.log10(s_phi[k] / 2)
    l_eq = mm.l_from_diffusion(f0, c, [0.0], [fr[k]])[0]
    assert l_sim == pytest.approx(l_eq, abs=0.6)
    # a white current noise S (A^2/Hz, one-sided) through a constant sensitivity h (s/C): c = h^2 S / 2
    h, s_i = 300.0, 2e-22
    c2 = h * h * s_i / 2
    assert mm.l_from_diffusion(6e9, c2, [0.0], [1e6])[0] == pytest.approx(
        10 * math.log10(36e18 * c2 / 1e12), abs=1e-9)


def test_edge_noise_to_phase_noise():
    # white edge jitter sigma at f_clk: L = 4 pi^2 f_clk sigma^2, flat; checked on a sampled sequence
    rng = np.random.default_rng(2)
    f_clk, sigma = 250e6, 1e-12
    dens = mm.white_edge_density(sigma, f_clk)
    assert dens == pytest.approx(2 * sigma ** 2 / f_clk)
    l_eq = mm.l_from_edge_noise(f_clk, dens, [0.0], [1e6])[0]
    assert l_eq == pytest.approx(10 * math.log10(4 * math.pi ** 2 * f_clk * sigma ** 2), abs=1e-9)
    phi = 2 * math.pi * f_clk * rng.normal(0.0, sigma, 1 << 18)
    fr, s_phi = welch(phi, fs=f_clk, nperseg=1 << 12)
    assert 10 * math.log10(np.mean(s_phi[10:-10]) / 2) == pytest.approx(l_eq, abs=0.3)
    with pytest.raises(BenchError):
        mm.l_from_edge_noise(f_clk, 0.0, [0.0], [1e6])


def test_device_spectra_split_flicker_from_thermal():
    f = np.logspace(4, 10, 25)
    fl = 1e-8 / np.sqrt(f)                      # amplitude, 1/f in power
    th = np.full_like(f, 2e-12)
    raw = {"frequency": f, "onoise_spectrum": np.sqrt(fl ** 2 + th ** 2),
           "onoise_n.x.n1": np.sqrt(fl ** 2 + th ** 2), "onoise_n.x.n1_1overf": fl,
           "onoise_n.x.n1_id": th}
    devs = mm.device_spectra(raw, "test")
    assert list(devs) == ["n.x.n1"]
    assert devs["n.x.n1"][0] == pytest.approx(np.full_like(f, 4e-24), rel=1e-9)
    assert devs["n.x.n1"][1] is fl
    sigma, f2, fl_in = mm.edge_sigma(raw, 2.0)
    assert sigma ** 2 == pytest.approx(4e-24 * (1e10 - 1e4) / 4, rel=0.02)
    assert fl_in[0] == pytest.approx(fl[0] ** 2 / 4)


# ---- converter ---------------------------------------------------------------------

def test_ring_state_and_position():
    # ring nodes n = ~p; all ten states of a running 5-stage inverting ring in order
    n = [0, 1, 0, 1, 0]
    seen = []
    for _ in range(10):
        p = [1 - b for b in n]
        seen.append(mm.ring_state(p))
        # the stage waiting to switch flips
        j = next(k for k in range(5) if n[k] == n[k - 1])
        n[j] = 1 - n[j]
    assert sorted(seen) == list(range(10))
    assert all((b - a) % 10 == 1 for a, b in zip(seen, seen[1:]))
    bits = [0] + [1, 0, 1, 0, 0, 0] + [1 - b for b in [0, 1, 0, 1, 0]] + [0] * 5
    assert mm.stage1_position(bits) == 10 * 5 + mm.ring_state([1, 0, 1, 0, 1])


def test_fit_step_and_error_sign():
    x = np.linspace(150e-12, 650e-12, 16)
    step = 9e-12
    y = np.floor(x / step)
    s, off, err = mm.fit_step(x, y)
    assert s == pytest.approx(step, rel=0.02)
    assert np.max(np.abs(err)) < step
    # a word that falls as the interval grows is refused
    with pytest.raises(BenchError):
        mm.fit_step(x, -y)
    with pytest.raises(BenchError):
        mm.fit_step(x, np.ones_like(x))


def held_chain(x, gain, offset, curve, q0):
    """Stage-1 words of consecutive windows of a ring that holds its phase: floor of the running
    phase's growth (curve: the Legendre terms' coefficients, in steps)."""
    q, out = q0, []
    for xi in x:
        total = q + gain * xi + offset + float(mm.curve_terms([xi])[0] @ np.asarray(curve))
        word = np.floor(total)
        q = total - word
        out.append(word)
    return np.array(out)


@pytest.mark.parametrize("steps", [(9.3e-12, 8.8e-12), (8.8e-12, 9.3e-12)])
def test_fit_words_known_answer_both_orders(steps):
    rng = np.random.default_rng(3)
    curve = (0.8, -0.6)
    chains = []
    for j, st in enumerate(steps):
        x = mm.INTERVALS[rng.permutation(len(mm.INTERVALS))]
        chains.append((x, held_chain(x, 1 / st, 2.0 + j, curve, 0.3 + 0.4 * j)))
    g, o, cc, read_res, sum_res = mm.fit_words(chains)
    assert 1 / g[0] == pytest.approx(steps[0], rel=0.02)
    assert 1 / g[1] == pytest.approx(steps[1], rel=0.02)
    assert cc == pytest.approx(curve, abs=0.4)
    # quantisation alone is left: within one step a read, and a step in the running sums
    assert np.max(np.abs(read_res)) < 1.2
    assert np.ptp(sum_res) < 1.2


def test_fit_words_smooths_single_read_scatter():
    # a straight converter: the fitted curve stays well inside the single reads' scatter
    rng = np.random.default_rng(5)
    xs = np.linspace(150e-12, 650e-12, 51)
    fitted, single = [], []
    for _ in range(40):
        chains = []
        for st in (9.3e-12, 8.9e-12):
            x = mm.INTERVALS[rng.permutation(len(mm.INTERVALS))]
            chains.append((x, held_chain(x, 1 / st, 1.0, (0.0, 0.0), rng.random())))
        g, o, cc, _, _ = mm.fit_words(chains)
        fitted.append(np.sqrt(np.mean((2 / (g[0] + g[1]) * (mm.curve_terms(xs) @ cc)) ** 2)))
        single.append(np.sqrt(np.mean(mm.fit_step(*chains[0])[2] ** 2)))
    assert np.mean(fitted) < 0.5 * np.mean(single)


def test_fit_words_refuses_short_or_falling_chains():
    x = mm.INTERVALS
    y = held_chain(x, 1 / 9e-12, 0.0, (0.0, 0.0), 0.5)
    with pytest.raises(BenchError):
        mm.fit_words([(x[:3], y[:3]), (x, y)])
    with pytest.raises(BenchError):
        mm.fit_words([(x, -y), (x, -y)])


def test_held_words_flags_a_moving_bit():
    t = np.linspace(0, 4e-9, 4001)
    w = np.zeros((len(t), 2))
    w[:, 0] = np.where(t > 1.0e-9, 0.7, 0.0)      # moves 0.1 ns after the first sample
    w[:, 1] = 0.7
    bits, quiet = mm.held_words(t, w, 0.7, [0.9e-9, 3.0e-9])
    assert quiet == [False, True]
    assert bits.tolist() == [[0, 1], [1, 1]]


def test_ramp_nodeset_leaves_out_internal_nodes():
    t = np.array([0.0, 1e-9, 2e-9])
    raw = {"time": t, "v(xt.p1)": np.array([0.0, 0.4, 0.8]), "xt.q1b": np.array([0.7, 0.7, 0.7]),
           "n.xt.np1d#dint": np.zeros(3), "vdd#branch": np.zeros(3)}
    text = " ".join(mm.ramp_nodeset(raw, 1.5e-9))
    assert "v(xt.p1)=0.600000" in text and "v(xt.q1b)=0.700000" in text
    assert "#" not in text and "branch" not in text
    with pytest.raises(BenchError):
        mm.ramp_nodeset({"v(a)": t}, 0.0)


def test_channel_band_picks_nearest_middle():
    f = np.zeros((mm.NBANDS, 3))
    for b in range(mm.NBANDS):
        f[b] = 4e9 + b * 70e6 + np.array([0, 150e6, 300e6])
    b = mm.channel_band(f)
    assert f[b, 0] <= mm.F_CHANNEL <= f[b, 2]
    assert all(abs(f[b, 1] - mm.F_CHANNEL) <= abs(f[k, 1] - mm.F_CHANNEL)
               for k in range(mm.NBANDS) if f[k, 0] <= mm.F_CHANNEL <= f[k, 2])
    with pytest.raises(BenchError):
        mm.channel_band(f * 0.5)


# ---- ngspice outputs that must fail ------------------------------------------------

def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(BenchError):
        mm.read_wave(str(tmp_path / "none.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a) v(b)\n" + "\n".join(f"{k}e-12 0.1 x" for k in range(20)))
    with pytest.raises(BenchError):
        mm.read_wave(str(bad), 2)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n" + "\n".join(f"{k}e-12 0.1" for k in range(20)))
    with pytest.raises(BenchError):
        mm.read_wave(str(short), 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("time v(a)\n" + "\n".join(f"{k}e-12 nan" for k in range(20)))
    with pytest.raises(BenchError):
        mm.read_wave(str(nan), 1)


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(BenchError):
        mm.read_raw_ascii(str(tmp_path / "none.raw"))
    good = ("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
            "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e4\n\t2e-9\n 1\t1e5\n\t1e-9\n")
    p = tmp_path / "good.raw"
    p.write_text(good)
    r = mm.read_raw_ascii(str(p))
    assert r["onoise_spectrum"].tolist() == [2e-9, 1e-9]
    p.write_text(good.replace("\t1e-9\n", ""))
    with pytest.raises(BenchError):
        mm.read_raw_ascii(str(p))
    p.write_text(good.replace("2e-9", "2e-9x"))
    with pytest.raises(BenchError):
        mm.read_raw_ascii(str(p))


def test_non_finite_parameter_fails():
    with pytest.raises(BenchError):
        mm.check_finite({"a": [1.0, float("nan")]}, "params")
    mm.check_finite({"a": [1.0, 2.0], "b": {"c": 3.0}}, "params")


def test_raw_without_noise_spectrum_fails(tmp_path):
    p = tmp_path / "ac.raw"
    p.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                 "\t1\tv(out)\tvoltage\nValues:\n 0\t1e4\n\t0.5\n")
    with pytest.raises(BenchError):
        mm.read_noise(str(p))


def test_trim_ratio_fills_unread_trims():
    r = mm.trim_ratio({0: 3.0, 2: 4.32, 3: 4.8, 4: 5.4, 5: 6.3, 6: 7.2})
    assert len(r) == 8 and r[0] == 1.0
    assert r[1] == pytest.approx((4.32 / 3.0) ** 0.5)
    assert r[7] == pytest.approx(7.2 * 7.2 / 6.3 / 3.0)
    # trim 0 not read: extended from the two lowest, and the ratio between two trims read is as measured
    q = mm.trim_ratio({2: 4.0, 4: 5.0, 5: 6.0})
    assert q[0] == 1.0 and q[4] / q[2] == pytest.approx(5.0 / 4.0) and q[5] / q[4] == pytest.approx(1.2)
    assert q[3] / q[2] == pytest.approx((5.0 / 4.0) ** 0.5)
    with pytest.raises(BenchError):
        mm.trim_ratio({4: 5.0})
