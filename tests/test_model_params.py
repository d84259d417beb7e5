#-------------------------------------------------------------------------------
# test_model_params.py  Parameter dict, channels and the bench's refusals
#-------------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys

import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import channels, params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_DICT = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
FIGURES = ("bw_mhz", "peaking_db", "jitter_ps", "supply_dev_ps", "spur_dbc", "lock_us", "dco_pn_1mhz_dbc")
SHARES = {"bias_reference": 0.5, "filter": 0.2, "base_cell": 0.1, "cascode": 0.1, "ring": 0.05,
          "fine_cells": 0.05}


def raw():
    with open(TEST_DICT) as fh:
        return json.load(fh)


def test_test_dict_loads():
    p = params.load(TEST_DICT)
    assert p["tuning"]["f_hz"].shape == (32, len(p["tuning"]["codes"]))


@pytest.mark.parametrize("path", [("tdc", "step_s"), ("dco_pn",), ("tuning", "f_hz"),
                                  ("buf_pn", "out_buf"), ("delay_push_s_per_v", "retime_ff"), ("f_ref_hz",)])
def test_missing_key(path):
    d = raw()
    node = d
    for k in path[:-1]:
        node = node[k]
    del node[path[-1]]
    with pytest.raises(params.ParamError, match=path[-1]):
        params.check(d)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "8.7e-12", None, True])
def test_garbled_value(bad):
    d = raw()
    d["tdc"]["step_s"] = bad
    with pytest.raises(params.ParamError):
        params.check(d)


def test_garbled_tables():
    d = raw()
    d["tuning"]["f_hz"] = d["tuning"]["f_hz"][:31]
    with pytest.raises(params.ParamError, match="32 bands"):
        params.check(d)
    d = raw()
    d["tuning"]["f_hz"][3] = d["tuning"]["f_hz"][3][::-1]
    with pytest.raises(params.ParamError, match="increasing"):
        params.check(d)
    d = raw()
    d["dco_push"]["s_per_v"].append(0.3)
    with pytest.raises(params.ParamError):
        params.check(d)


def test_missing_and_broken_file(tmp_path):
    with pytest.raises(params.ParamError, match="missing"):
        params.load(str(tmp_path / "none.json"))
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", ')
    with pytest.raises(params.ParamError, match="not JSON"):
        params.load(str(bad))


def test_band_nearest_mid_code():
    p = params.load(TEST_DICT)
    for n_int, frac in channels.CHANNELS:
        ch = channels.select(p, n_int, frac)
        f = p["tuning"]["f_hz"]
        holders = [b for b in range(32) if f[b][0] <= ch.f_hz <= f[b][-1]]
        assert ch.band in holders
        assert ch.curve(ch.code) == pytest.approx(ch.f_hz, rel=1e-6)
        for b in holders:
            other = channels.select({**p, "tuning": {"codes": p["tuning"]["codes"], "f_hz": f[b:b + 1]}},
                                    n_int, frac)
            assert abs(ch.code - 127.5) <= abs(other.code - 127.5) + 1e-9


def test_channel_outside_the_table():
    p = params.load(TEST_DICT)
    with pytest.raises(ValueError, match="no band"):
        channels.select(p, 30, 0)


def test_kdco_from_the_table():
    d = raw()
    # bent bands: 1 MHz per code below 128, 3 MHz above; 4.0 GHz at code 128 of band 0
    codes = d["tuning"]["codes"] = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    d["tuning"]["f_hz"] = [[4.0e9 - 128e6 + b * 0.5e9 + (c * 1e6 if c < 128 else 128e6 + (c - 128) * 3e6)
                            for c in codes] for b in range(32)]
    p = params.check(d)
    ch = channels.select(p, 16, 0)
    assert (ch.band, ch.code) == (0, pytest.approx(128, abs=0.01))
    assert ch.kdco_meas_hz == pytest.approx(2e6, rel=1e-3)     # secant over codes 64 to 192


def bench(*args):
    return subprocess.run([sys.executable, "benches/model_bench.py", *args], cwd=ROOT, capture_output=True, text=True)


def printed_figures(stdout):
    return [l for l in stdout.splitlines() if l.split("=")[0].strip() in FIGURES]


def test_bench_refuses_garbled_params(tmp_path):
    d = raw()
    d["dco_push"]["s_per_v"][1] = "NaN"
    bad = tmp_path / "p.json"
    bad.write_text(json.dumps(d))
    r = bench("--params", str(bad))
    assert r.returncode != 0
    assert "dco_push.s_per_v" in r.stderr
    assert printed_figures(r.stdout) == []


def test_bench_refuses_missing_params(tmp_path):
    r = bench("--params", str(tmp_path / "none.json"))
    assert r.returncode != 0 and printed_figures(r.stdout) == []


def test_bench_without_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "benches/model_bench.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode != 0 and printed_figures(r.stdout) == []


