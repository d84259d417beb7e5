#-------------------------------------------------------------------------------
# run.py  The logic through the stock flow, and its figures
#-------------------------------------------------------------------------------
#   python3 flow/run.py                 flow in $SIGNOFF_DIR/flow (or build/flow), then figures
#   python3 flow/run.py --parse DIR     figures of a finished or gated run in DIR
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT_TCL = os.path.join(ROOT, "flow", "report.tcl")
GATE_TCL = os.path.join(ROOT, "flow", "gate.tcl")
STAGE = os.path.join("asap7", "conrill_core", "base")
CORES = "4"

REPORT_LOG = "conrill_signoff"
GATE_LOG = "conrill_gate"
UNTIMED_LOGS = (REPORT_LOG + ".log", GATE_LOG + ".log")

# The mapped netlist goes on to the floorplan only if its worst setup slack (ideal clocks, no wires) is
# above minus half a period. The stock repair moved the third cut's worst path by 0.3 ns in all; a
# quarter period stopped a netlist that routing might have closed (doc/notes/flow-gate.md).
GATE_NS = -2.0

# stages by their logs' names, in the flow's order; the report's log (make run) carries no time
STAGES = (("synth", ("1_",)), ("floorplan", ("2_",)), ("place", ("3_",)), ("cts", ("4_",)),
          ("grt", ("5_1_",)), ("route", ("5_2_", "5_3_")), ("finish", ("6_",)))

SLACKS = ("slack_slow_setup_ns", "slack_slow_hold_ns", "slack_fast_setup_ns", "slack_fast_hold_ns")
KEYS = SLACKS + ("power_typ_mw", "antenna_nets", "unrouted_nets", "cells")
GATE_KEYS = SLACKS + ("nets", "cells")
COUNTS = ("antenna_nets", "unrouted_nets", "cells", "nets")

# ckl's path classes in report.tcl's path report; the half-cycle ones carry the reference's duty
PATH_CLASSES = ("rise_rise", "fall_fall", "rise_fall", "fall_rise")


class FlowError(Exception):
    pass


# ---- parsing -------------------------------------------------------------------------------------
def parse_report(text, keys=KEYS):
    """Figures of report.tcl's (or gate.tcl's) report: every key once, nothing else."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        if not m or m.group(1) not in keys:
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
    missing = [k for k in keys if k not in found]
    if missing:
        raise FlowError(f"report has no {', '.join(missing)}")
    return found


def parse_paths(text):
    """Worst setup path of each of ckl's edge classes in report.tcl's path report: {class: (uncertainty
    in ps, slack in ns)}, or None for a class with no path. Every class has its section; a section holds
    one path a path group, each with its uncertainty and slack, and one uncertainty for all of them."""
    parts = re.split(r"^#---- (\S+)[ \t]*$", text, flags=re.M)
    if parts[0].strip():
        raise FlowError("path report has text before its first section")
    sections = dict(zip(parts[1::2], parts[2::2]))
    unknown = [name for name in sections if name not in PATH_CLASSES]
    if unknown or len(parts[1::2]) != len(sections):
        raise FlowError(f"path report has unknown or repeated sections: {', '.join(parts[1::2])}")
    found = {}
    for name in PATH_CLASSES:
        if name not in sections:
            raise FlowError(f"path report has no section {name}")
        body = sections[name]
        if re.fullmatch(r"\s*No paths found\.\s*", body):
            found[name] = None
            continue
        paths = re.split(r"^Startpoint: ", body, flags=re.M)
        if paths[0].strip() or len(paths) < 2:
            raise FlowError(f"path report section {name} is neither paths nor 'No paths found.'")
        worst = None
        for number, path in enumerate(paths[1:], 1):
            unc = re.findall(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+(?:inter-clock|clock) uncertainty\s*$", path, re.M)
            slack = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.M)
            if len(unc) != 1 or len(slack) != 1:
                raise FlowError(f"path report section {name}, path {number}: {len(unc)} uncertainty and "
                                f"{len(slack)} slack lines, one of each expected")
            # the uncertainty is printed as a negative step of the required time; times in ps
            here = (-float(unc[0]), float(slack[0]) / 1e3)
            if worst and here[0] != worst[0]:
                raise FlowError(f"path report section {name}: uncertainties {worst[0]} and {here[0]} ps")
            worst = here if worst is None or here[1] < worst[1] else worst
        found[name] = worst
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


def stage_times(logs, through="finish"):
    """Wall and CPU minutes of each stage up to THROUGH from the logs in LOGS; every log belongs to one
    of those stages."""
    if not os.path.isdir(logs):
        raise FlowError(f"{logs} is missing")
    names = [name for name, _ in STAGES]
    stages = STAGES[:names.index(through) + 1]
    minutes = {name: None for name, _ in stages}
    for log in sorted(f for f in os.listdir(logs) if f.endswith(".log") and f not in UNTIMED_LOGS):
        stage = next((name for name, prefixes in stages if log.startswith(prefixes)), None)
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


def figures(report, drc, paths):
    """The bench's figures of a routed run."""
    half = [paths[c] for c in ("rise_fall", "fall_rise") if paths[c]]
    full = [paths[c] for c in ("rise_rise", "fall_fall") if paths[c]]
    if not half or not full:
        raise FlowError("path report has no half-cycle or no full-cycle path of ckl")
    return {
        "routed":        1,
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
        "uncertainty_half_ps": min(u for u, _ in half),
        "uncertainty_full_ps": max(u for u, _ in full),
        **{f"slack_slow_{c}_ns": paths[c][1] for c in PATH_CLASSES if paths[c]},
    }


