#-------------------------------------------------------------------------------
# test_plant.py  Known answers of the cycle-level plant
#-------------------------------------------------------------------------------
import copy
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import plant  # noqa: E402

PARAMS = {"f_ref_hz": 250e6, "tdc_step_s": 10e-12, "tdc_noise_s": 0.0,
          "tuning": {"codes": [0, 255], "f_hz": [[4e9 + 0.1e9 * b, 4.255e9 + 0.1e9 * b] for b in range(32)]}}


def p1_steps(raw):
    """Stage-1 position (10 c1 + state) of a raw word, as the decode reads it."""
    bits = ~(raw >> 7) & 31
    for j in range(5):
        if ((bits >> j) & 1) == ((bits >> ((j - 1) % 5)) & 1):
            break
    s = ((j + 4) % 5) + 5 * (bits & 1)
    return 10 * ((raw >> 1) & 63) + s


def test_frequency_table():
    pl = plant.Plant(PARAMS)
    assert pl.freq(0, 0) == 4e9
    assert pl.freq(3, 255) == pytest.approx(4.555e9)
    assert pl.freq(0, 51) == pytest.approx(4.051e9)      # 1 MHz a code, linear


def test_divider_edges_every_ratio():
    pl = plant.Plant(PARAMS)
    pl.f = 5e9
    pl.ref_edge(0, 0)
    pl.advance(20e-9, 20)
    d = [b - a for a, b in zip(pl.div_edges, pl.div_edges[1:])]
    assert d and all(abs(x - 4e-9) < 1e-15 for x in d)


def test_interval_late_and_early():
    pl = plant.Plant(PARAMS)
    pl.f = 5e9
    pl.theta = 0.0
    pl.ref_edge(0, 0)
    pl.advance(1e-9, 20)                   # MMD starts on the edge at 0.2 ns: edges 4.2, 8.2 ns ...
    w0 = pl.convert(0.0, cal=False)
    pl.advance(4e-9 + 1.6e-9, 20)
    w1 = pl.convert(4e-9, cal=False)
    assert w1 & 1 == 0                     # divider late: sign 0
    assert pl.last_interval == pytest.approx(0.2e-9)
    assert (p1_steps(w1) - p1_steps(w0)) % 640 in (20, 21)   # 200 ps / 10 ps
    pl2 = plant.Plant(PARAMS)
    pl2.div_edges = [3.7e-9]
    w = pl2.convert(4e-9, cal=False)
    assert w & 1 == 1 and pl2.last_interval == pytest.approx(-0.3e-9)


def test_saturates_with_sign():
    pl = plant.Plant(PARAMS)
    pl.div_edges = []
    pl.convert(4e-9, cal=False)
    assert pl.last_interval == plant.T_SAT_S
    pl.div_edges = [4e-9 - 1.9e-9]
    w0 = pl.raw
    w = pl.convert(4e-9, cal=False)
    assert w & 1 == 1
    assert (p1_steps(w) - p1_steps(w0)) % 640 == 150     # clamped at 1.5 ns


def test_cal_mode_one_period_in_two_windows():
    pl = plant.Plant(PARAMS)
    w = [pl.convert(4e-9 * k, cal=True) for k in range(1, 5)]
    assert (p1_steps(w[3]) - p1_steps(w[1])) % 640 == 400
    assert (p1_steps(w[2]) - p1_steps(w[0])) % 640 == 400


def test_counter_counts_half_the_dco():
    pl = plant.Plant(PARAMS)
    pl.f = 6e9
    pl.ref_edge(1, 1)
    q0 = pl.q()
    pl.advance(32 * 4e-9, 20)
    pl.ref_edge(1, 0)
    assert (pl.q() - q0) % 1024 in (383, 384)            # 6 GHz x 128 ns / 2


