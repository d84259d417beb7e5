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
PATHS = case("flow_paths_known.rpt")
GATE = case("flow_gate_known.rpt")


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
    f = flow.figures(flow.parse_report(KNOWN), 3, flow.parse_paths(PATHS))
    assert f["violations"] == 6
    # setup is the worse at slow, hold the worse at fast
    assert f["slack_slow_ns"] == -1.25
    assert f["slack_fast_ns"] == -0.002
    assert f["power_mw"] == 1.875
    assert (f["uncertainty_half_ps"], f["uncertainty_full_ps"]) == (220.0, 20.0)
    assert f["routed"] == 1


def test_worst_in_both_orders():
    swapped = (KNOWN.replace("slack_slow_setup_ns = -1.2500", "slack_slow_setup_ns = 0.0310")
                    .replace("slack_slow_hold_ns = 0.0310", "slack_slow_hold_ns = -1.2500"))
    assert flow.figures(flow.parse_report(swapped), 0, flow.parse_paths(PATHS))["slack_slow_ns"] == -1.25


# the gate of a known good netlist: GATE with its setup slack lifted above the gate
GATE_PASSES = (GATE.replace("slack_slow_setup_ns = -4.9874", "slack_slow_setup_ns = 0.6000")
                   .replace("slack_fast_setup_ns = -1.4544", "slack_fast_setup_ns = 1.9000"))


def run_folder(tmp_path, gate=GATE_PASSES, paths=PATHS):
    reports = tmp_path / flow.STAGE.replace("asap7", "reports/asap7", 1)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_signoff_known.rpt"), reports / "conrill_signoff.rpt")
    shutil.copy(os.path.join(CASES, "flow_route_drc_known.rpt"), reports / "5_route_drc.rpt")
    (reports / "conrill_gate.rpt").write_text(gate)
    (reports / "conrill_paths.rpt").write_text(paths)
    return reports


def test_collect_from_run_folder(tmp_path):
    run_folder(tmp_path)
    found, through = flow.collect(str(tmp_path))
    assert (found["violations"], through) == (6, "finish")


def test_collect_without_path_report_fails(tmp_path):
    (run_folder(tmp_path) / "conrill_paths.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.collect(str(tmp_path))


# ---- the gate after synthesis ---------------------------------------------------------------------
def test_known_gate():
    g = flow.parse_report(GATE, flow.GATE_KEYS)
    assert (g["slack_slow_setup_ns"], g["nets"], g["cells"]) == (-4.9874, 29066, 24912)
    assert not flow.gate_passes(g)
    assert flow.gate_passes(flow.parse_report(GATE_PASSES, flow.GATE_KEYS))


def test_gate_at_its_bound():
    at = GATE_PASSES.replace("slack_slow_setup_ns = 0.6000", f"slack_slow_setup_ns = {flow.GATE_NS:.4f}")
    assert flow.gate_passes(flow.parse_report(at, flow.GATE_KEYS))
    below = at.replace(f"slack_slow_setup_ns = {flow.GATE_NS:.4f}", f"slack_slow_setup_ns = {flow.GATE_NS - 0.0001:.4f}")
    assert not flow.gate_passes(flow.parse_report(below, flow.GATE_KEYS))


def test_gated_run_misses_its_rows(tmp_path):
    run_folder(tmp_path, gate=GATE)
    found, through = flow.collect(str(tmp_path))
    assert through == "synth"
    # nothing routed: every net counts, the slack is the netlist's, and no power is printed
    assert (found["routed"], found["violations"], found["slack_slow_ns"]) == (0, 29066, -4.9874)
    assert "power_mw" not in found


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("nets = 29066\n", ""),                             # missing figure
    lambda t: t + "power_typ_mw = 1.0\n",                                 # a routed run's figure
    lambda t: t.replace("nets = 29066", "nets = 29066 of 29100"),
])
def test_bad_gate_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_report(edit(GATE), flow.GATE_KEYS)


# ---- half-cycle paths -----------------------------------------------------------------------------
def test_known_paths():
    p = flow.parse_paths(PATHS)
    # the worst of each section's path groups; the duty's 200 ps on the half-cycle classes only
    assert p["rise_rise"] == pytest.approx((20.0, -1.57298))
    assert p["fall_fall"] == pytest.approx((20.0, 1.54479))
    assert p["rise_fall"] == pytest.approx((220.0, -4.98743))
    assert p["fall_rise"] == pytest.approx((220.0, 0.34472))


