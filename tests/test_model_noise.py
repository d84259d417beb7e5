#-------------------------------------------------------------------------------
# test_model_noise.py  Phase-noise integrals and transfers
#-------------------------------------------------------------------------------
import copy
import os
import sys

import numpy as np
import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import channels, noise, params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_DICT = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def test_flat_decade():
    # -100 dBc/Hz from 1 to 10 MHz at 1 GHz: sqrt(2e-10 * 9e6) / (2 pi 1e9) = 6.752 ps
    f = np.logspace(6, 7, 400)
    sx = noise.l_to_sx(np.full_like(f, -100.0), 1e9)
    assert noise.integrate(sx, f, 1e6, 1e7) == pytest.approx(6.752e-12, rel=1e-3)


def test_twenty_db_per_decade():
    # L = -80 - 20 log(f / 1 MHz) from 1 to 10 MHz at 1 GHz: S_phi = 2e-8 (1e6 / f)^2, integral 1.8e-2 rad^2
    f = np.logspace(6, 7, 2000)
    sx = noise.l_to_sx(-80 - 20 * np.log10(f / 1e6), 1e9)
    assert noise.integrate(sx, f, 1e6, 1e7) == pytest.approx(np.sqrt(1.8e-2) / (2 * np.pi * 1e9), rel=1e-3)


def test_l_round_trip():
    assert noise.sx_to_l(noise.l_to_sx(-123.0, 5e9), 5e9) == pytest.approx(-123.0)


def test_interp_continues_end_slopes():
    spec = {"offsets_hz": np.array([1e5, 1e6]), "l_dbc_hz": np.array([-70.0, -90.0])}
    got = noise.interp_l(spec, np.array([1e4, 3.16227766e5, 1e7]))
    assert got == pytest.approx([-50.0, -80.0, -110.0], abs=1e-6)


def test_reference_assumption():
    assert noise.reference_l(np.array([1e4]))[0] == pytest.approx(-135.0, abs=0.1)
    assert noise.reference_l(np.array([1e8]))[0] == pytest.approx(-150.0, abs=0.1)


def test_sources_follow_their_transfers():
    p = params.load(TEST_DICT)
    ch = channels.select(p, 23, 3 << 18)
    s, bw = noise.sources(p, ch)
    f = noise.GRID
    lo, hi = f < 2e5, f > 6e7
    # reference side passes at low offsets, DCO side passes at high ones
    ref_free = noise.l_to_sx(noise.reference_l(f), p["f_ref_hz"])
    assert np.allclose(s["reference"][lo], ref_free[lo], rtol=0.02)
    dco_free = noise.l_to_sx(noise.interp_l(p["dco_pn"], f), p["dco_pn"]["f_hz"])
    assert np.all(s["dco"][lo] < 1e-3 * dco_free[lo])
    assert np.allclose(s["dco"][hi], dco_free[hi], rtol=0.35)
    assert 8e6 < bw < 12.5e6


def test_more_noise_more_jitter():
    p = params.load(TEST_DICT)
    ch = channels.select(p, 23, 3 << 18)
    base, by = noise.jitter(p, ch)
    louder = copy.deepcopy(p)
    louder["dco_pn"]["l_dbc_hz"] = p["dco_pn"]["l_dbc_hz"] + 6.0206
    _, by2 = noise.jitter(louder, ch)
    assert by2["dco"] == pytest.approx(2 * by["dco"], rel=1e-3)
    assert base == pytest.approx(np.sqrt(sum(v ** 2 for v in by.values())))


def test_fine_quantisation_follows_the_lsb():
    p = params.load(TEST_DICT)
    ch = channels.select(p, 23, 3 << 18)
    base = noise.jitter(p, ch)[1]["fine_quant"]
    p2 = copy.deepcopy(p)
    p2["fine_lsb_hz"] = 2 * noise.fine_lsb(p, ch)
    assert noise.fine_lsb(p2, ch) == pytest.approx(2 * ch.kdco_meas_hz)
    assert noise.jitter(p2, ch)[1]["fine_quant"] == pytest.approx(2 * base, rel=1e-6)
    low = channels.select(p2, 16, 0)
    assert noise.fine_lsb(p2, low) == pytest.approx(noise.fine_lsb(p2, ch) * low.kdco_meas_hz / ch.kdco_meas_hz)


def test_dco_source_follows_the_curve_between_offsets():
    # the DCO term takes L at every offset, straight on log offset between them: 10 dB more at 3 MHz
    # alone is 10 dB at 3 MHz, half of it midway to 1 MHz, none at 1 and 10 MHz
    p = params.load(TEST_DICT)
    p["dco_pn"]["offsets_hz"] = np.array([1e4, 1e5, 1e6, 3e6, 1e7, 1e8])
    p["dco_pn"]["l_dbc_hz"] = np.array([-40.0, -60.0, -80.0, -89.54, -100.0, -120.0])
    ch = channels.select(p, 23, 3 << 18)
    f = np.array([1e6, np.sqrt(3) * 1e6, 3e6, 1e7])
    base = noise.sources(p, ch, f=f)[0]["dco"]
    louder = copy.deepcopy(p)
    louder["dco_pn"]["l_dbc_hz"][3] += 10.0
    up = noise.sources(louder, ch, f=f)[0]["dco"]
    assert 10 * np.log10(up / base) == pytest.approx([0.0, 5.0, 10.0, 0.0], abs=1e-9)
    assert noise.jitter(louder, ch)[1]["dco"] > 1.05 * noise.jitter(p, ch)[1]["dco"]
