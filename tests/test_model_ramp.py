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
