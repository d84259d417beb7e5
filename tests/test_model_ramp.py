#-------------------------------------------------------------------------------
# test_model_ramp.py  Temperature ramp after lock
#-------------------------------------------------------------------------------
import os
import sys

import numpy as np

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
