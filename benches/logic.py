#-------------------------------------------------------------------------------
# logic.py  Bench of the logic: reset test and cocotb cases
#-------------------------------------------------------------------------------
#   python3 benches/logic.py            the bench: failures, cases, unknown_outputs, cells
#   python3 benches/logic.py --plot     doc/notes/logic-startup.png
#   lock_time_record(params, n_int, frac, seed)   reset to lock flag for the model's bench
import glob
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "conrill_core"
CASES_MIN = 38            # cases the module holds (lock_time excluded)


class BenchError(Exception):
    pass


def sources():
    src = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not any(s.endswith("conrill_tdc_decode.sv") for s in src):
        raise BenchError("rtl/conrill_tdc_decode.sv is missing")
    return src


def work_dir(tag):
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    work = os.path.join(base, tag)
    os.makedirs(work, exist_ok=True)
    return work


# ---- reset test (Icarus) ---------------------------------------------------------------------------
def reset_test():
    """Count of output bits of conrill_core that are X or Z after reset (tests/rtl/tb_reset.sv)."""
    work = work_dir("reset")
    vvp = os.path.join(work, "tb_reset.vvp")
    tb = os.path.join(ROOT, "tests", "rtl", "tb_reset.sv")
    c = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tb_reset", "-o", vvp, tb] + sources(),
                       capture_output=True, text=True)
    if c.returncode != 0:
        raise BenchError(f"reset test: iverilog failed\n{c.stderr}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    if r.returncode != 0:
        raise BenchError(f"reset test: vvp failed\n{r.stdout}\n{r.stderr}")
    m = re.findall(r"^unknown_outputs = (\d+)$", r.stdout, flags=re.M)
    if len(m) != 1:
        raise BenchError(f"reset test: no unknown_outputs line\n{r.stdout}")
    return int(m[0])


# ---- size (make rtl-synth's synthesis) ------------------------------------------------------------
SYNTH = "synth -top conrill_core; stat"


def cell_count():
    """Cells of conrill_core from Yosys's generic synthesis, the script of `make rtl-synth`."""
    work = work_dir("synth")
    log = os.path.join(work, "synth.log")
    c = subprocess.run(["yosys", "-q", "-l", log, "-p", f"read_slang {' '.join(sources())}; {SYNTH}"],
                       capture_output=True, text=True, cwd=ROOT)
    if c.returncode != 0:
        raise BenchError(f"synthesis failed (rc {c.returncode}, {log})\n{c.stderr[-2000:]}")
    m = re.findall(r"^\s+(\d+)\s+cells$", open(log).read(), flags=re.M)
    if not m:
        raise BenchError(f"synthesis: no cell count in {log}")
    return int(m[-1])


# ---- cocotb ----------------------------------------------------------------------------------------
def run_cocotb(tag, testcase=None, env=None):
    from cocotb_tools.runner import get_runner
    work = work_dir(tag)
    results = os.path.join(work, "checks.jsonl")
    if os.path.exists(results):
        os.remove(results)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=os.path.join(work, "sim_build"),
                 timescale=("1ps", "1fs"), always=True, log_file=os.path.join(work, "build.log"))
    extra = {"LOGIC_RESULTS": results}
    extra.update(env or {})
    xml = runner.test(test_module="test_logic", hdl_toplevel=TOP, test_dir=os.path.join(ROOT, "tests", "logic"),
                      build_dir=os.path.join(work, "sim_build"), testcase=testcase, seed=1,
                      extra_env=extra, results_xml=os.path.join(work, "results.xml"),
                      log_file=os.path.join(work, "test.log"))
    return read_records(results, BenchError), str(xml), work


def read_records(path, error):
    """The JSON lines a cocotb run wrote (none if it wrote no file); an unparsed line raises error."""
    rows = []
    if os.path.exists(path):
        with open(path) as f:
            for line in f:
                try:
                    rows.append(json.loads(line))
                except json.JSONDecodeError:
                    raise error(f"{path}: unparsed line {line.strip()}") from None
    return rows


def crashed_tests(xml):
    """Names of cocotb tests that ended in an error (an exception, not a failed check)."""
    text = open(xml).read()
    return re.findall(r'<testcase name="(\w+)"[^>]*>\s*<(?:failure|error)', text)


LOCK_SEARCH_US = 6.0     # tests/logic/test_logic.py case_lock_time: start_and_lock(..., budget_us=6.0)


