#-------------------------------------------------------------------------------
# test_flow_parse.py  Readout of the flow's reports
#-------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run as flow                                      # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


KNOWN = case("flow_signoff_known.rpt")


# ---- known reports --------------------------------------------------------------------------------
def test_known_report():
    r = flow.parse_report(KNOWN)
    assert r["slack_slow_setup_ns"] == -1.25
    assert r["slack_fast_hold_ns"] == -0.002
    assert r["power_typ_mw"] == 1.875
    assert (r["antenna_nets"], r["unrouted_nets"], r["cells"]) == (2, 1, 23871)


def test_known_drc():
    assert flow.parse_drc(case("flow_route_drc_known.rpt")) == 3
    assert flow.parse_drc("") == 0


def test_figures_sum_and_worst():
    f = flow.figures(flow.parse_report(KNOWN), 3)
    assert f["violations"] == 6
    # setup is the worse at slow, hold the worse at fast
    assert f["slack_slow_ns"] == -1.25
    assert f["slack_fast_ns"] == -0.002
    assert f["power_mw"] == 1.875


def test_worst_in_both_orders():
    swapped = (KNOWN.replace("slack_slow_setup_ns = -1.2500", "slack_slow_setup_ns = 0.0310")
                    .replace("slack_slow_hold_ns = 0.0310", "slack_slow_hold_ns = -1.2500"))
    assert flow.figures(flow.parse_report(swapped), 0)["slack_slow_ns"] == -1.25


def test_collect_from_run_folder(tmp_path):
    reports = tmp_path / flow.STAGE.replace("asap7", "reports/asap7", 1)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_signoff_known.rpt"), reports / "conrill_signoff.rpt")
    shutil.copy(os.path.join(CASES, "flow_route_drc_known.rpt"), reports / "5_route_drc.rpt")
    assert flow.collect(str(tmp_path))["violations"] == 6


# ---- garbled and missing --------------------------------------------------------------------------
def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(case("flow_signoff_garbled.rpt"))


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("power_typ_mw = 1.8750\n", ""),                  # missing figure
    lambda t: t + "cells = 1\n",                                          # given twice
    lambda t: t.replace("cells = 23871", "cells = 2.3e4"),               # count not an integer
    lambda t: t.replace("antenna_nets = 2", "antenna_nets = -2"),         # negative count
    lambda t: t.replace("power_typ_mw = 1.8750", "power_typ_mw = inf"),   # not finite
    lambda t: t.replace("slack_fast_setup_ns = 0.4000", "slack_fast_setup_ns = 0.4 ns"),
    lambda t: "",
])
def test_bad_report_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_report(edit(KNOWN))


def test_garbled_drc_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc("[ERROR DRT-0000] something went wrong\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.collect(str(tmp_path))
