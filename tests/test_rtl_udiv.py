#-------------------------------------------------------------------------------
# test_rtl_udiv.py  conrill_udiv: quotients, zero divisor
#-------------------------------------------------------------------------------
import re

import pytest

from rtl_sim import run

SRC = ["rtl/conrill_udiv.sv", "tests/rtl/tb_udiv.sv"]


def divide(tmp_path, num, den, ext=0):
    out = run("tb_udiv", SRC, {"num": num, "den": den, "ext": ext}, str(tmp_path))
    m = [re.match(r"QUO (\d+) CYCLES (\d+)", l) for l in out]
    m = [x for x in m if x]
    assert len(m) == 1, out
    return int(m[0].group(1)), int(m[0].group(2))


@pytest.mark.parametrize("num,den", [(1556480, 400), (400, 1556480), (2**40 - 1, 3), (3298534883, 805306),
                                     (7, 7), (0, 5)])
def test_quotient(tmp_path, num, den):
    q, cycles = divide(tmp_path, num, den)
    assert q == num // den
    assert cycles <= 41


def test_zero_divisor_saturates(tmp_path):
    q, _ = divide(tmp_path, 12345, 0)
    assert q == 2**40 - 1


@pytest.mark.parametrize("num,den,ext", [(192 * 8389, 12583, 5), (1556480, 400, 7), (5, 7, 3)])
def test_extra_quotient_bits(tmp_path, num, den, ext):
    # num 2^ext / den: ext more steps, zeros shifted in below num
    q, cycles = divide(tmp_path, num, den, ext)
    assert q == (num << ext) // den
    assert cycles <= 41 + ext