def gated_figures(gate):
    """The bench's figures of a run stopped after synthesis: nothing is routed, so every net that joins
    two pins counts as unrouted, and the slack is the mapped netlist's; there is no power figure."""
    return {
        "routed":        0,
        "violations":    gate["nets"],
        "unrouted_nets": gate["nets"],
        "slack_slow_ns": min(gate["slack_slow_setup_ns"], gate["slack_slow_hold_ns"]),
        "slack_fast_ns": min(gate["slack_fast_setup_ns"], gate["slack_fast_hold_ns"]),
        **{k: gate[k] for k in SLACKS},
        "cells":         gate["cells"],
    }


def gate_passes(gate):
    return min(gate["slack_slow_setup_ns"], gate["slack_fast_setup_ns"]) >= GATE_NS


ERROR_LINE = re.compile(r"^(Error: .*|ERROR: .*|\[ERROR [A-Z]+-\d+\].*)$", re.M)


def check_report_log(text):
    """The report step runs through a pipe (make run), so its own errors reach only its log."""
    m = ERROR_LINE.search(text)
    if m:
        raise FlowError(f"report step failed: {m.group(1)}")


def check_logs(logs):
    """No stage log holds an error line, even one that a stage caught and went on from."""
    if not os.path.isdir(logs):
        raise FlowError(f"{logs} is missing")
    for log in sorted(f for f in os.listdir(logs) if f.endswith(".log")):
        m = ERROR_LINE.search(read(os.path.join(logs, log)))
        if m:
            raise FlowError(f"{log}: {m.group(1)}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as f:
        return f.read()


# Checks: the detailed router's DRC, check_antennas and unrouted nets on the final database. The stock
# flow's `make lvs` fails as installed, so it does not run; nor does the KLayout deck of `make drc`.
def collect(work):
    """Figures and the last stage run: the routed run's, or, where the gate stopped it, the gate's."""
    reports = os.path.join(work, "reports", STAGE)
    gate = parse_report(read(os.path.join(reports, GATE_LOG + ".rpt")), GATE_KEYS)
    if not gate_passes(gate):
        return gated_figures(gate), "synth"
    report = parse_report(read(os.path.join(reports, "conrill_signoff.rpt")))
    drc = parse_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    paths = parse_paths(read(os.path.join(reports, "conrill_paths.rpt")))
    return figures(report, drc, paths), "finish"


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


def run_step(work, script, stem, outputs):
    """One of the project's own scripts through `make run`, its outputs removed first."""
    for name in outputs:
        path = os.path.join(work, "reports", STAGE, name)
        if os.path.exists(path):
            os.remove(path)
    make(work, "run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM={stem}")
    check_report_log(read(os.path.join(work, "logs", STAGE, stem + ".log")))


def run_flow(work):
    # from scratch: a stopped run must not be read with a former run's later stages
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    make(work, "synth")
    run_step(work, GATE_TCL, GATE_LOG, [GATE_LOG + ".rpt"])
    gate = parse_report(read(os.path.join(work, "reports", STAGE, GATE_LOG + ".rpt")), GATE_KEYS)
    if not gate_passes(gate):
        print(f"flow: stopped after synthesis, worst setup slack {gate['slack_slow_setup_ns']:.3f} ns "
              f"(slow) against the gate's {GATE_NS} ns", file=sys.stderr)
        return
    make(work, "finish")
    run_step(work, REPORT_TCL, REPORT_LOG, ["conrill_signoff.rpt", "conrill_paths.rpt"])


def main(argv):
    if len(argv) == 2 and argv[0] == "--parse":
        work = argv[1]
    elif not argv:
        base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
        work = os.path.join(base, "flow")
        run_flow(work)
    else:
        raise FlowError("usage: run.py [--parse DIR]")
    logs = os.path.join(work, "logs", STAGE)
    check_logs(logs)
    found, through = collect(work)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    minutes = stage_times(logs, through)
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