def test_class_without_paths():
    body = PATHS.split("#---- rise_fall\n")[1].split("#---- fall_rise")[0]
    p = flow.parse_paths(PATHS.replace(body, "No paths found.\n\n"))
    assert p["rise_fall"] is None
    assert flow.figures(flow.parse_report(KNOWN), 0, p)["uncertainty_half_ps"] == 220.0


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("#---- fall_rise\n", ""),                          # a section missing
    lambda t: t.replace("#---- fall_fall", "#---- fall_fall_x"),           # a section unknown
    lambda t: t + "#---- rise_rise\nNo paths found.\n",                   # a section twice
    lambda t: "report_checks\n" + t,                                       # text before the sections
    lambda t: t.replace("-220.00 3780.00   inter-clock uncertainty\n", ""),  # a path's uncertainty
    lambda t: t.replace("344.72   slack (MET)", "344.72   slack"),          # a path's slack
    lambda t: t.replace("-220.00 1780.00   inter-clock uncertainty", "-20.00 1980.00   inter-clock uncertainty", 1),
    lambda t: t.replace(t.split("#---- rise_fall\n")[1].split("#---- fall_rise")[0], "No paths.\n"),
    lambda t: "",
])
def test_bad_paths_fail(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_paths(edit(PATHS))


def test_no_half_cycle_path_fails():
    p = dict(flow.parse_paths(PATHS), rise_fall=None, fall_rise=None)
    with pytest.raises(flow.FlowError):
        flow.figures(flow.parse_report(KNOWN), 0, p)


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


@pytest.mark.parametrize("line", ["Error: report.tcl, 12 report: 6_final.spef is missing",
                                  "[ERROR STA-0345] unknown corner"])
def test_report_log_error_fails(line):
    with pytest.raises(flow.FlowError):
        flow.check_report_log("read_db 6_final.odb\n" + line + "\n")


def test_report_log_clean():
    flow.check_report_log("[WARNING STA-1111] timing group not found\n  -0.42   slack (VIOLATED)\n")


def test_stage_log_error_fails(tmp_path):
    # a real synthesis-step log with one error line put in, the log otherwise ending as a clean one
    (tmp_path / "1_synth.log").write_text(case("flow_stage_error.log"))
    with pytest.raises(flow.FlowError):
        flow.check_logs(str(tmp_path))


def test_stage_logs_clean(tmp_path):
    stage_logs(tmp_path)
    (tmp_path / "1_synth.log").write_text(case("flow_stage_error.log").replace("[ERROR STA-0164]", "[WARNING STA-0164]"))
    flow.check_logs(str(tmp_path))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.collect(str(tmp_path))


# ---- stage times ----------------------------------------------------------------------------------
def test_elapsed_known():
    one = "x\nElapsed time: 1:33.07[h:]min:sec. CPU time: user 137.53 sys 42.13 (193%). Peak memory: 1KB.\n"
    assert flow.elapsed_s(one) == pytest.approx((93.07, 179.66))
    two = one + "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 7000.00 sys 1.00 (188%). Peak\n"
    assert flow.elapsed_s(two) == pytest.approx((3816.57, 7180.66))


@pytest.mark.parametrize("text", ["", "Elapsed time: soon\n", "elapsed 1:33.07\n",
                                  "Elapsed time: 1:33.07[h:]min:sec. CPU time: user ? sys 1.0 (9%).\n"])
def test_elapsed_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.elapsed_s(text)


def stage_logs(path, skip=(), extra=()):
    logs = {"1_1_yosys_canonicalize": "0:02.00", "1_2_yosys": "0:58.00", "2_1_floorplan": "1:30.00",
            "3_3_place_gp": "2:00.00", "4_1_cts": "3:00.00", "5_1_grt": "6:00.00",
            "5_2_route": "1:00:00.00", "5_3_fillcell": "0:06.00", "6_report": "2:00.00"}
    for name, elapsed in logs.items():
        if name not in skip:
            (path / f"{name}.log").write_text(f"run\nElapsed time: {elapsed}[h:]min:sec. "
                                              "CPU time: user 30.00 sys 0.00 (50%). Peak memory: 1KB.\n")
    (path / "conrill_signoff.log").write_text("report, no time\n")
    for name in extra:
        (path / f"{name}.log").write_text("Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1 sys 0 (9%).\n")


def test_stage_times_known(tmp_path):
    stage_logs(tmp_path)
    minutes = flow.stage_times(str(tmp_path))
    assert list(minutes) == ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
    assert minutes["synth"] == pytest.approx((1.0, 1.0))
    assert minutes["route"] == pytest.approx((60.1, 1.0))
    assert minutes["grt"] == pytest.approx((6.0, 0.5))


@pytest.mark.parametrize("skip, extra", [(("5_2_route", "5_3_fillcell"), ()), ((), ("7_unknown",))])
def test_stage_times_incomplete_fails(tmp_path, skip, extra):
    stage_logs(tmp_path, skip, extra)
    with pytest.raises(flow.FlowError):
        flow.stage_times(str(tmp_path))


def test_stage_times_through_synthesis(tmp_path):
    stage_logs(tmp_path, skip=[n for n in ("2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_1_grt", "5_2_route",
                                           "5_3_fillcell", "6_report")])
    (tmp_path / "conrill_gate.log").write_text("gate, no time\n")
    assert list(flow.stage_times(str(tmp_path), "synth")) == ["synth"]
    # a later stage's log in a run said to stop at synthesis
    stage_logs(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.stage_times(str(tmp_path), "synth")


def test_stage_log_without_time_fails(tmp_path):
    stage_logs(tmp_path)
    (tmp_path / "4_1_cts.log").write_text("Command terminated by signal 15\n")
    with pytest.raises(flow.FlowError):
        flow.stage_times(str(tmp_path))
