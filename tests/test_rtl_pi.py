#-------------------------------------------------------------------------------
# test_rtl_pi.py  conrill_pi: equations, hold, freeze, saturation
#-------------------------------------------------------------------------------
import re

from rtl_sim import run

SRC = ["rtl/conrill_pi.sv", "tests/rtl/tb_pi.sv"]


def cycles(out):
    rows = []
    for l in out:
        m = re.match(r"CYC (\d+) fine=(\d+) integ=(-?\d+)", l)
        if m:
            rows.append((int(m.group(2)), int(m.group(3))))
    assert rows, out
    return rows


def test_first_step(tmp_path):
    # phi = 0.25 UI, Kp = 20.0, Ki = 154/256 LSB/UI, from 128:
    # integ = 128 + 154/256*0.25 (Q.16: + 9856); fine = round(128.15 + 5.0) = 133
    out = run("tb_pi", SRC, {"phi": 16384, "kp": 5120, "ki": 154, "ncyc": 3}, str(tmp_path))
    assert "OPEN fine=128 integ=8388608" in out
    rows = cycles(out)
    assert rows[0] == (133, 128 * 65536 + 9856)
    assert rows[1] == (133, 128 * 65536 + 2 * 9856)


def test_hold_freezes_integrator(tmp_path):
    rows = cycles(run("tb_pi", SRC, {"phi": 16384, "hold": 1, "ncyc": 8}, str(tmp_path)))
    assert all(r == (133, 128 * 65536) for r in rows)


def test_freeze_holds_fine_and_integrator(tmp_path):
    rows = cycles(run("tb_pi", SRC, {"phi": 16384, "freeze": 1, "ncyc": 8}, str(tmp_path)))
    assert all(r == (128, 128 * 65536) for r in rows)


def _saturates(rows, end):
    fines = [r[0] for r in rows]
    step = 1 if end == 255 else -1
    assert all((b - a) * step >= 0 for a, b in zip(fines, fines[1:])), fines   # monotonic: no wrap
    assert fines[-1] == end and rows[-1][1] == end * 65536
    assert all(0 <= r[1] <= 255 * 65536 for r in rows)


def test_saturates_high(tmp_path):
    _saturates(cycles(run("tb_pi", SRC, {"phi": 4 * 65536, "ncyc": 200}, str(tmp_path))), 255)


def test_saturates_low(tmp_path):
    _saturates(cycles(run("tb_pi", SRC, {"phi": -4 * 65536, "ncyc": 200}, str(tmp_path))), 0)


def test_huge_phi_clamps(tmp_path):
    # phi far beyond +-128 UI (a saturated converter word): fine pinned at the rail at once, no wrap
    rows = cycles(run("tb_pi", SRC, {"phi": 2**30, "kp": 65535, "ki": 65535, "ncyc": 4}, str(tmp_path)))
    assert all(r == (255, 255 * 65536) for r in rows)
    rows = cycles(run("tb_pi", SRC, {"phi": -2**30, "kp": 65535, "ki": 65535, "ncyc": 4}, str(tmp_path)))
    assert all(r == (0, 0) for r in rows)


def test_rounding_remainder_fed_back(tmp_path):
    # integ held at 128, Kp*phi = 0.25 * 20.25 = 5.0625: the fine word reads 134 once in 16 cycles, so its
    # mean over 32 cycles is 133.0625 exactly (plain rounding would read 133 every cycle)
    rows = cycles(run("tb_pi", SRC, {"phi": 16384, "kp": 5184, "hold": 1, "ncyc": 32}, str(tmp_path)))
    fines = [r[0] for r in rows[:32]]
    assert len(fines) == 32 and set(fines) == {133, 134}
    assert sum(fines) == 32 * 133 + 2
