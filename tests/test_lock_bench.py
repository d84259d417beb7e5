#-------------------------------------------------------------------------------
# test_lock_bench.py  Two-run lock form's checks on known answers
#-------------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import ngrun  # noqa: E402
import tworun  # noqa: E402

T_REF = 4e-9
T_DCO = 1 / 5.9375e9
A, B, D = 0.144, 0.0045, 1.4


#---- divider count -------------------------------------------------------------

def synthetic(ratios, first=0.4e-9, delay=30e-12):
    """ref edges, divider edges (delay after the DCO edge ending each count) and DCO edges for a
    divider that counts `ratios`, starting on a DCO edge `first` after ref 0; trace rows carry them."""
    ref = [k * T_REF for k in range(len(ratios) + 2)]
    ckv, div = [], []
    t = first
    for r in ratios:
        div.append(t + delay)
        for _ in range(r):
            ckv.append(t)
            t += T_DCO
    div.append(t + delay)
    ckv.append(t)
    # the line at ref edge j carries the ratio of the interval from divider edge j to j + 1
    rows = [(ref[j], 0.0, 0, 0, 128, 0, ratios[j], 0.0, 3600) for j in range(len(ratios))]
    return ref, div, ckv, rows


def drifting_ratios(n):
    """Ratios that keep each divider edge within half a reference period of its ref edge at 23.75."""
    out, acc = [], 0.0
    for _ in range(n):
        acc += 23.75
        r = int(round(acc)) - sum(out)
        out.append(r)
    return out


def test_count_known():
    ref, div, ckv, rows = synthetic(drifting_ratios(12))
    n, err, detail = tworun.count_check(ref, div, ckv, rows, T_REF, T_DCO, 0.0)
    assert n == 12 and err == 0
    assert [d[1] for d in detail] == drifting_ratios(12)


def test_count_wrong_ratio_sent():
    ratios = drifting_ratios(12)
    ref, div, ckv, rows = synthetic(ratios)
    rows[5] = rows[5][:6] + (ratios[5] + 1,) + rows[5][7:]
    n, err, _ = tworun.count_check(ref, div, ckv, rows, T_REF, T_DCO, 0.0)
    assert n == 12 and err == 1


def test_count_lost_edge():
    ref, div, ckv, rows = synthetic(drifting_ratios(12))
    del ckv[100]
    _, err, _ = tworun.count_check(ref, div, ckv, rows, T_REF, T_DCO, 0.0)
    assert err == 1


def test_count_two_edges_near_one_ref():
    ref, div, ckv, rows = synthetic(drifting_ratios(6))
    div.append(div[2] + 0.1e-9)
    with pytest.raises(ngrun.BenchError):
        tworun.count_check(ref, div, ckv, rows, T_REF, T_DCO, 0.0)


#---- response to the offset ----------------------------------------------------

def test_model_response_first_steps():
    # d = 1.4: the close's own word acts 0.6 of the way into the second cycle
    resp = tworun.model_response(4, A, B, D)
    assert resp[0] == pytest.approx(1.0) and resp[1] == pytest.approx(1.0)
    assert resp[2] == pytest.approx(1 - 0.6 * (A + B))
    assert resp[3] < resp[2]
    old = tworun.model_response(3, 0.16, 0.0048, 0.9)
    assert old[1] == pytest.approx(1 - 0.1 * (0.16 + 0.0048))


#---- the fine word's register edge in the deck ---------------------------------

def test_register_edge_on_ckl_rising_takes_the_deck_duty():
    ref_r = [k * T_REF for k in range(20)]
    ref_f = [t + 0.46 * T_REF for t in ref_r]
    fit = {"t_reg": 1.5000061, "edge": "ckl rising"}
    assert tworun.register_edge(fit, ref_r, ref_f, T_REF) == pytest.approx(1.46)


def test_register_edge_on_ckl_falling_is_whole():
    fit = {"t_reg": 0.99999, "edge": "ckl falling"}
    assert tworun.register_edge(fit, [], [], T_REF) == 1.0


