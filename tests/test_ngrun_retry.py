#-------------------------------------------------------------------------------
# test_ngrun_retry.py  A collapsed transient taken again at a tighter step
#-------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import ngrun  # noqa: E402


def test_tighter_scales_both_steps():
    deck = ".tran 2e-12 7.3e-08 0 2e-12 uic\n.control\ntran 1e-12 1.5e-08 0 1.0e-11 uic\n.endc\n"
    out = ngrun._tighter(deck, 0.5).splitlines()
    assert out[0].split()[1:5] == ["1.0000e-12", "7.3e-08", "0", "1.0000e-12"]
    assert out[2].split()[1] == "5.0000e-13" and out[2].split()[4] == "5.0000e-12"
    assert out[1] == ".control" and out[3] == ".endc"


def test_tighter_reads_suffixes_and_leaves_uic():
    out = ngrun._tighter(".tran 5p 40n uic\n", 0.8).split()
    assert float(out[1]) == pytest.approx(4e-12) and out[2] == "40n" and out[3] == "uic"


def test_garbled_step_fails():
    with pytest.raises(ValueError):
        ngrun._tighter(".tran fast 40n\n", 0.8)


def test_gmin_failure_recovered_by_source_stepping():
    log = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
           "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
           "Note: Starting source stepping", "Note: Source stepping completed"]
    assert ngrun.stepping_recovered(log[2:])
    assert not ngrun.stepping_recovered(log[2:5] + ["Warning: source stepping failed"])
    assert not ngrun.stepping_recovered(log[2:5])


def test_log_cost_reads_devices_and_last_count():
    log = "  1 : n.xd.m1 nmos\n  2 : n.xd.m2 pmos\nTotal iterations = 10\nTotal iterations = 42\n"
    assert ngrun.log_cost(log) == (2, 42)
    assert ngrun.log_cost("no counts here\n") == (0, 0)
