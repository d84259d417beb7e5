#-------------------------------------------------------------------------------
# test_rtl_lock.py  conrill_lock: lock after 48 cycles, both loss-of-lock rules
#-------------------------------------------------------------------------------
import re

from rtl_sim import run

SRC = ["rtl/conrill_lock.sv", "tests/rtl/tb_lock.sv"]
UI = 65536


def events(tmp_path, **args):
    out = run("tb_lock", SRC, args, str(tmp_path))
    lock = [int(m.group(1)) for m in (re.match(r"LOCK (\d+)", l) for l in out) if m]
    lol = [int(m.group(1)) for m in (re.match(r"LOL (\d+)", l) for l in out) if m]
    return lock, lol


def test_lock_after_a_full_window_and_32_good_cycles(tmp_path):
    lock, lol = events(tmp_path, lockphi=UI // 4)          # +-0.25 UI: the mean is 0
    assert lock == [47] and lol == []


def test_lock_threshold_on_the_mean(tmp_path):
    lock, _ = events(tmp_path, lockphi=int(0.11 * UI), steady=1, ncyc=0)     # mean 0.11 UI
    assert lock == []
    lock, _ = events(tmp_path, lockphi=int(0.09 * UI), steady=1, ncyc=0)     # mean 0.09 UI
    assert lock == [47]


def test_loss_after_eight_windows_of_large_phi(tmp_path):
    _, lol = events(tmp_path, phi=int(0.6 * UI))            # |phi| 0.6 UI, mean 0
    assert lol and 7 * 16 <= lol[0] <= 9 * 16


def test_loss_with_phi_beyond_the_clamp(tmp_path):
    # |phi| of 20 UI, both signs, far beyond the detector's 8 UI clamp: each window's mean |phi| is 8 UI
    _, lol = events(tmp_path, phi=20 * UI)
    assert lol and 7 * 16 <= lol[0] <= 9 * 16
    _, lol = events(tmp_path, phi=-20 * UI, steady=1)
    assert lol and 7 * 16 <= lol[0] <= 9 * 16


def test_no_loss_below_half_ui(tmp_path):
    _, lol = events(tmp_path, phi=int(0.45 * UI))
    assert lol == []


def test_loss_after_128_cycles_at_a_fine_end(tmp_path):
    _, lol = events(tmp_path, fine=252)
    assert lol and lol[0] == 127
    _, lol = events(tmp_path, fine=249)
    assert lol == []
