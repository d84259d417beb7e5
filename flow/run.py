#-------------------------------------------------------------------------------
# run.py  The logic through the stock flow, and its figures
#-------------------------------------------------------------------------------
#   python3 flow/run.py                 flow in $SIGNOFF_DIR/flow (or build/flow), then figures
#   python3 flow/run.py --parse DIR     figures of a finished run in DIR
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT_TCL = os.path.join(ROOT, "flow", "report.tcl")
STAGE = os.path.join("asap7", "conrill_core", "base")
CORES = "2"

REPORT_LOG = "conrill_signoff"

# stages by their logs' names, in the flow's order; the report's log (make run) carries no time
STAGES = (("synth", ("1_",)), ("floorplan", ("2_",)), ("place", ("3_",)), ("cts", ("4_",)),
          ("grt", ("5_1_",)), ("route", ("5_2_", "5_3_")), ("finish", ("6_",)))

KEYS = ("slack_slow_setup_ns", "slack_slow_hold_ns", "slack_fast_setup_ns", "slack_fast_hold_ns",
        "power_typ_mw", "antenna_nets", "unrouted_nets", "cells")
COUNTS = ("antenna_nets", "unrouted_nets", "cells")


class FlowError(Exception):
    pass


# ---- parsing -------------------------------------------------------------------------------------
def parse_report(text):
    """Figures of report.tcl's report: every key once, nothing else."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        if not m or m.group(1) not in KEYS:
            raise FlowError(f"report line {number} not understood: {line!r}")
        key, value = m.groups()
        if key in found:
            raise FlowError(f"report line {number}: {key} given twice")
        try:
            found[key] = int(value) if key in COUNTS else float(value)
        except ValueError:
            raise FlowError(f"report line {number}: {key} is not a number: {value!r}")
        if key not in COUNTS and not math.isfinite(found[key]):
            raise FlowError(f"report line {number}: {key} is not finite: {value!r}")
        if key in COUNTS and found[key] < 0:
            raise FlowError(f"report line {number}: {key} is negative")
    missing = [k for k in KEYS if k not in found]
    if missing:
        raise FlowError(f"report has no {', '.join(missing)}")
    return found


def parse_drc(text):
    """Violations in the detailed router's final DRC report; an empty report is a clean route."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if count == 0:
        raise FlowError("DRC report is not empty but lists no 'violation type:'")
    return count


def elapsed_s(text):
    """Wall and CPU seconds of GNU time's 'Elapsed time: [h:]m:s ... CPU time: user U sys S' lines in one
    stage log (summed)."""
    times = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", text, flags=re.M)
    if not times:
        raise FlowError("log has no 'Elapsed time' line")
    wall = sum(3600 * int(h or 0) + 60 * int(m) + float(sec) for h, m, sec, _, _ in times)
    cpu = sum(float(user) + float(system) for _, _, _, user, system in times)
    return wall, cpu


def stage_times(logs):
    """Wall and CPU minutes of each stage from the logs in LOGS; every log belongs to one stage."""
    if not os.path.isdir(logs):
        raise FlowError(f"{logs} is missing")
    minutes = {name: None for name, _ in STAGES}
    for log in sorted(f for f in os.listdir(logs) if f.endswith(".log") and f != REPORT_LOG + ".log"):
        stage = next((name for name, prefixes in STAGES if log.startswith(prefixes)), None)
        if stage is None:
            raise FlowError(f"log {log} belongs to no stage")
        try:
            wall, cpu = elapsed_s(read(os.path.join(logs, log)))
        except FlowError as e:
            raise FlowError(f"{log}: {e}")
        before = minutes[stage] or (0.0, 0.0)
        minutes[stage] = (before[0] + wall / 60, before[1] + cpu / 60)
    missing = [name for name, value in minutes.items() if value is None]
    if missing:
        raise FlowError(f"no log of {', '.join(missing)} in {logs}")
    return minutes


def figures(report, drc):
    return {
        "violations":    drc + report["antenna_nets"] + report["unrouted_nets"],
        "drc_violations": drc,
        "antenna_nets":  report["antenna_nets"],
        "unrouted_nets": report["unrouted_nets"],
        "slack_slow_ns": min(report["slack_slow_setup_ns"], report["slack_slow_hold_ns"]),
        "slack_fast_ns": min(report["slack_fast_setup_ns"], report["slack_fast_hold_ns"]),
        "slack_slow_setup_ns": report["slack_slow_setup_ns"],
        "slack_slow_hold_ns":  report["slack_slow_hold_ns"],
        "slack_fast_setup_ns": report["slack_fast_setup_ns"],
        "slack_fast_hold_ns":  report["slack_fast_hold_ns"],
        "power_mw":      report["power_typ_mw"],
        "cells":         report["cells"],
    }


def check_report_log(text):
    """The report step runs through a pipe (make run), so its own errors reach only its log."""
    m = re.search(r"^(Error: .*|\[ERROR [A-Z]+-\d+\].*)$", text, flags=re.M)
    if m:
        raise FlowError(f"report step failed: {m.group(1)}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as f:
        return f.read()


# Checks: the detailed router's DRC, check_antennas and unrouted nets on the final database. The stock
# flow's `make lvs` fails as installed, so it does not run; nor does the KLayout deck of `make drc`.
def collect(work):
    reports = os.path.join(work, "reports", STAGE)
    report = parse_report(read(os.path.join(reports, "conrill_signoff.rpt")))
    drc = parse_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    return figures(report, drc)


# ---- flow ----------------------------------------------------------------------------------------
def make(work, target, *extra):
    env = dict(os.environ, CONRILL_ROOT=ROOT, TMPDIR="/tmp", NUM_CORES=CORES)
    # a parent make's -j (make test) would reach the flow's make through MAKEFLAGS, and the flow's
    # rules that make two files in one step fail when run in parallel (doc/notes/flow-nested-make.md)
    for var in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(var, None)
    flow_home = env.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    log = os.path.join(work, f"make_{target}.log")
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"NUM_CORES={CORES}", target, *extra]
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=work, env=env, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise FlowError(f"make {target} failed (exit {r.returncode}); log in {log}")


def run_flow(work):
    os.makedirs(work, exist_ok=True)
    make(work, "finish")
    report = os.path.join(work, "reports", STAGE, "conrill_signoff.rpt")
    if os.path.exists(report):
        os.remove(report)
    make(work, "run", f"RUN_SCRIPT={REPORT_TCL}", f"RUN_LOG_NAME_STEM={REPORT_LOG}")
    check_report_log(read(os.path.join(work, "logs", STAGE, REPORT_LOG + ".log")))


def main(argv):
    if len(argv) == 2 and argv[0] == "--parse":
        work = argv[1]
    elif not argv:
        base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
        work = os.path.join(base, "flow")
        run_flow(work)
    else:
        raise FlowError("usage: run.py [--parse DIR]")
    for name, value in collect(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    minutes = stage_times(os.path.join(work, "logs", STAGE))
    for name, (wall, _) in minutes.items():
        print(f"stage_{name}_min = {wall:.2f}")
    print(f"stage_total_min = {sum(wall for wall, _ in minutes.values()):.2f}")
    print(f"stage_total_cpu_min = {sum(cpu for _, cpu in minutes.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
