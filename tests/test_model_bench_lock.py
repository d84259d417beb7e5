#-------------------------------------------------------------------------------
# test_model_bench_lock.py  Model bench: lock times and readings from the logic's runs
#-------------------------------------------------------------------------------
import os
import sys
import types

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402
import ngrun  # noqa: E402  (model_bench puts benches/lib on the path)

RAW = {"f_ref_hz": 250e6, "tuning": {}, "tdc": {"step_s": 9e-12, "noise_s_rms": 2e-14}}
CH = [types.SimpleNamespace(n_int=16, frac=0, label="N=16.000000"),
      types.SimpleNamespace(n_int=23, frac=786432, label="N=23.750000")]


def fake_logic(monkeypatch, fn):
    mod = types.SimpleNamespace(readings=fn, LOCK_SEARCH_US=6.0)
    monkeypatch.setattr(model_bench, "bench_module", lambda name: mod)


def test_no_lock_prints_the_bound(monkeypatch, capsys):
    fake_logic(monkeypatch, lambda p, n, f, s: (None, None) if n == 16 else (1.69, "r"))
    out, reads, why = model_bench.logic_runs(RAW, CH)
    assert out == [6.0, 1.69] and reads == [None, "r"] and why is None
    assert "no lock flag within 6 us" in capsys.readouterr().out


def test_failed_run_stops_the_bench(monkeypatch):
    def boom(p, n, f, s):
        raise ngrun.BenchError("0 records")
    fake_logic(monkeypatch, boom)
    with pytest.raises(ngrun.BenchError):
        model_bench.logic_runs(RAW, CH)


def test_nan_stops_the_bench(monkeypatch):
    fake_logic(monkeypatch, lambda p, n, f, s: (float("nan"), None))
    with pytest.raises(ngrun.BenchError):
        model_bench.logic_runs(RAW, CH)


def test_missing_reading_stops_the_model():
    from model import params, rows
    p = params.load(os.path.join(ROOT, "tests", "cases", "model_params_tt.json"))
    with pytest.raises(ValueError, match="no reading"):
        rows.evaluate(p, ncyc=1 << 10, readings=[None] * 6)


TRIMS = {"table_trim": 5, "centre_band": 18, "centre_code": 128,
         "centre_hz": {"2": 4.0e9, "4": 5.0e9, "5": 6.0e9}, "channel_trim": [[16.0, 2], [23.75, 5]]}
TUNED = {"f_ref_hz": 250e6, "tuning": {"codes": [0, 128, 255], "f_hz": [[5.8e9, 6.0e9, 6.2e9]] * 32},
         "tdc": {"step_s": 9e-12, "noise_s_rms": 2e-14}, "trims": TRIMS}


def test_plant_table_at_the_channel_trim():
    p = model_bench.plant_params(TUNED, 16.0)
    assert p["tuning"]["f_hz"][0][1] == pytest.approx(4.0e9) and "trim_ratio" not in p
    p = model_bench.plant_params(TUNED, 23.75)
    assert p["tuning"]["f_hz"][3] == pytest.approx([5.8e9, 6.0e9, 6.2e9])
    with pytest.raises(ngrun.BenchError):
        model_bench.plant_params(TUNED, 20.0)


def test_plant_table_at_its_trim_with_ratios():
    raw = {**TUNED, "trims": {**TRIMS, "trim_ratio": [1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4, 2.7]}}
    p = model_bench.plant_params(raw, 16.0)
    assert p["trim_ratio"][5] == 2.0 and p["trim_ref"] == TRIMS["table_trim"]
    assert p["tuning"]["f_hz"][0][1] == pytest.approx(TUNED["tuning"]["f_hz"][0][1])
