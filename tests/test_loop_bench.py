#-------------------------------------------------------------------------------
# test_loop_bench.py  Loop bench's measurement code on known answers
#-------------------------------------------------------------------------------
import math
import os
import random
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import loop  # noqa: E402
import ngrun  # noqa: E402

T_REF = loop.T_REF
T_DCO = loop.T_DCO
KHAT = 0.055                     # UI a step (9.3 ps at 5.9375 GHz)
PHISET = 2.375                   # UI
STEP = KHAT * T_DCO


#---- trace ---------------------------------------------------------------------

def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_trace_known(tmp_path):
    p = write(tmp_path, "t.txt", "4002.000 0.125000 45 0 101 0\n8002.000 -0.031250 44 0 102 1\n")
    rows = loop.read_trace(p)
    assert rows == [(4002e-12, 0.125, 45, 0, 101, 0), (8002e-12, -0.03125, 44, 0, 102, 1)]


def test_trace_missing(tmp_path):
    with pytest.raises(ngrun.BenchError):
        loop.read_trace(str(tmp_path / "none.txt"))


def test_trace_empty(tmp_path):
    with pytest.raises(ngrun.BenchError):
        loop.read_trace(write(tmp_path, "t.txt", ""))


@pytest.mark.parametrize("bad", ["4002.000 0.125 45 0 101\n",          # a field short
                                 "4002.000 0.125 45 0 101 0 7\n",      # a field over
                                 "4002.000 x 45 0 101 0\n",            # not a number
                                 "4002.000 0.125 4.5 0 101 0\n"])      # y not a whole step
def test_trace_garbled(tmp_path, bad):
    p = write(tmp_path, "t.txt", "0.000 0.0 0 0 101 0\n" + bad)
    with pytest.raises(ngrun.BenchError):
        loop.read_trace(p)


#---- waveform file -------------------------------------------------------------

def test_wrdata_known(tmp_path):
    p = write(tmp_path, "w.txt", " time v(a) i(vdd)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n")
    t, a, i = loop.read_wrdata(p, ["v(a)", "i(vdd)"])
    assert t == [0.0, 1e-12] and a == [0.1, 0.2] and i == [-1e-3, -2e-3]


def test_wrdata_wrong_columns(tmp_path):
    p = write(tmp_path, "w.txt", " time v(b)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(ngrun.BenchError):
        loop.read_wrdata(p, ["v(a)"])


def test_wrdata_short_line(tmp_path):
    p = write(tmp_path, "w.txt", " time v(a)\n 0 0.1\n 1e-12\n")
    with pytest.raises(ngrun.BenchError):
        loop.read_wrdata(p, ["v(a)"])


def test_crossings():
    t = [i * 1e-12 for i in range(901)]
    v = [0.35 + 0.35 * math.sin(2 * math.pi * x / 400e-12) for x in t]
    up = loop.crossings(t, v, 0.35)
    down = loop.crossings(t, v, 0.35, rising=False)
    assert [round(x * 1e12, 1) for x in up] == [400.0, 800.0]
    assert [round(x * 1e12, 1) for x in down] == [200.0, 600.0]


#---- converter decode and cal --------------------------------------------------

def test_ring_state_counts_edges():
    n = [0, 1, 0, 1, 0]
    s = [loop.ring_state([1 - b for b in n])]
    j = 0
    for _ in range(20):
        n[j] = 1 - n[j]
        j = (j + 1) % 5
        s.append(loop.ring_state([1 - b for b in n]))
    assert all((b - a) % 10 == 1 for a, b in zip(s, s[1:]))


def test_cal_step_known():
    pos, p = [], 17
    for k in range(8):
        pos.append(p % 640)
        p += 430 if k % 2 else 3          # one whole period in every other window
    step, cs = loop.cal_step(pos)
    assert cs == [433] * 4
    assert step == pytest.approx(T_REF / 433)


def test_cal_step_spread_fails():
    pos = [0, 3, 433, 436, 866, 900, 1330]
    with pytest.raises(ngrun.BenchError):
        loop.cal_step([x % 640 for x in pos])


def test_cal_step_too_few_fails():
    with pytest.raises(ngrun.BenchError):
        loop.cal_step([0, 3, 433, 436])


#---- lock judgement ------------------------------------------------------------

def locked_case(w=loop.W, phi_off=0.0, freq_err=0.0, seed=1, drop_row=None):
    """A loop in lock by construction: intervals (phi_set + eps + phi) T_DCO, converter words y that
    measure them to one step, DCO edges at N f_ref (1 + freq_err)."""
    rng = random.Random(seed)
    ref = [10e-9 + k * T_REF for k in range(w + 3)]
    div, rows = [], []
    e1 = e2 = 0.0
    for k, tr in enumerate(ref):
        e1 = (e1 + 0.75) % 1.0
        e2 = (e2 + e1) % 1.0
        eps = e2 - 0.5                               # within (-1, 1) UI
        phi = phi_off + rng.gauss(0.0, 0.05)
        td = (PHISET + eps + phi) * T_DCO
        div.append(tr + td)
        y = round(td / STEP)
        phi_logic = KHAT * y - eps - PHISET
        if k != drop_row:
            rows.append((tr + T_REF + 2e-12, phi_logic, y, 0, 101, 1))
    f = loop.F_CH * (1 + freq_err)
    ckv = [ref[0] - 0.3e-9 + i / f for i in range(int((ref[-1] - ref[0] + 1e-9) * f))]
    return ref, div, ckv, rows


def test_judge_locked():
    ref, div, ckv, rows = locked_case()
    j = loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)
    assert j["interval_ok"] and j["count_ok"]
    assert abs(j["interval_err_mean_ps"]) < 5 and j["interval_err_rms_ps"] < 15
    assert abs(j["count_err"]) <= 1
    assert j["tdc_err_rms_ps"] < STEP * 1e12


