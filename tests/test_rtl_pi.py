#-------------------------------------------------------------------------------
# test_rtl_pi.py  conrill_pi: equations, gear, offset, hold, freeze, saturation
#-------------------------------------------------------------------------------
import re

from rtl_sim import run

SRC = ["rtl/conrill_pi.sv", "tests/rtl/tb_pi.sv"]
ONE = 1 << 13              # integrator, Q8.13


def cycles(out):
    rows = []
    for l in out:
        m = re.match(r"CYC (\d+) fine=(\d+) integ=(-?\d+)", l)
        if m:
            rows.append((int(m.group(2)), int(m.group(3))))
    assert rows, out
    return rows


def test_first_step(tmp_path):
    # y = 64 steps at 5/64 LSB a step: p = Kp g phi = 5.0 LSB, Ki = Kp/32, from 128:
    # integ = 128 + 5/32 (Q.13: + 1280); fine = round(128.15625 + 5.0) = 133
    out = run("tb_pi", SRC, {"y": 64, "gain": 320, "ncyc": 3}, str(tmp_path))
    assert "OPEN fine=128 integ=1048576" in out
    rows = cycles(out)
    assert rows[0] == (133, 128 * ONE + 1280)
    assert rows[1] == (133, 128 * ONE + 2 * 1280)


def test_gear_doubles_both_gains(tmp_path):
    # acquisition gear: p = 10.0, integ + 10/32, fine = round(128.3125 + 10.0) = 138
    rows = cycles(run("tb_pi", SRC, {"y": 64, "gain": 320, "gear": 1, "ncyc": 2}, str(tmp_path)))
    assert rows[0] == (138, 128 * ONE + 2560)


def test_offset_is_subtracted(tmp_path):
    # off = Kp g (eps + phi_set) = 5.0 LSB cancels gain y = 5.0 LSB: nothing moves
    rows = cycles(run("tb_pi", SRC, {"y": 64, "gain": 320, "off": 5 * 4096, "ncyc": 8}, str(tmp_path)))
    assert all(r == (128, 128 * ONE) for r in rows)


def test_hold_freezes_integrator(tmp_path):
    rows = cycles(run("tb_pi", SRC, {"y": 64, "gain": 320, "hold": 1, "ncyc": 8}, str(tmp_path)))
    assert all(r == (133, 128 * ONE) for r in rows)


def test_freeze_holds_fine_and_integrator(tmp_path):
    rows = cycles(run("tb_pi", SRC, {"y": 64, "gain": 320, "freeze": 1, "ncyc": 8}, str(tmp_path)))
    assert all(r == (128, 128 * ONE) for r in rows)


def _saturates(rows, end):
    fines = [r[0] for r in rows]
    step = 1 if end == 255 else -1
    assert all((b - a) * step >= 0 for a, b in zip(fines, fines[1:])), fines   # monotonic: no wrap
    assert fines[-1] == end and rows[-1][1] == end * ONE
    assert all(0 <= r[1] <= 255 * ONE for r in rows)


def test_saturates_high(tmp_path):
    # p = 80 LSB (4 UI at Kp = 20)
    _saturates(cycles(run("tb_pi", SRC, {"y": 512, "gain": 640, "ncyc": 200}, str(tmp_path))), 255)


def test_saturates_low(tmp_path):
    _saturates(cycles(run("tb_pi", SRC, {"y": -512, "gain": 640, "ncyc": 200}, str(tmp_path))), 0)


def test_huge_word_clamps(tmp_path):
    # the largest word at the largest gain (p clamped to 4096 LSB): fine pinned at the rail at once, no wrap
    rows = cycles(run("tb_pi", SRC, {"y": 1023, "gain": 65535, "ncyc": 4}, str(tmp_path)))
    assert all(r == (255, 255 * ONE) for r in rows)
    rows = cycles(run("tb_pi", SRC, {"y": -1023, "gain": 65535, "ncyc": 4}, str(tmp_path)))
    assert all(r == (0, 0) for r in rows)


def test_rounding_remainder_fed_back(tmp_path):
    # integ held at 128, p = 5.0625: the fine word reads 134 once in 16 cycles, so its mean over 32
    # cycles is 133.0625 exactly (plain rounding would read 133 every cycle)
    rows = cycles(run("tb_pi", SRC, {"y": 64, "gain": 324, "hold": 1, "ncyc": 32}, str(tmp_path)))
    fines = [r[0] for r in rows[:32]]
    assert len(fines) == 32 and set(fines) == {133, 134}
    assert sum(fines) == 32 * 133 + 2
