#-------------------------------------------------------------------------------
# test_bench_dco_dnl.py  DNL bench: edges, steps and draws, known answers
#-------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import dnl  # noqa: E402
import ngrun  # noqa: E402

F0 = 5.9e9
LSB = 1.7e6


def square(freq_of_t, t_end, dt=1e-12, vdd=0.7):
    """A trapezoid clock whose frequency follows freq_of_t, sampled every dt: it crosses vdd/2 rising at
    an eighth of each period and falling at seven eighths."""
    t = np.arange(0.0, t_end, dt)
    phase = np.cumsum([freq_of_t(x) for x in t]) * dt
    frac = phase % 1.0
    v = np.clip((0.5 - np.abs(frac - 0.5)) * 4 * vdd, 0, vdd)
    return t, v


_WINDOW_READS, STEPS, _ = dnl.read_plan("window")
CODES = [c for c, _, _ in _WINDOW_READS[:-2]]


def staircase_freqs(steps):
    """{code: Hz} with step k -> k+1 given in LSB for codes 120..135, ends at 0 and 255 for an LSB of LSB."""
    f = {120: F0}
    for k in CODES[:-1]:
        f[k + 1] = f[k] + steps.get(k, 1.0) * LSB
    f[0] = F0 - 120 * LSB
    f[255] = f[0] + 255 * LSB
    return f


def full_freqs(steps):
    """{code: Hz} for every code 0..255, step k -> k+1 given in LSB (1 LSB elsewhere), LSB from the ends."""
    f = {0: F0 - 128 * LSB}
    for k in range(255):
        f[k + 1] = f[k] + steps.get(k, 1.0) * LSB
    scale = 255 * LSB / (f[255] - f[0])
    return {k: f[0] + (v - f[0]) * scale for k, v in f.items()}


# ---- edges and periods ------------------------------------------------------------

def test_falling_edges_of_a_known_clock():
    t, v = square(lambda x: F0, 5e-9)
    e = dnl.falling_edges(t, v, 0.35)
    assert len(e) >= 28
    per = np.diff(e)
    assert np.allclose(per, 1 / F0, rtol=2e-3)
    # falling, not rising
    assert e[0] == pytest.approx(0.875 / F0, abs=2e-12)


def test_ls_period_exact_line():
    times = 1e-9 + np.arange(9) * 1.7e-10
    assert dnl.ls_period(times) == pytest.approx(1.7e-10, rel=1e-9)


def test_code_freqs_reads_each_window():
    segs, t_end = dnl.schedule(1e-9, dnl.read_plan("")[0])
    f_of = {c: F0 + (c - 128) * 2 * LSB for c, _, _, _ in segs}

    def freq(x):
        for c, t0, _, _ in reversed(segs):
            if x >= t0:
                return f_of[c]
        return F0

    t, v = square(freq, t_end)
    got = dnl.code_freqs(dnl.falling_edges(t, v, 0.35), segs)
    for c, _, _, _ in segs:
        assert got[c] == pytest.approx(f_of[c], rel=1e-4)


def test_code_freqs_short_window_fails():
    segs = [(128, 0.0, 0.3e-9, 1.0e-9)]
    e = np.array([0.35e-9, 0.52e-9, 0.69e-9])
    with pytest.raises(ngrun.BenchError):
        dnl.code_freqs(e, segs)


# ---- DNL from the steps -----------------------------------------------------------

def test_dnl_uniform_is_zero():
    worst, lsb, _ = dnl.dnl(staircase_freqs({}), STEPS)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_dnl_known_step_and_place():
    # a carry 1.5 LSB short (non-monotonic) at 127 -> 128
    worst, _, at = dnl.dnl(staircase_freqs({127: -0.5}), STEPS)
    assert at == 127
    assert worst == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.4, 1.7), (1.7, 0.4)])
def test_dnl_picks_the_worst_in_both_orders(first, second):
    worst, _, at = dnl.dnl(staircase_freqs({122: first, 131: second}), STEPS)
    assert worst == pytest.approx(0.7, abs=1e-6)
    assert at == (131 if second == 1.7 else 122)


def test_dnl_uses_the_ends_for_the_lsb():
    f = staircase_freqs({})
    f[255] = f[0] + 255 * 2 * LSB       # twice the LSB: every step is half an LSB short
    worst, lsb, _ = dnl.dnl(f, STEPS)
    assert lsb == pytest.approx(2 * LSB)
    assert worst == pytest.approx(0.5, abs=1e-6)


