#-------------------------------------------------------------------------------
# test_model_supply.py  Supply-ripple deviation and its signs
#-------------------------------------------------------------------------------
import copy
import os
import sys

import numpy as np
import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import channels, loop, params, supply  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_DICT = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def setup(push=0.3, delays=(0.0, 0.0, 0.0, 0.0)):
    p = params.load(TEST_DICT)
    p = copy.deepcopy(p)
    p["dco_push"]["s_per_v"] = np.full(len(p["dco_push"]["f_hz"]), push)
    p["delay_push_s_per_v"] = dict(zip(("ref_buf", "tdc", "retime_ff", "out_buf"), delays))
    return p, channels.select(p, 23, 3 << 18)


def test_dco_push_alone():
    p, ch = setup()
    fm = np.array([2e6, 20e6])
    dev, _ = supply.deviation(p, ch, 0.0, fm)
    a, b = loop.coefficients(p["f_ref_hz"], *loop.gains(p["f_ref_hz"], ch.kdco_meas_hz), ch.kdco_hz)
    e = np.abs(loop.closed(fm, p["f_ref_hz"], a, b)[1])
    assert dev == pytest.approx(5e-3 * 0.3 / (2 * np.pi * fm) * e, rel=1e-9)


def test_dco_deviation_doubles_with_push():
    p1, ch = setup(0.2)
    p2, _ = setup(0.4)
    assert supply.peak(p2, ch)[0] == pytest.approx(2 * supply.peak(p1, ch)[0], rel=1e-9)


# Listed miss: the architecture's 1.3 S A / (2 pi BW) was worked out for the first loop's latency (0.9
# cycles); with the fine word on ckl rising (1.4 cycles) the model gives about 1.84 S A / (2 pi BW), 64 ps at
# S = 0.37 /V and 8.5 MHz against the 60 ps row (doc/notes/model-supply-latency.md). The measured pushes keep
# supply_ripple at 9 to 13 ps.
@pytest.mark.xfail(strict=True, reason="the architecture's 1.3 coefficient predates the 1.4-cycle latency (model: 1.84)")
def test_architecture_estimate():
    # about 1.3 S A / (2 pi BW): 45 ps at S = 0.37 /V, BW = 8.5 MHz; here BW is near 10 MHz
    p, ch = setup(0.37)
    dev, _ = supply.peak(p, ch, (0.0,))
    bw, _ = loop.bandwidth_peaking(p["f_ref_hz"], *loop.coefficients(
        p["f_ref_hz"], *loop.gains(p["f_ref_hz"], ch.kdco_meas_hz), ch.kdco_hz))
    assert dev == pytest.approx(1.3 * 0.37 * 5e-3 / (2 * np.pi * bw), rel=0.35)


def test_reference_and_converter_pushes_cancel_in_band():
    # a later ref edge and a longer converter reading move the output opposite ways
    same, ch = setup(0.0, (1e-10, 1e-10, 0.0, 0.0))
    dev, _ = supply.deviation(same, ch, 0.0, np.array([1e6]))
    assert dev[0] < 1e-15
    opposite, _ = setup(0.0, (1e-10, -1e-10, 0.0, 0.0))
    dev2, _ = supply.deviation(opposite, ch, 0.0, np.array([1e6]))
    assert dev2[0] == pytest.approx(2 * 5e-3 * 1e-10, rel=0.02)


def test_out_buf_unfiltered():
    p, ch = setup(0.0, (0.0, 0.0, 0.0, 2e-10))
    dev, _ = supply.deviation(p, ch, 0.0, np.array([1e6, 1e8]))
    assert dev == pytest.approx([1e-12, 1e-12], rel=1e-9)


def test_retime_ff_low_passed():
    p, ch = setup(0.0, (0.0, 0.0, 2e-10, 0.0))
    dev, _ = supply.deviation(p, ch, 0.0, np.array([1e6, 1e8]))
    assert dev[0] == pytest.approx(1e-12, rel=0.02)
    assert dev[1] < 0.5e-12
