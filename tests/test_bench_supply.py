#-------------------------------------------------------------------------------
# test_bench_supply.py  Supply bench: push from a step, known answers
#-------------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ngrun  # noqa: E402
import supply  # noqa: E402

F0 = 6e9
T_STEP = 20e-9
DV = 10e-3


def edges(g_of_t, dv, t_from, t_to):
    """Falling-edge times of a clock at F0 * (1 + dv g(t - T_STEP)) (g = 0 before the step)."""
    out, t, ph = [], 0.0, 0.0
    dt = 1e-12
    while t < t_to:
        g = g_of_t(t - T_STEP) if t >= T_STEP else 0.0
        ph_new = ph + F0 * (1 + dv * g) * dt
        if math.floor(ph_new) > math.floor(ph):
            tc = t + (math.floor(ph_new) - ph) / (ph_new - ph) * dt
            if tc >= t_from:
                out.append(tc)
        ph, t = ph_new, t + dt
    return out


def split(ed):
    base = [x for x in ed if T_STEP - 8e-9 <= x < T_STEP]
    after = [x for x in ed if T_STEP <= x < T_STEP + supply.RECORD]
    return base, after


# first order: g = g_inf - (g_inf - g0) e^-t/tau; H = g_inf + (g0 - g_inf) jw tau / (1 + jw tau)
G_INF, G0, TAU = 0.22, 0.40, 2e-9


def first_order(t):
    return G_INF - (G_INF - G0) * math.exp(-t / TAU)


@pytest.fixture(scope="module")
def rise():
    return split(edges(first_order, DV, T_STEP - 8e-9, T_STEP + supply.RECORD))


def expected(fr):
    jwt = 1j * 2 * math.pi * fr * TAU
    return abs(G_INF + (G0 - G_INF) * jwt / (1 + jwt))


def test_step_push_known_answer(rise):
    s, g_inf, late, drift = supply.step_push(rise[0], rise[1], T_STEP, DV, supply.RECORD)
    for fr, v in zip(supply.F_STEP, s):
        assert v == pytest.approx(expected(fr), rel=0.01), fr
    assert g_inf == pytest.approx(G_INF, rel=0.005)
    assert late < 10 * TAU
    assert drift < 0.01


def test_step_push_sign():
    b, a = split(edges(lambda t: -G_INF, DV, T_STEP - 8e-9, T_STEP + supply.RECORD))
    s, g_inf, _, _ = supply.step_push(b, a, T_STEP, DV, supply.RECORD)
    assert g_inf == pytest.approx(-G_INF, rel=0.005)
    assert s[0] == pytest.approx(G_INF, rel=0.01)


def test_step_push_slow_tail_is_late():
    b, a = split(edges(lambda t: G_INF * (1 - math.exp(-t / 15e-9)), DV, T_STEP - 8e-9,
                       T_STEP + supply.RECORD))
    _, _, late, _ = supply.step_push(b, a, T_STEP, DV, supply.RECORD)
    assert late > supply.SETTLE_CHECK


def test_step_push_refuses_short_or_misplaced(rise):
    base, after = rise
    with pytest.raises(ngrun.BenchError):
        supply.step_push(base[:4], after, T_STEP, DV, supply.RECORD)
    with pytest.raises(ngrun.BenchError):
        supply.step_push(base, after[:50], T_STEP, DV, supply.RECORD)
    with pytest.raises(ngrun.BenchError):
        supply.step_push(base, [x - 1e-9 for x in after], T_STEP, DV, supply.RECORD)


def test_ls_period():
    assert supply.ls_period([1.0 + 0.25 * k for k in range(9)]) == pytest.approx(0.25)


@pytest.mark.parametrize("s_true", [0.1, 0.36])
def test_sine_push_known_answer(s_true):
    fr, amp = supply.F_SINE, supply.AMP
    # df/f = s amp sin(w t) -> edges; plus a slow drift the fit must take
    out, ph, t, dt = [], 0.0, 0.0, 1e-12
    w = 2 * math.pi * fr
    while t < supply.SINE_PERIODS / fr:
        ph_new = ph + F0 * (1 + s_true * amp * math.sin(w * t) + 2e-4 * t / 20e-9) * dt
        if math.floor(ph_new) > math.floor(ph):
            out.append(t + (math.floor(ph_new) - ph) / (ph_new - ph) * dt)
        ph, t = ph_new, t + dt
    assert supply.sine_push(out, fr, amp) == pytest.approx(s_true, rel=0.01)
    with pytest.raises(ngrun.BenchError):
        supply.sine_push(out[:10], fr, amp)