def test_unit_plan_reads_the_unit_carries():
    reads, steps, _ = dnl.read_plan("")
    assert sorted(steps) == [(63, 64), (127, 128), (191, 192)]
    codes = [c for c, _, _ in reads]
    assert codes[:2] == dnl.ENDS and codes[2:] == [c for st in steps for c in st]
    assert dnl.read_plan("units") == dnl.read_plan("")
    with pytest.raises(ngrun.BenchError):
        dnl.read_plan("all")


@pytest.mark.parametrize("first, second", [(0.2, 2.1), (2.1, 0.2)])
def test_unit_plan_picks_the_worst_carry_in_both_orders(first, second):
    _, steps, _ = dnl.read_plan("")
    worst, lsb, at = dnl.dnl(full_freqs({63: first, 191: second, 100: 3.0}), steps)
    # every other step is one LSB after the ends' rescale; 100 -> 101 is not read
    scale = 255 / (252 + first + second + 3.0)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert at == (191 if second == 2.1 else 63)
    assert worst == pytest.approx(abs(2.1 * scale - 1), abs=1e-6)


def test_dnl_step_of_more_than_one_code_fails():
    with pytest.raises(ngrun.BenchError):
        dnl.dnl(full_freqs({}), [(127, 129)])


def test_dnl_missing_code_fails():
    f = staircase_freqs({})
    del f[130]
    with pytest.raises(ngrun.BenchError):
        dnl.dnl(f, STEPS)


def test_dnl_reversed_range_fails():
    f = staircase_freqs({})
    f[0], f[255] = f[255], f[0]
    with pytest.raises(ngrun.BenchError):
        dnl.dnl(f, STEPS)


# ---- waveform file ------------------------------------------------------------------

def test_read_wave_garbled_fails(tmp_path):
    p = tmp_path / "ckv.txt"
    p.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(ngrun.BenchError):
        dnl.read_wave(str(p))


def test_read_wave_missing_fails(tmp_path):
    with pytest.raises(ngrun.BenchError):
        dnl.read_wave(str(tmp_path / "absent.txt"))


def test_falling_edges_rejects_time_not_increasing():
    with pytest.raises(ngrun.BenchError):
        dnl.falling_edges([0.0, 2e-12, 1e-12], [0.7, 0.0, 0.7], 0.35)


# ---- draws ------------------------------------------------------------------------

def test_parse_draws():
    assert dnl.parse_draws("1001-1004") == [1001, 1002, 1003, 1004]
    assert dnl.parse_draws("5, 7,9-10") == [5, 7, 9, 10]
    assert dnl.parse_draws("nominal") == [None]
    for bad in ("", "7,7", "9-5", "x1"):
        with pytest.raises(ngrun.BenchError):
            dnl.parse_draws(bad)


def test_named_draws_differ_at_every_point():
    seeds = [s for v in dnl.DRAWS_OF.values() for s in v]
    assert len(seeds) == len(set(seeds)) and all(len(v) >= 3 for v in dnl.DRAWS_OF.values())


NETLIST = """\
.subckt cell a b vss
Na1 a b vss vss nmos_lvt l=20n nfin=4
Na2 b a vss vss nmos_lvt l=20n nfin=1
.ends cell
.subckt top a vss
X1 a n vss cell
Nt n a vss vss pmos_slvt l=40n
+ nfin=16
.ends top
"""


def test_flat_devices_and_alters(tmp_path):
    p = tmp_path / "net.sp"
    p.write_text(NETLIST)
    devs = dnl.flat_devices(dnl.read_subckts([str(p)]), "top", "xd")
    assert sorted(devs) == [("n.xd.nt", 16), ("n.xd.x1.na1", 4), ("n.xd.x1.na2", 1)]
    a = dnl.draw_alters(devs, 11)
    assert a == dnl.draw_alters(devs, 11) and a != dnl.draw_alters(devs, 12)
    assert a[0].startswith("alter @n.xd.nt[delvtrand]=")
    assert dnl.draw_alters(devs, None) == []


def test_alter_sigma_scales_with_fins():
    devs = [(f"n.x.d{i:04d}", 4) for i in range(4000)]
    vals = [float(x.split("=")[1]) for x in dnl.draw_alters(devs, 3)]
    assert np.std(vals) == pytest.approx(dnl.SIGMA_1FIN / math.sqrt(4), rel=0.05)