def test_emit_refuses_garbage(capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model_bench.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for bad in (float("nan"), float("inf"), None, "3.0"):
        with pytest.raises(ValueError):
            mod.emit("jitter_ps", bad)
    mod.emit("jitter_ps", 1.25)
    assert capsys.readouterr().out == "jitter_ps = 1.2500\n"


def with_split(d):
    """The test dict with a DCO split by source (fixed shares of the total) and its 1 MHz figure."""
    pn = d["dco_pn"]
    pn["by_source"] = {g: [x + 10 * math.log10(w) for x in pn["l_dbc_hz"]] for g, w in SHARES.items()}
    k = pn["offsets_hz"].index(1e6)
    pn["l_1mhz_6ghz_dbc_hz"] = pn["l_dbc_hz"][k] + 20 * math.log10(6e9 / pn["f_hz"])
    return d


def test_old_files_load_without_the_split():
    for name in ("model_params_tt.json", "model_params_tt_measured.json"):
        p = params.load(os.path.join(ROOT, "tests", "cases", name))
        assert "by_source" not in p["dco_pn"]
        k = list(p["dco_pn"]["offsets_hz"]).index(1e6)
        assert p["dco_pn"]["l_1mhz_6ghz_dbc_hz"] == pytest.approx(
            p["dco_pn"]["l_dbc_hz"][k] + 20 * math.log10(6e9 / p["dco_pn"]["f_hz"]))
    with pytest.raises(params.ParamError, match="by_source"):
        params.check(raw(), measured=True)


def test_split_checked():
    p = params.check(with_split(raw()), measured=True)
    assert sorted(p["dco_pn"]["by_source"]) == sorted(params.DCO_GROUPS)
    # 5.9375 GHz to 6 GHz: +0.09 dB
    assert p["dco_pn"]["l_1mhz_6ghz_dbc_hz"] == pytest.approx(-85.90, abs=0.01)
    d = with_split(raw())
    d["dco_pn"]["by_source"]["ring"][2] += 3.0
    with pytest.raises(params.ParamError, match="add up"):
        params.check(d)
    d = with_split(raw())
    d["dco_pn"]["by_source"]["header"] = d["dco_pn"]["by_source"].pop("filter")
    with pytest.raises(params.ParamError, match="groups"):
        params.check(d)
    d = with_split(raw())
    d["dco_pn"]["by_source"]["cascode"] = d["dco_pn"]["by_source"]["cascode"][:-1]
    with pytest.raises(params.ParamError, match="cascode"):
        params.check(d)
    d = with_split(raw())
    d["dco_pn"]["l_1mhz_6ghz_dbc_hz"] -= 0.5
    with pytest.raises(params.ParamError, match="l_1mhz_6ghz"):
        params.check(d)


def test_bench_prints_the_dco_figure_and_split(tmp_path):
    f = tmp_path / "p.json"
    f.write_text(json.dumps(with_split(raw())))
    r = bench("--params", str(f), "--no-lock")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert [ln for ln in lines if ln.startswith("dco_pn_1mhz_dbc")] == ["dco_pn_1mhz_dbc = -85.8990"]
    split = [ln for ln in lines if ln.startswith("# DCO phase noise at 1 MHz from 6 GHz by source")]
    assert len(split) == 1 and "bias_reference -88.91" in split[0] and "total -85.90" in split[0]


def test_measured_dict_matches_the_test_dict():
    measured = os.path.join(ROOT, "tests", "cases", "model_params_tt_measured.json")
    with open(measured) as fh:
        m = json.load(fh)
    d = raw()
    for key in ("corner", "wire", "vdd", "temp_c", "f_ref_hz", "tuning", "dco_push", "delay_push_s_per_v",
                "dco_pn", "buf_pn", "tdc"):
        assert key in m and key in d
    p = params.load(measured)
    for n_int, frac in channels.CHANNELS:
        channels.select(p, n_int, frac)


def test_dco_split_plot_drawn_only_with_a_split(tmp_path):
    from model import plots
    p = params.check(with_split(raw()))
    out = tmp_path / "split.png"
    plots.dco_split(p, "run X", str(out))
    assert out.stat().st_size > 10000
    with pytest.raises(params.ParamError, match="by_source"):
        plots.dco_split(params.check(raw()), "run X", str(tmp_path / "none.png"))


def test_trims_scale_each_channel_to_its_trim():
    d = raw()
    n_a, n_b = 16.0, 23.75
    d["trims"] = {"table_trim": 5, "centre_band": 18, "centre_code": 128,
                  "centre_hz": {"2": 4.0e9, "5": 6.0e9}, "channel_trim": [[n_a, 2], [n_b, 5]]}
    p = params.check(d)
    plain = params.check(raw())
    ch = channels.select(p, 23, 3 << 18)
    ref = channels.select(plain, 23, 3 << 18)
    assert ch.trim == 5 and ch.band == ref.band and ch.code == pytest.approx(ref.code)
    ch = channels.select(p, 16, 0)
    assert ch.trim == 2
    assert float(ch.curve(ch.code)) == pytest.approx(4.0e9, rel=1e-6)
    tab = plain["tuning"]["f_hz"] * (4.0 / 6.0)
    assert float(ch.curve(128)) == pytest.approx(tab[ch.band][list(plain["tuning"]["codes"]).index(128)])
    d["trims"]["channel_trim"] = [[n_a, 3]]
    with pytest.raises(params.ParamError, match="channel_trim"):
        params.check(d)
