#-------------------------------------------------------------------------------
# test_model_ramp.py  Temperature ramp after lock
#-------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import params, temp_ramp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_DICT = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def test_no_drift_holds_the_code():
    p = params.load(TEST_DICT)
    codes, bands, lol = temp_ramp.ramp(p, 24, 0, drift_pct=0.0, recentre=False)
    assert not lol and np.ptp(codes) < 1e-9 and len(set(bands.tolist())) == 1


def test_drift_direction():
    # a ring that slows when hot needs a higher fine code as it warms
    p = params.load(TEST_DICT)
    codes, _, _ = temp_ramp.ramp(p, 16, 0, drift_pct=-0.01, recentre=False)
    assert codes[-1] > codes[0]
    codes, _, _ = temp_ramp.ramp(p, 16, 0, drift_pct=+0.01, recentre=False)
    assert codes[-1] < codes[0]


def test_fine_range_alone_runs_out_and_recentring_holds():
    p = params.load(TEST_DICT)
    _, _, lol = temp_ramp.ramp(p, 16, 0, drift_pct=-0.07, recentre=False)
    assert lol
    codes, bands, lol = temp_ramp.ramp(p, 16, 0, drift_pct=-0.07, recentre=True)
    assert not lol and len(set(bands.tolist())) > 1
    assert codes.min() >= temp_ramp.RECENTRE - 1 and codes.max() <= 255 - temp_ramp.RECENTRE + 1


def test_hop_transient_sign_and_settling():
    f_ref, kdco = 250e6, 1.6e6
    assert np.all(temp_ramp.hop_transient(f_ref, 0.0, kdco, kdco) == 0.0)
    phi = temp_ramp.hop_transient(f_ref, 2e6, kdco, kdco)
    # a DCO stepped fast runs ahead, and the type-II loop pulls the phase back to zero
    assert phi[1] > 0 and np.max(phi) > 0.02
    assert abs(phi[-1]) < 1e-3 * np.max(phi)
    # twice the step, twice the error (a linear loop)
    assert np.allclose(temp_ramp.hop_transient(f_ref, 4e6, kdco, kdco), 2 * phi)


def test_lol_rule_on_the_16_cycle_mean():
    worst, fired = temp_ramp.lol_from_phase(np.full(256, 0.6))
    assert fired and worst == 0.6
    worst, fired = temp_ramp.lol_from_phase(np.full(256, -0.4))
    assert not fired and worst == 0.4
    # seven windows over the line, then one under: no loss of lock
    phi = np.concatenate([np.full(7 * 16, 0.7), np.full(16, 0.1), np.full(7 * 16, 0.7)])
    assert not temp_ramp.lol_from_phase(phi)[1]
    # a missing answer must not pass as a small one
    try:
        temp_ramp.lol_from_phase(np.zeros(8))
        raised = False
    except ValueError:
        raised = True
    assert raised


def synthetic_tables(drift=0.0):
    """Tables of a DCO whose bands step 3 % and whose fine range spans 8 %, at -40 and 125 C."""
    codes = np.array([0.0, 128.0, 255.0])
    base = 3.0e9 * 1.03 ** np.arange(32)[:, None] * (1 + 0.08 * codes[None, :] / 255)
    tabs = {}
    for t in (-40.0, 125.0):
        s = 1 + drift * (t - 25.0)
        tabs[t] = {k: base * 1.2 ** (k - 4) * s for k in range(8)}
    centre = {t: {k: float(tabs[t][k][18, 1]) for k in range(8)} for t in tabs}
    return {"codes": codes, "tabs": tabs, "f_ref_hz": 250e6, "threshold": 1 + 1 / 16 + 1 / 128,
            "centre": centre, "picks": {t: {16.0: 2, 24.0: 5} for t in tabs}, "generated": "test"}


def test_tables_without_drift_hold_the_code():
    tb = synthetic_tables()
    codes, bands, lol, place = temp_ramp.ramp_tables(tb, 24.0, 5, temp_ramp.T_RAMP)
    assert np.ptp(codes) < 1e-6 and len(set(bands.tolist())) == 1 and not lol
    assert place == pytest.approx(6e9 / tb["centre"][-40.0][5])


def test_tables_drift_moves_the_code_and_recentres():
    tb = synthetic_tables(drift=-0.0007)
    codes, bands, lol, _ = temp_ramp.ramp_tables(tb, 24.0, 5, temp_ramp.T_RAMP, recentre=False)
    assert codes[-1] > codes[0]             # f falls with T: the word rises to hold N
    codes, bands, lol, _ = temp_ramp.ramp_tables(tb, 24.0, 5, temp_ramp.T_RAMP, recentre=True)
    assert not lol and codes.max() <= temp_ramp.RECENTRE_HI + 1e-6


def test_window_edges_put_the_channel_at_the_pick_limits():
    tb = synthetic_tables()
    k, s = temp_ramp.window_scales(tb, 24.0, -40.0)
    th = tb["threshold"]
    fc = tb["centre"][-40.0]
    assert s["as measured"] == 1.0
    assert s["top"] * fc[k] < 6e9 * th <= s["top"] * fc[k + 1] * (1 + 1e-9)
    assert 6e9 / (s["top"] * fc[k]) == pytest.approx(1.2 / th, rel=1e-5)
    assert 6e9 / (s["bottom"] * fc[k]) == pytest.approx(1 / th, rel=1e-5)