def lock_time_record(params, n_int, frac, seed):
    """RTL from reset under cocotb with the plant: reset to lock flag in us, band search included.
    The plant follows the logic's dco_rel with the step and time constant of params (dco_release_step,
    dco_filter_tau_s; defaults 0 and 10 us).
    Returns the case's record: lock_time_us (None when the run ends with no lock flag within
    LOCK_SEARCH_US, its check recorded false), STATUS.WHY, the K_DCO ramps read again, c0 and the
    converter interval's range over the legs' reads; raises BenchError when the run gives no such record."""
    tag = f"lock_time_{n_int}_{frac}_{seed}_{os.getpid()}"
    work = work_dir(tag)
    pfile = os.path.join(work, "plant.json")
    with open(pfile, "w") as f:
        json.dump(params, f)
    rows, xml, _ = run_cocotb(tag, testcase="case_lock_time",
                              env={"LOGIC_PARAMS": pfile, "LOGIC_SEED": str(seed),
                                   "LOGIC_LOCK_TIME": f"{n_int},{frac}"})
    if len(rows) != 1:
        raise BenchError(f"lock_time_record: {len(rows)} records for N = {n_int} + {frac}/2^20 (seed {seed})")
    x = rows[0]["extra"]
    if x.get("lock_time_us") is None:
        checks = rows[0].get("checks", [])
        if not (len(checks) == 1 and checks[0][0].startswith("lock flag within") and checks[0][1] is False):
            raise BenchError(f"lock_time_record: no lock time and no failed lock check for N = {n_int} + "
                             f"{frac}/2^20 (seed {seed})")
    return x


def plot():
    """doc/notes/logic-startup.png: the start-up at N = 23.75 from reset, from the bench's own case."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    work = work_dir("plot")
    trace = os.path.join(work, "startup_trace.txt")
    run_cocotb("plot", testcase="case_startup_23_75", env={"LOGIC_TRACE": trace})
    rows = [line.split() for line in open(trace)]
    if not rows:
        raise BenchError(f"{trace}: empty")
    t = [float(r[1]) * 1e6 for r in rows if float(r[1]) < 2.2e-6]
    n = len(t)
    fine = [int(r[4]) for r in rows[:n]]
    band = [int(r[5]) for r in rows[:n]]
    state = [int(r[6]) for r in rows[:n]]
    phi = [float(r[7]) for r in rows[:n]]
    lock = [int(r[2]) for r in rows[:n]]
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    ax[0].step(t, band, where="post", label="band")
    ax[0].step(t, state, where="post", label="sequencer state")
    ax[0].legend(fontsize=7, loc="upper right")
    ax[1].step(t, fine, where="post", color="C2")
    ax[1].set_ylabel("fine word")
    ax[2].plot(t, phi, ".", ms=2, color="C3")
    ax[2].set_ylim(-10, 10)
    ax[2].set_ylabel("phi, UI")
    t_lock = next((tt for tt, lk in zip(t, lock) if lk), None)
    for a in ax:
        if t_lock is not None:
            a.axvline(t_lock, color="k", lw=0.6, ls="--")
    ax[2].set_xlabel("time from reset, us (dashed: lock flag)")
    ax[0].set_title("Conrill logic start-up, N = 23.75, cocotb with the cycle plant (tt set)", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "notes", "logic-startup.png")
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    if sys.argv[1:] == ["--plot"]:
        plot()
        return 0
    t0 = time.monotonic()
    try:
        unknown = reset_test()
        cells = cell_count()
        rows, xml, work = run_cocotb("cases")
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 2
    failures = 0
    for row in rows:
        for what, ok, detail in row["checks"]:
            if not ok:
                failures += 1
                print(f"miss: {row['case']}: {what} ({detail})", file=sys.stderr)
    crashed = crashed_tests(xml)
    for name in crashed:
        print(f"logic bench: {name} did not run to the end (see {work}/test.log)", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cells = {cells}")
    for row in rows:
        if row["extra"].get("lock_time_us") is not None:
            name = re.sub(r"\W", "_", row["case"])
            print(f"lock_time_{name}_us = {row['extra']['lock_time_us']:.4f}")
    print("devices = 0")
    print("newton_iters = 0")
    print("device_evals_m = 0")
    print(f"logic bench: {time.monotonic() - t0:.0f} s wall", file=sys.stderr)
    if crashed or len(rows) < CASES_MIN:
        print(f"logic bench: {len(rows)} of {CASES_MIN} cases ran to the end", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
