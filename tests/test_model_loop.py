#-------------------------------------------------------------------------------
# test_model_loop.py  L(z), bandwidth, peaking, worst pick
#-------------------------------------------------------------------------------
import importlib.util
import os
import sys

import numpy as np
import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import loop  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 250e6


def test_first_order_loop_bandwidth():
    # b = 0, D = 0: H = a z^-1 / (1 - (1 - a) z^-1), -3 dB where cos w = 1 - a^2 / (2 (1 - a))
    a = 0.2
    bw, pk = loop.bandwidth_peaking(FREF, a, 0.0, d=0.0)
    exact = np.arccos(1 - a ** 2 / (2 * (1 - a))) / (2 * np.pi) * FREF
    assert bw == pytest.approx(exact, rel=1e-4)
    assert pk == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_scales_with_gain():
    bw1, _ = loop.bandwidth_peaking(FREF, 0.05, 0.0, d=0.0)
    bw2, _ = loop.bandwidth_peaking(FREF, 0.10, 0.0, d=0.0)
    assert bw2 / bw1 == pytest.approx(2.0, rel=0.05)


def test_design_point_as_the_logic_has_it():
    # architecture, "Loop": a = 0.144, b = a/32, d = 1.4 give 10.0 MHz, 1.38 dB and 62 deg
    assert (loop.A, loop.B, loop.D) == (0.144, 0.144 / 32, 1.4)
    bw, pk = loop.bandwidth_peaking(FREF, loop.A, loop.B)
    assert bw / 1e6 == pytest.approx(10.0, abs=0.05)
    assert pk == pytest.approx(1.38, abs=0.02)
    assert loop.phase_margin(FREF, loop.A, loop.B) == pytest.approx(62.1, abs=0.3)


def test_acquisition_gear():
    # the doubled gains keep 52 deg and 1.14 dB
    bw, pk = loop.bandwidth_peaking(FREF, 2 * loop.A, 2 * loop.B)
    assert pk == pytest.approx(1.14, abs=0.02)
    assert loop.phase_margin(FREF, 2 * loop.A, 2 * loop.B) == pytest.approx(52.2, abs=0.3)


def test_latency_taps():
    # d = 1.4: (0.6 z^-2 + 0.4 z^-3); d = 0.9: (0.1 z^-1 + 0.9 z^-2); a whole d is a plain delay
    f = np.logspace(5, 8, 7)
    zi = np.exp(-2j * np.pi * f / FREF)
    pi = (0.1 + 0.003 / (1 - zi)) / (1 - zi)
    assert np.allclose(loop.open_loop(f, FREF, 0.1, 0.003, 1.4), pi * (0.6 * zi ** 2 + 0.4 * zi ** 3))
    assert np.allclose(loop.open_loop(f, FREF, 0.1, 0.003, 0.9), pi * (0.1 * zi + 0.9 * zi ** 2))
    assert np.allclose(loop.open_loop(f, FREF, 0.1, 0.003, 2.0), pi * zi ** 3)
    with pytest.raises(ValueError):
        loop.taps(-0.1)


def test_step_follows_open_loop():
    # the time loop's step response against H(z) by its z-transform: phi = -(1 - H) for a unit step
    n = 4096
    phi = loop.step(n, loop.A, loop.B, 1.4)
    f = np.fft.rfftfreq(n, 1 / FREF)[1:40]
    zi = np.exp(-2j * np.pi * f / FREF)
    _, e = loop.closed(f, FREF, loop.A, loop.B, 1.4)
    ph = np.array([np.sum(phi * zi_ ** np.arange(n)) for zi_ in zi])
    assert np.allclose(ph, -e / (1 - zi), rtol=1e-3, atol=1e-6)


def test_constants_follow_the_logic():
    spec = importlib.util.spec_from_file_location("loop_lz", os.path.join(ROOT, "benches", "behav", "loop_lz.py"))
    lz = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lz)
    assert (loop.A, loop.B, loop.D) == (lz.A, lz.B, lz.D)
    f = np.logspace(5, 8, 7)
    assert np.allclose(loop.open_loop(f, FREF, loop.A, loop.B), lz.loop_gain(f))


def test_latency_costs_phase():
    assert loop.phase_margin(FREF, loop.A, loop.B, d=0.9) > loop.phase_margin(FREF, loop.A, loop.B, d=1.4) + 3


def test_khat_error_raises_gain():
    a0, b0 = loop.coefficients(FREF, 20.0, 0.6, 2e6, 0.0)
    a1, b1 = loop.coefficients(FREF, 20.0, 0.6, 2e6, 0.1)
    assert a1 / a0 == pytest.approx(1.1) and b1 / b0 == pytest.approx(1.1)
    assert a0 == pytest.approx(20.0 * 2e6 / FREF)


def test_gains_normalise_kdco():
    kp, ki = loop.gains(FREF, 2e6)
    assert kp == pytest.approx(18.0, abs=1 / 256) and ki == pytest.approx(0.5625, abs=1 / 256)
    kp2, _ = loop.gains(FREF, 1e6)
    assert kp2 == pytest.approx(2 * kp, abs=1 / 256)


@pytest.mark.parametrize("values", [[9.0, 14.5, 6.0], [6.0, 14.5, 9.0], [14.5, 6.0, 9.0]])
def test_worst_two_sided(values):
    assert loop.worst(values, 5, 15) == 14.5            # 0.5 from 15 beats 1.0 from 5


@pytest.mark.parametrize("values", [[1.0, 2.6, 2.0], [2.6, 2.0, 1.0]])
def test_worst_max_only(values):
    assert loop.worst(values, hi=2.5) == 2.6


@pytest.mark.parametrize("values", [[3.0, 4.0], [4.0, 3.0]])
def test_worst_min_only(values):
    assert loop.worst(values, lo=5) == 3.0


def test_worst_refuses_garbage():
    with pytest.raises(ValueError):
        loop.worst([1.0, float("nan")], 0, 2)
    with pytest.raises(ValueError):
        loop.worst([], 0, 2)