def test_register_edge_needs_the_ref_edges():
    with pytest.raises(ngrun.BenchError):
        tworun.register_edge({"t_reg": 1.5, "edge": "ckl rising"}, [0.0, T_REF], [0.5 * T_REF], T_REF)


def samples_for(s_off, c, n_open=4, closed=10, gain=1.0, sign=1.0):
    """(phi, psi) samples: psi at the offset in the open cycles, then the loop's response scaled."""
    resp = tworun.model_response(closed, A * gain, B * gain, D)
    psi = [-c + s_off] * n_open + [-c + s_off * (1 + sign * (r - 1)) for r in resp]
    return [(p + c, p) for p in psi]


def test_response_follows_model():
    f = tworun.response_check(samples_for(0.3, 0.02), 4, A, B, D)
    assert f["offset_ui"] == pytest.approx(0.3)
    assert f["tdc_offset_ui"] == pytest.approx(0.02)
    assert f["resp_err_pct"] < 1e-6 and f["resp_ok"] and f["offset_ok"]


def test_response_open_loop_fails():
    f = tworun.response_check(samples_for(0.3, 0.0, gain=0.0), 4, A, B, D)
    assert f["resp_err_pct"] > 20 and not f["resp_ok"]


def test_response_wrong_sign_fails():
    f = tworun.response_check(samples_for(-0.3, 0.0, sign=-1.0), 4, A, B, D)
    assert not f["resp_ok"]


def test_response_gain_twice_fails():
    # twice the loop gain: 42 % of the offset off the model (half the gain: 33 %)
    f = tworun.response_check(samples_for(0.3, 0.0, gain=2.0), 4, A, B, D)
    assert not f["resp_ok"]


def test_response_small_offset_flagged():
    f = tworun.response_check(samples_for(0.05, 0.0), 4, A, B, D)
    assert not f["offset_ok"]


def test_offset_from_every_word():
    # words scattered +-0.1 UI about c = 0.05: c from all 14 words, open and closed
    smp = samples_for(0.3, 0.05)
    smp = [(p + (0.1 if i % 2 else -0.1), s) for i, (p, s) in enumerate(smp)]
    f = tworun.response_check(smp, 4, A, B, D)
    assert f["tdc_offset_ui"] == pytest.approx(0.05)
    assert f["tdc_offset_rms_ui"] == pytest.approx(0.1 * math.sqrt(14 / 13))
    assert f["tdc_offset_se_ui"] == pytest.approx(f["tdc_offset_rms_ui"] / math.sqrt(14))
    assert f["resp_ok"] and f["offset_ok"]


def test_offset_scatter_averaged_over_every_word():
    # two of the three open words read 0.1 UI high: from them alone c would be 0.067 UI off (more than
    # the 0.06 UI that 20 % of 0.3 UI allows), from all 13 words 0.015 UI
    smp = samples_for(0.3, 0.05, n_open=3)
    smp = [(p + (0.1 if i in (0, 2) else 0.0), s) for i, (p, s) in enumerate(smp)]
    assert sum(p - s for p, s in smp[:3]) / 3 - 0.05 == pytest.approx(0.2 / 3)
    f = tworun.response_check(smp, 3, A, B, D)
    assert f["tdc_offset_ui"] - 0.05 == pytest.approx(0.2 / 13)


def test_dco_fit_known():
    fit = {"f_codes": {162: 5.964e9, 146: 5.94e9}}
    f = tworun.dco_fit(fit)
    assert f["kfine"] == pytest.approx(1.5e6)
    assert f["c_fit"] == 146 and f["f_fit"] == pytest.approx(5.94e9)
    assert f["f128"] == pytest.approx(5.94e9 - 18 * 1.5e6)


def test_response_too_few_samples():
    with pytest.raises(ngrun.BenchError):
        tworun.response_check(samples_for(0.3, 0.0)[:5], 4, A, B, D)


