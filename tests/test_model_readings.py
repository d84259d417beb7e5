#-------------------------------------------------------------------------------
# test_model_readings.py  The logic's gains and latency for the model
#-------------------------------------------------------------------------------
import copy
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_readings as mr  # noqa: E402

LAT = [{"d": 1.4, "edge": "ckl rising", "step_lsb": 27, "expected_lsb": 27.0, "interval_s": 4e-10,
        "integ_step_lsb": 0.86},
       {"d": 1.4, "edge": "ckl rising", "step_lsb": -28, "expected_lsb": -27.0, "interval_s": 4e-10,
        "integ_step_lsb": -0.82}]
ROW = {"case": "model_readings",
       "checks": [["lock flag within 6.0 us of reset", True, "2.3 us"], ["bump +", True, ""], ["bump -", True, ""]],
       "extra": {"lock_time_us": 2.3, "kp": 18.0, "k_hat": 0.0556, "g_dco": 1.2,
                 "kdco_nom_hz": 2e6, "band": 15, "code": 123.0, "trim": 6, "phi_set_cycles": 0.1,
                 "k_true": 0.0552, "f_ref_hz": 250e6, "kdco_hz": 1.65e6, "latency": LAT, "bump_ui": 1.5}}


def test_gain_is_the_registers_on_the_plant():
    # a from Kp g_dco k_hat on the plant's K_DCO; b from the integrator's steps, (0.86 + 0.82) / 2 / 1.5
    r = mr.reading(ROW)
    kd = 1.65e6 / 250e6
    assert r.a == pytest.approx(18.0 * 1.2 * 0.0556 / 0.0552 * kd) and r.b == pytest.approx(0.56 * kd)
    assert r.d == pytest.approx(1.4) and r.t_reg == pytest.approx(1.5)
    assert r.gains_run == pytest.approx((21.6, 0.56 * 0.0552 / 0.0556))


def test_integrator_steps_of_the_wrong_sign_refused():
    row = copy.deepcopy(ROW)
    row["extra"]["latency"][0]["integ_step_lsb"] = -0.9
    with pytest.raises(mr.ReadingError):
        mr.reading(row)


def test_rising_edge_carries_the_duty():
    r = mr.reading(ROW)
    assert r.d_set == pytest.approx((1.35, 1.4, 1.45))
    row = copy.deepcopy(ROW)
    for x in row["extra"]["latency"]:
        x.update(d=0.9, edge="ckl falling")
    assert mr.reading(row).d_set == pytest.approx((0.9,))


@pytest.mark.parametrize("change", ["disagree", "one", "failed"])
def test_bad_reads_refused(change):
    row = copy.deepcopy(ROW)
    if change == "disagree":
        row["extra"]["latency"][1]["d"] = 2.4
    elif change == "one":
        row["extra"]["latency"] = row["extra"]["latency"][:1]
    else:
        row["checks"][2][1] = False
    with pytest.raises(mr.ReadingError):
        mr.reading(row)


def test_no_lock_is_none_only_with_its_failed_check():
    row = {"case": "model_readings", "checks": [["lock flag within 6.0 us of reset", False, "6 us"]],
           "extra": {"lock_time_us": None}}
    assert mr.reading(row) is None
    row["checks"] = []
    with pytest.raises(mr.ReadingError):
        mr.reading(row)


def test_the_logic_read(tmp_path, monkeypatch):
    # one run on the logic bench's plant: the latency is a whole register edge less phi_set, the gain
    # read is the gain the bumps see
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with open(os.path.join(ROOT, "tests", "cases", "logic_plant_tt.json")) as f:
        prm = json.load(f)
    t, r = mr.readings(prm, 23, 3 << 18, 1)
    assert t is not None and r is not None
    assert r.t_reg * 2 == pytest.approx(round(r.t_reg * 2), abs=1e-6)
    assert r.kp_step_ratio == pytest.approx(1.0, abs=0.1)
    assert r.a / r.b == pytest.approx(32, rel=0.1)                  # Ki = Kp / 32 in the logic