def test_missing_or_garbled_parameters_fail():
    for key in ("f_ref_hz", "tuning", "tdc_step_s", "tdc_noise_s"):
        bad = copy.deepcopy(PARAMS)
        del bad[key]
        with pytest.raises(ValueError):
            plant.Plant(bad)
    bad = copy.deepcopy(PARAMS)
    bad["tuning"]["f_hz"] = bad["tuning"]["f_hz"][:31]
    with pytest.raises(ValueError):
        plant.Plant(bad)


def test_default_set_is_readable():
    prm = plant.load_params(os.path.join(ROOT, "tests", "cases", "logic_plant_tt.json"))
    pl = plant.Plant(prm)
    assert 3e9 < pl.freq(0, 0) < pl.freq(31, 255) < 7e9
    assert not math.isnan(pl.freq(16, 128))


def test_release_step_settles_with_the_filter():
    prm = dict(PARAMS, dco_release_step=0.01, dco_filter_tau_s=10e-6)
    pl = plant.Plant(prm)
    pl.t = 1e-6
    pl.set_code(0, 0)
    assert pl.f == 4e9                                   # bypassed: no step
    pl.set_rel(1, 1e-6)
    pl.set_code(0, 0)
    assert pl.f == 4e9                                   # released: the step starts from 0
    pl.t = 11e-6
    pl.set_code(0, 0)
    assert pl.f == pytest.approx(4e9 * (1 + 0.01 * (1 - math.exp(-1))), rel=1e-12)
    pl.set_rel(1, 12e-6)                                 # still released: t_rel kept
    assert pl.t_rel == 1e-6
    pl.set_rel(0, 12e-6)                                 # bypass: back at once
    pl.set_code(0, 0)
    assert pl.f == 4e9


def test_release_defaults_leave_the_frequency():
    pl = plant.Plant(PARAMS)
    pl.set_rel(1, 0.0)
    pl.t = 1e-3
    assert pl.freq(0, 0) == 4e9


def test_bad_release_parameters_fail():
    for key, v in (("dco_release_step", 0.05), ("dco_release_step", -0.06), ("dco_release_step", math.nan),
                   ("dco_release_step", "0.01"), ("dco_filter_tau_s", 0.0), ("dco_filter_tau_s", -1e-6),
                   ("dco_filter_tau_s", math.inf), ("dco_filter_tau_s", None)):
        with pytest.raises(ValueError):
            plant.Plant(dict(PARAMS, **{key: v}))


def test_trim_scales_by_its_ratio():
    pl = plant.Plant(PARAMS)
    assert pl.trim == plant.TRIM_REF and pl.freq(0, 0) == 4e9
    pl.set_trim(0, 0.0)
    pl.t = 1e-6
    assert pl.freq(0, 0) == pytest.approx(4e9 / plant.TRIM_RATIO[plant.TRIM_REF], rel=1e-12)
    pl.set_trim(7, 1e-6)
    pl.t = 2e-6
    assert pl.freq(3, 255) == pytest.approx(4.555e9 * 2.685 / 1.746, rel=1e-12)


def test_trim_settles_first_order():
    prm = dict(PARAMS, trim_ratio=[1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4], trim_tau_s=10e-9, trim_ref=0)
    pl = plant.Plant(prm)
    pl.set_trim(5, 0.0)
    assert pl.trim_factor(0.0) == 1.0
    assert pl.trim_factor(10e-9) == pytest.approx(2.0 - math.exp(-1), rel=1e-12)
    pl.set_trim(0, 10e-9)                                # back before it settled: from where it stands
    assert pl.trim_factor(10e-9) == pytest.approx(2.0 - math.exp(-1), rel=1e-12)
    assert pl.trim_factor(20e-9) == pytest.approx(1.0 + (1.0 - math.exp(-1)) * math.exp(-1), rel=1e-12)


