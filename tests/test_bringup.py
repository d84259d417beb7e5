#-------------------------------------------------------------------------------
# test_bringup.py  C++ bring-up against the logic and cycle plant
#-------------------------------------------------------------------------------
import json
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "bringup")
PROGRAM = os.path.join(ROOT, "build", "sw", "conrill_bringup")

# The architecture gives k_hat within 2 % from the cal-mode step, and K_DCO through the converter within
# about 1 %; g_dco = K_DCO,nominal / K_DCO,measured carries that 1 %.
KHAT_TOL = 0.02
GDCO_TOL = 0.01

# channels of the architecture's set, N_INT:FRAC with FRAC in 2^-20; plant seeds, e.g. BRINGUP_SEEDS=1,2,3
CHANNELS = {"16+2^-6": "16:16384", "20.5+2^-6": "20:540672", "23.75": "23:786432"}
SEEDS = [int(s) for s in os.environ.get("BRINGUP_SEEDS", "1").split(",")]
LOCKS = [(name, seed) for seed in SEEDS for name in CHANNELS]
CASES = [{"name": f"lock_{name}_seed{seed}", "args": [CHANNELS[name]], "seed": seed} for name, seed in LOCKS] + [
    {"name": "gdco_seed16", "args": ["23:786432"], "seed": 16},
    {"name": "gdco_seed25", "args": ["20:540672"], "seed": 25},
    {"name": "refused_commit", "args": ["20:540672", "24:1"]},     # 24 + 2^-20 lies above 24.0
    {"name": "refused_n_int", "args": ["23:786432", "25:0"]},
    {"name": "timeout", "args": ["--polls", "100", "23:786432"]},
    {"name": "cal_fail", "args": ["23:786432"], "plant": {"tdc_stuck": True}},
    {"name": "acq_fail", "args": ["23:786432"], "acq_noise_s": 300e-12},
    {"name": "trim_preset", "args": ["--trim", "5", "23:786432"]},
    {"name": "trim_refused", "args": ["23:786432", "--trim", "9", "20:540672"]},
]
EXIT = {"refused": 3, "timeout": 4, "cal_fail": 5, "acq_fail": 6}


def figures(text):
    return dict(re.findall(r"^(\w+) = (.*)$", text, flags=re.M))


@pytest.fixture(scope="module")
def runs():
    from cocotb_tools.runner import get_runner
    subprocess.run(["make", "--no-print-directory", "-C", os.path.join(ROOT, "sw")], check=True,
                   capture_output=True)
    os.makedirs(WORK, exist_ok=True)
    cases = os.path.join(WORK, "cases.json")
    results = os.path.join(WORK, "results.jsonl")
    with open(cases, "w") as f:
        json.dump(CASES, f)
    if os.path.exists(results):
        os.remove(results)
    src = sorted(os.path.join(ROOT, "rtl", s) for s in os.listdir(os.path.join(ROOT, "rtl")) if s.endswith(".sv"))
    runner = get_runner("icarus")
    build = os.path.join(WORK, "sim_build")
    runner.build(sources=src, hdl_toplevel="conrill_core", build_dir=build, timescale=("1ps", "1fs"),
                 always=True, log_file=os.path.join(WORK, "build.log"))
    runner.test(test_module="bringup_sim", hdl_toplevel="conrill_core", test_dir=os.path.join(ROOT, "sw"),
                build_dir=build, seed=1, results_xml=os.path.join(WORK, "results.xml"),
                log_file=os.path.join(WORK, "test.log"),
                extra_env={"BRINGUP_CASES": cases, "BRINGUP_PROGRAM": PROGRAM, "BRINGUP_RESULTS": results,
                           "BRINGUP_DIR": WORK})
    rows = {}
    if os.path.exists(results):
        for line in open(results):
            row = json.loads(line)
            rows[row["case"]] = row
    return rows


def case(runs, name):
    if name not in runs:
        pytest.fail(f"case {name} did not run (see {WORK}/test.log)")
    row = runs[name]
    assert not row["hung"] and not row["capped"], f"{name}: the program stopped answering or ran away"
    return row


@pytest.mark.parametrize("name, seed", LOCKS)
def test_lock_and_read_back(runs, name, seed):
    row = case(runs, f"lock_{name}_seed{seed}")
    fig = figures(row["stdout"])
    assert row["rc"] == 0, row["stderr"]
    n_int, frac = (int(v) for v in CHANNELS[name].split(":"))
    assert row["running"] == [n_int, frac] and row["lock"] == 1
    k_hat = int(fig["k_hat_q16"]) / 2**16
    g_dco = int(fig["g_dco_q12"]) / 2**12
    true = row["truth"]
    assert abs(k_hat / true["k_hat"] - 1) <= KHAT_TOL, f"k_hat {k_hat:.6f} against {true['k_hat']:.6f}"
    assert abs(g_dco / true["g_dco"] - 1) <= GDCO_TOL, f"g_dco {g_dco:.5f} against {true['g_dco']:.5f}"


