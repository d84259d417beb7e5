#-------------------------------------------------------------------------------
# test_model_spur.py  MASH against the RTL, tone levels, spur loop
#-------------------------------------------------------------------------------
import copy
import os
import shutil
import sys

import numpy as np
import pytest

# the project's root, for the model package
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import channels, params, spur  # noqa: E402
from rtl_sim import run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_DICT = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
F = 1 << 20


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")
@pytest.mark.parametrize("nint,frac", [(20, F >> 10), (23, 3 * F >> 2), (20, (F >> 1) + (F >> 8)),
                                       (16, 0), (21, 0x5A5A5)])
def test_mash_bit_exact(nint, frac, tmp_path):
    n = 300
    out = run("tb_mash", ["rtl/conrill_mash.sv", "tests/rtl/tb_mash.sv"],
              {"nint": nint, "frac": frac, "ncyc": n, "trace": 1}, str(tmp_path))
    steps = [tuple(int(v) for v in l.split()[1:]) for l in out if l.startswith("STEP")]
    assert len(steps) == n
    r, eps = spur.mash(nint, frac, n)
    assert [s[0] for s in steps] == list(r)
    assert [s[1] for s in steps] == list(eps)


def test_mash_eps_is_accumulated_ratio_error():
    nint, frac = 20, (F >> 1) + (F >> 8)
    r, eps = spur.mash(nint, frac, 5000)
    acc = np.cumsum((r.astype(np.int64) << 20) - ((nint << 20) + frac))
    assert np.array_equal(acc, eps)
    assert np.all(np.abs(eps) < F)


@pytest.mark.parametrize("beta", [0.02, 0.002])
def test_tone_level(beta):
    n = 1 << 14
    k = np.arange(n)
    dbc, frel = spur.tone_dbc(beta * np.sin(2 * np.pi * 0.1234 * k + 0.3))
    assert dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.1)
    assert frel == pytest.approx(0.1234, abs=2.0 / n)


@pytest.mark.parametrize("order", [0, 1])
def test_tone_picks_the_larger(order):
    n = 1 << 14
    k = np.arange(n)
    tones = [(0.01, 0.05), (0.004, 0.31)]
    if order:
        tones = tones[::-1]
    x = sum(b * np.sin(2 * np.pi * f * k) for b, f in tones)
    dbc, frel = spur.tone_dbc(x)
    assert dbc == pytest.approx(-46.02, abs=0.1)
    assert frel == pytest.approx(0.05, abs=2.0 / n)


def test_tone_refuses_garbage():
    with pytest.raises(ValueError):
        spur.tone_dbc(np.full(1024, np.nan))


def test_error_against_interval_raises_the_spur():
    p = params.load(TEST_DICT)
    ch = channels.select(p, 20, F >> 10)
    clean = spur.simulate(p, ch, 0.0, ncyc=1 << 13, noise=False, quantise=False)
    bent = copy.deepcopy(p)
    bent["tdc"]["err_curve"] = {"interval_s": np.array([150e-12, 400e-12, 650e-12]),
                                "err_s": np.array([2e-12, -2e-12, 2e-12])}
    worse = spur.simulate(bent, ch, 0.0, ncyc=1 << 13, noise=False, quantise=False)
    assert spur.tone_dbc(2 * np.pi * worse)[0] > spur.tone_dbc(2 * np.pi * clean)[0] + 20


def test_khat_error_leaks_eps():
    p = params.load(TEST_DICT)
    ch = channels.select(p, 20, F >> 10)
    lv = [spur.tone_dbc(2 * np.pi * spur.simulate(p, ch, e, ncyc=1 << 13, noise=False, quantise=False))[0]
          for e in (0.01, 0.02)]
    assert lv[1] - lv[0] == pytest.approx(6.02, abs=0.5)      # residue in proportion to the error