def test_judge_phase_off_fails():
    ref, div, ckv, rows = locked_case(phi_off=0.3)
    j = loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)
    assert not j["interval_ok"]


def test_judge_frequency_off_fails():
    ref, div, ckv, rows = locked_case(freq_err=0.02)
    j = loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)
    assert not j["count_ok"]
    assert j["count_err"] > loop.COUNT_TOL


def test_judge_words_not_following_fails():
    """The converter reads 0.1 ps a step (its words do not follow): the logic's phi looks small."""
    ref, div, ckv, rows = locked_case()
    rows = [(t, 0.0, round((PHISET + 0.2) / KHAT), s, f, lk) for t, _, _, s, f, lk in rows]
    div = [tr + (PHISET + 0.9) * T_DCO for tr in ref]
    j = loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)
    assert not j["interval_ok"]


def test_judge_missing_trace_line_fails():
    ref, div, ckv, rows = locked_case(drop_row=4)
    with pytest.raises(ngrun.BenchError):
        loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)


def test_judge_short_window_fails():
    ref, div, ckv, rows = locked_case(w=8)
    with pytest.raises(ngrun.BenchError):
        loop.judge(ref, div, ckv, rows, ref[0], KHAT, PHISET, STEP)


#---- two-run form: the response file behind the plot ---------------------------

def test_response_file_round_trip(tmp_path):
    import tworun
    rc = {"samples": [(0.35, -1.70), (0.34, -1.70), (0.30, -1.74)], "resp": [1.0, 0.9],
          "tdc_offset_ui": 2.04, "offset_ui": 0.34}
    p = str(tmp_path / "response.txt")
    tworun.write_response(p, rc)
    rows = tworun.read_response(p)
    assert [r[0] for r in rows] == [-1, 0, 1]
    assert rows[1][3] == pytest.approx(-2.04 + 0.34)
    assert rows[2][3] == pytest.approx(-2.04 + 0.34 * 0.9)


@pytest.mark.parametrize("text", ["", "k phi_ui psi_ui model_ui\n", "k phi psi\n0 1 2\n",
                                  "k phi_ui psi_ui model_ui\n0 0.1 x 0.2\n"])
def test_response_file_garbled(tmp_path, text):
    import tworun
    p = tmp_path / "response.txt"
    p.write_text(text)
    with pytest.raises(ngrun.BenchError):
        tworun.read_response(str(p))


def test_response_file_missing(tmp_path):
    import tworun
    with pytest.raises(ngrun.BenchError):
        tworun.read_response(str(tmp_path / "none.txt"))


#---- DCO fit: the start code and FIT_SPAN above it ------------------------------

def fit_segments(f0=5.94e9, k=1.5e6, c0=146):
    segs = [(30, c0, 32e-9, 36e-9), (30, c0 + loop.FIT_SPAN, 36e-9, 44e-9),
            (30, c0 + loop.FIT_SPAN, 44e-9, 48e-9)]
    figs = {}
    for i, (_, c, t0, _) in enumerate(segs):
        p = 1.0 / (f0 + k * (c - c0))
        for n in range(17):
            figs[f"e{i}_{n}"] = t0 + 0.3e-9 + n * p + (0.05e-12 if n % 2 else -0.05e-12)
    return segs, figs


def test_fine_fit_known():
    segs, figs = fit_segments()
    fk, kdco = loop.fine_fit(segs, figs, 16)
    assert sorted(fk) == [146, 146 + loop.FIT_SPAN]
    assert fk[146] == pytest.approx(5.94e9, rel=1e-5)
    assert kdco == pytest.approx(1.5e6, rel=0.02)


def test_fine_fit_missing_edge_fails():
    segs, figs = fit_segments()
    del figs["e2_7"]
    with pytest.raises(ngrun.BenchError):
        loop.fine_fit(segs, figs, 16)


def test_fine_fit_edges_past_segment_fail():
    segs, figs = fit_segments()
    figs["e0_16"] = 36.5e-9
    with pytest.raises(ngrun.BenchError):
        loop.fine_fit(segs, figs, 16)


def test_fine_fit_falling_gain_fails():
    segs, figs = fit_segments(k=-1.5e6)
    with pytest.raises(ngrun.BenchError):
        loop.fine_fit(segs, figs, 16)