def test_dco_phase_through_a_trim_step():
    prm = dict(PARAMS, trim_ratio=[1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4], trim_tau_s=10e-9, trim_ref=0)
    pl = plant.Plant(prm)
    pl.set_code(0, 0)
    th0 = pl.theta
    pl.set_trim(1, 0.0)
    pl.advance(400e-9, 20)
    # 4 GHz x (1.2 t - 0.2 tau (1 - exp(-t/tau)))
    want = 4e9 * (1.2 * 400e-9 - 0.2 * 10e-9 * (1 - math.exp(-40)))
    assert pl.theta - th0 == pytest.approx(want, rel=1e-5)
    assert pl.f == pytest.approx(4.8e9, rel=1e-6)


def test_bad_trim_parameters_fail():
    for key, v in (("trim_ratio", [1.0] * 7), ("trim_ratio", [1.1] + [1.2] * 7), ("trim_ratio", [1.0, 0.0] + [2.0] * 6),
                   ("trim_ratio", [1.0, math.nan] + [2.0] * 6), ("trim_tau_s", 0.0), ("trim_tau_s", math.inf),
                   ("trim_tau_s", "13e-9"), ("trim_ref", 8), ("trim_ref", 1.0)):
        with pytest.raises(ValueError):
            plant.Plant(dict(PARAMS, **{key: v}))


def test_fine_gain_scales_about_the_mid_code():
    for g in (0.0, 0.5, -0.25):
        pl = plant.Plant(dict(PARAMS, fine_gain=g))
        f128 = 4.0e9 + 128e6
        assert pl.freq(0, 128) == pytest.approx(f128)
        assert pl.freq(0, 192) - f128 == pytest.approx(g * 64e6)
        assert pl.freq(0, 64) - f128 == pytest.approx(-g * 64e6)


def test_cal_drift_lengthens_each_window():
    pl = plant.Plant(dict(PARAMS, cal_drift_s=20e-12))
    w = [p1_steps(pl.convert(4e-9 * k, cal=True)) for k in range(1, 7)]
    d = [(b - a) % 640 for a, b in zip(w[::2], w[2::2])]
    assert d == [404, 406]                 # 4 ns + 40 ps, then + 60 ps, at 10 ps


def test_bad_fine_and_cal_parameters_fail():
    for key, v in (("fine_gain", float("nan")), ("fine_gain", True), ("cal_drift_s", "1")):
        with pytest.raises(ValueError, match=key):
            plant.Plant(dict(PARAMS, **{key: v}))


def release_edges(prm, seed):
    pl = plant.Plant(prm, seed=seed)
    pl.set_code(16, 128)
    pl.advance(4e-9, 24)
    t0 = pl.t
    theta0 = pl.theta
    pl.ref_edge(0, 0)
    edges = pl.advance(t0 + 12e-9, 24)
    first = (math.floor(theta0) + 1 - theta0) / pl.f
    return [e - t0 - first for e in edges], 1 / pl.f


def test_release_latency_delays_every_edge():
    prm = copy.deepcopy(PARAMS)
    base, T = release_edges(prm, 3)
    assert base[0] == pytest.approx(0.0, abs=1e-15)
    prm["div_release"] = {"fixed_s": [50e-12, 50e-12], "periods": [3.0, 4.0]}
    seen = set()
    for seed in range(1, 9):
        late, T = release_edges(prm, seed)
        m = round((late[0] - 50e-12) / T)
        seen.add(m)
        assert late[0] == pytest.approx(50e-12 + m * T, abs=1e-15)
        assert late[1] - late[0] == pytest.approx(24 * T, rel=1e-9)
    assert seen == {3, 4}


@pytest.mark.parametrize("rel", [{"fixed_s": [50e-12]}, {"fixed_s": [50e-12, 50e-12], "periods": [3, "4"]},
                                 {"fixed_s": [50e-12, float("nan")], "periods": [3, 4]},
                                 {"fixed_s": [50e-12, 50e-12], "periods": [-1, 4]}, [3, 4]])
def test_bad_release_latency_fails(rel):
    prm = copy.deepcopy(PARAMS)
    prm["div_release"] = rel
    with pytest.raises(ValueError):
        plant.Plant(prm)