#---- state file ----------------------------------------------------------------

def test_state_round_trip(tmp_path):
    fields = list(range(-5, tworun.STATE_FIELDS - 5))
    p = str(tmp_path / "s.txt")
    tworun.write_state(p, 123456.5, fields)
    log = tworun.read_statelog(p)
    assert log == [(123456.5, fields)]
    s = tworun.state_summary(fields)
    assert s["band"] == -5 and s["phi_ui"] == fields[29] / 65536.0 and s["lock"] == fields[17]
    assert s["integ_lsb"] == fields[2] / 8192.0 and s["khat"] == fields[3] / 2.0 ** 22


def test_state_wrong_length(tmp_path):
    with pytest.raises(ngrun.BenchError):
        tworun.write_state(str(tmp_path / "s.txt"), 0.0, [1] * (tworun.STATE_FIELDS - 1))


@pytest.mark.parametrize("bad", ["1.0 " + " ".join(["1"] * 29) + "\n",
                                 "1.0 " + " ".join(["1"] * 29) + " x\n",
                                 "1.0 " + " ".join(["1"] * 29) + " 1.5\n"])
def test_statelog_garbled(tmp_path, bad):
    p = tmp_path / "s.txt"
    p.write_text(bad)
    with pytest.raises(ngrun.BenchError):
        tworun.read_statelog(str(p))


def test_statelog_missing_or_empty(tmp_path):
    with pytest.raises(ngrun.BenchError):
        tworun.read_statelog(str(tmp_path / "none.txt"))
    p = tmp_path / "e.txt"
    p.write_text("")
    with pytest.raises(ngrun.BenchError):
        tworun.read_statelog(str(p))


#---- trace ---------------------------------------------------------------------

def test_tracex_known(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("4002.000 0.125000 45 0 101 1 24 8192 3650\n")          # eps_d2 Q.14
    assert tworun.read_tracex(str(p)) == [(4002e-12, 0.125, 45, 0, 101, 1, 24, 0.5, 3650)]


@pytest.mark.parametrize("bad", ["4002.000 0.125 45 0 101 1 24 524288\n",
                                 "4002.000 0.125 45 0 101 1 24 524288 3650 7\n",
                                 "4002.000 0.125 45 0 101 1 2.4 524288 3650\n"])
def test_tracex_garbled(tmp_path, bad):
    p = tmp_path / "t.txt"
    p.write_text(bad)
    with pytest.raises(ngrun.BenchError):
        tworun.read_tracex(str(p))


def test_tracex_missing(tmp_path):
    with pytest.raises(ngrun.BenchError):
        tworun.read_tracex(str(tmp_path / "none.txt"))


#---- cost of a stopped transistor run ------------------------------------------

def test_stopped_cost_known(tmp_path):
    p = tmp_path / "tran.log"
    p.write_text("  12 : n.xa.n1 a b c d nmos_lvt l=20n nfin=1\n  13 : n.xa.n2 a b c d pmos_lvt l=20n nfin=1\n"
                 "doAnalyses: TRAN:  Timestep too small; time = 1.5e-08\nTotal iterations = 19436\n")
    assert tworun.stopped_cost(str(p)) == (2, 19436)


def test_stopped_cost_no_count_fails(tmp_path):
    p = tmp_path / "tran.log"
    p.write_text("  12 : n.xa.n1 a b c d nmos_lvt l=20n nfin=1\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ngrun.BenchError):
        tworun.stopped_cost(str(p))


def test_stopped_on_step(tmp_path):
    p = tmp_path / "tran.log"
    p.write_text("doAnalyses: TRAN:  Timestep too small; time = 7.4e-09, timestep = 4.21e-24\n")
    assert tworun.stopped_on_step(str(p))
    p.write_text("Error: no such vector\n")
    assert not tworun.stopped_on_step(str(p))
    assert not tworun.stopped_on_step(str(tmp_path / "none.log"))
