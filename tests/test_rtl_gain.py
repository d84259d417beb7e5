#-------------------------------------------------------------------------------
# test_rtl_gain.py  conrill_gain: the four products and the round's length
#-------------------------------------------------------------------------------
import random
import re

import pytest

from rtl_sim import run

SRC = ["rtl/conrill_gain.sv", "tests/rtl/tb_gain.sv"]


def expected(n, phifr, kp, g, khat):
    """Truncated products of the unit, each (a x b) >> 16 with a and b as the RTL forms them."""
    phi_set = ((n >> 1) * phifr) >> 16                     # Q5.19
    k = ((kp << 8) * g) >> 16                              # Q.12
    k = min(k, (1 << 19) - 1)
    gain = (((k << 4) * khat) >> 16) >> 4                  # Q4.12
    gain = min(gain, (1 << 16) - 1)
    k_phi = (phi_set * (k >> 3)) >> 16                     # Q.12
    return phi_set, k, gain, k_phi


CASES = [(24903680, 6554, 4608, 4096, 4669), (16 << 20, 6554, 4608, 1638, 8000),
         (24 << 20, 65535, 65535, 10240, 16383)]
rng = random.Random(7)
CASES += [(rng.randrange(16 << 20, 25 << 20), rng.randrange(1 << 16), rng.randrange(1 << 16),
           rng.randrange(1638, 10241), rng.randrange(1 << 14)) for _ in range(5)]


@pytest.mark.parametrize("n,phifr,kp,g,khat", CASES)
def test_products(tmp_path, n, phifr, kp, g, khat):
    out = run("tb_gain", SRC, {"n": n, "phifr": phifr, "kp": kp, "g": g, "khat": khat}, str(tmp_path))
    m = [re.findall(r"(\w+)=(-?\d+)", l) for l in out if l.startswith("RESULT")]
    assert len(m) == 1, out
    v = {k: int(x) for k, x in m[0]}
    phi_set, k, gain, k_phi = expected(n, phifr, kp, g, khat)
    assert (v["phi_set"], v["k"], v["gain"], v["k_phi"]) == (phi_set, k, gain, k_phi)
    assert v["ok_at"] == 17                                # a load, then four slots of 4 cycles
    # the products against the exact ones: each within a few of its last bits
    assert abs(phi_set - n * phifr / 2 ** 17) <= 2           # N loses its last bit, then the truncation
    exact = (n / 2 ** 20) * (phifr / 2 ** 16) * min(kp * g / 2 ** 20, 128) * 4096
    assert abs(k_phi - exact) <= 4 + k_phi * 2 ** -9      # k enters at 2^-9 LSB/UI