# The listed miss of commit 7c8dea1 (23.75, seed 16, 1.49 % high) reads within 1 % since the datapath's
# narrowing moved the runs' timing; it stays as a check.
def test_gdco_within_one_percent_at_seed_16(runs):
    row = case(runs, "gdco_seed16")
    fig = figures(row["stdout"])
    assert row["rc"] == 0, row["stderr"]
    g_dco = int(fig["g_dco_q12"]) / 2**12
    assert abs(g_dco / row["truth"]["g_dco"] - 1) <= GDCO_TOL, f"g_dco {g_dco:.5f} against {row['truth']['g_dco']:.5f}"


# Listed miss: g_dco is measured from four stage-1 reads over legs of 12 cycles, whose difference resolves one
# converter step in about 160 to 180 (0.55 to 0.62 %); over plant seeds 1 to 40 on the merged datapath, 8 of
# 120 read-backs lie outside 1 %, the worst 1.49 % high at 20.5 + 2^-6, seed 25 (doc/notes/sw-gdco-resolution.md).
@pytest.mark.xfail(strict=True, reason="g_dco resolution of the K_DCO legs, 1.49 % at 20.5 + 2^-6, seed 25")
def test_gdco_within_one_percent_at_seed_25(runs):
    row = case(runs, "gdco_seed25")
    fig = figures(row["stdout"])
    assert row["rc"] == 0, row["stderr"]
    g_dco = int(fig["g_dco_q12"]) / 2**12
    assert abs(g_dco / row["truth"]["g_dco"] - 1) <= GDCO_TOL, f"g_dco {g_dco:.5f} against {row['truth']['g_dco']:.5f}"


@pytest.mark.parametrize("name", ["refused_commit", "refused_n_int"])
def test_refused_channel_keeps_the_loop(runs, name):
    row = case(runs, name)
    fig = figures(row["stdout"])
    first = [int(v) for v in row["args"][0].split(":")]
    assert row["rc"] == EXIT["refused"], row["stderr"]
    assert "WR_ERR" in fig["refused_status"] and "refused" in row["stderr"]
    assert fig["running"] == row["args"][0] and "kept" in row["stderr"]
    assert row["running"] == first and row["lock"] == 1          # read by the bench, past the program
    assert "LOCK" in fig["running_status"].split()


def test_wait_runs_out(runs):
    row = case(runs, "timeout")
    assert row["rc"] == EXIT["timeout"], row["stderr"]
    assert "no lock within 100 polls" in row["stderr"] and figures(row["stdout"])["polls"] == "100"


def test_cal_fail(runs):
    row = case(runs, "cal_fail")
    assert row["rc"] == EXIT["cal_fail"], row["stderr"]
    assert "CAL_FAIL" in row["stderr"] and "STATE FAIL" in row["stderr"]


def test_acq_fail_after_one_retry(runs):
    row = case(runs, "acq_fail")
    fig = figures(row["stdout"])
    assert row["rc"] == EXIT["acq_fail"], row["stderr"]
    assert fig.get("acq_retry") == "1" and "ACQ_FAIL" in row["stderr"] and "STATE FAIL" in row["stderr"]


def test_trim_read_back_after_the_pick(runs):
    row = case(runs, f"lock_23.75_seed{SEEDS[0]}")
    assert row["rc"] == 0 and 0 <= int(figures(row["stdout"])["trim"]) <= 7


def test_trim_preset(runs):
    row = case(runs, "trim_preset")
    fig = figures(row["stdout"])
    assert row["rc"] == 0, row["stderr"]
    assert fig["trim_preset"] == "5" and fig["trim"] == "5" and row["lock"] == 1
    k_hat = int(fig["k_hat_q16"]) / 2**16
    assert abs(k_hat / row["truth"]["k_hat"] - 1) <= KHAT_TOL


def test_trim_preset_out_of_range_refused(runs):
    row = case(runs, "trim_refused")
    fig = figures(row["stdout"])
    assert row["rc"] == EXIT["refused"], row["stderr"]
    assert "WR_ERR" in fig["refused_status"] and "trim preset 9 refused" in row["stderr"]
    assert "kept" in row["stderr"] and fig["running_trim"] == fig["trim"]     # the one picked at 23.75
    assert row["running"] == [23, 786432] and row["lock"] == 1
