"""Run one ngspice deck for a Conrill command bench and read back what it printed.

A command bench (signoff's `command = ...` with `cell = [...]`) writes its plain ngspice decks into
$SIGNOFF_DIR. Each deck starts with `.include` of $SIGNOFF_HEADER (models, temperature, vdd, rscale,
cscale, wire of the corner) and of $SIGNOFF_NETLIST (the leaf cells), then `.include`s the parent
files it needs (analog/dco.sp, ...), which only wire leaves. This module runs such a deck once, one
thread, and refuses to hand back anything from a run that did not finish cleanly:

- ngspice's exit code, and any line of its log that reports an error, a failed measure, a time step
  too small or an aborted analysis, raise BenchError;
- every figure the caller asks for must have been printed as `name = number` by the deck.

It also reads the run's cost: the devices ngspice evaluated (BSIM-CMG instances, counted from
`listing e`) and the Newton iterations (`rusage totiter`), which every bench prints (review R11).
"""
import os
import re
import subprocess
import sys

ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.I),
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"gmin stepping failed", re.I),
    re.compile(r"source stepping failed", re.I),
    re.compile(r"could not find", re.I),
]
# lines of the kit's model cards that ngspice reports on every load; they are not errors
BENIGN = [
    re.compile(r"unrecognized parameter", re.I),
    re.compile(r"Model issue", re.I),
    re.compile(r"^\s*\d+\s*:\s*\.model", re.I),
    re.compile(r"^\s*\.model", re.I),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DEVICE = re.compile(r"^\s*\d+\s*:\s*n\S*\s", re.I)
ITERS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)")

COST_TAIL = """
.control
listing e
rusage totiter
.endc
"""


GMIN_FAILED = re.compile(r"gmin stepping failed", re.I)


def stepping_recovered(rest):
    """True when, after a failed gmin stepping, ngspice's source stepping completed the same operating
    point (before any other analysis or failure): ngspice then goes on from a converged point."""
    for line in rest:
        if re.search(r"source stepping completed", line, re.I):
            return True
        if re.search(r"source stepping failed|starting dynamic gmin|doing analysis|error", line, re.I):
            return False
    return False


def log_cost(text):
    """(devices, Newton iterations) that a run's log reports, (n, 0) where it printed no count."""
    lines = text.splitlines()
    its = [int(m.group(1)) for m in map(ITERS.match, lines) if m]
    return sum(1 for ln in lines if DEVICE.match(ln)), (its[-1] if its else 0)


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a figure it did not print."""


def fail(msg):
    """Stop a bench with a clear message and a non-zero exit."""
    print(f"bench error: {msg}", file=sys.stderr)
    sys.exit(2)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim ...)")
    return v


def spiceinit(workdir):
    """ngspice's start-up file for the run folder: the kit's BSIM-CMG and one thread."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = os.path.join(pdk, "asap7/models/osdi/bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise BenchError(f"kit model {osdi} is missing")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        f.write(f"osdi {osdi}\n")


def header_includes():
    """The two lines every deck starts with: the corner's header and the leaf cells."""
    return f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"


STEP_RETRY = 0.8                 # the largest step of a run that collapsed, again


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(word):
    w = word.lower().rstrip("s")
    if w and w[-1] in SUFFIX:
        return float(w[:-1]) * SUFFIX[w[-1]]
    return float(w)


def _tighter(deck_text, factor):
    """The deck with every transient's time step and largest step scaled by factor."""
    out = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".tran", "tran") and len(words) >= 3:
            words[1] = f"{_seconds(words[1]) * factor:.4e}"
            if len(words) >= 5 and not words[4].lower().startswith("uic"):
                words[4] = f"{_seconds(words[4]) * factor:.4e}"
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


RETRIES = []                     # (tag, first run's error) of every run taken again at a tighter step


def run(deck_text, workdir, tag, want=(), timeout_s=None, may_fail=(), retry=False):
    """run_once; with retry, once more with every time step scaled by STEP_RETRY when ngspice stops on
    a time step too small (a collapse that the kit's devices meet at some edge phases and not at others:
    a DCO tuning deck stopped at 26.1 ns at a 1.9 ps step and ran through at 1.5 and 2.5 ps). The
    iterations returned include the stopped run's, and the retry is listed in RETRIES."""
    if not retry:
        return run_once(deck_text, workdir, tag, want, timeout_s, may_fail)
    try:
        return run_once(deck_text, workdir, tag, want, timeout_s, may_fail)
    except StepCollapse as e:
        RETRIES.append((tag, str(e)))
        print(f"* {tag}: time step collapsed ({e.where}); run again with the step x{STEP_RETRY}",
              file=sys.stderr)
        figs, dev, it, text = run_once(_tighter(deck_text, STEP_RETRY), workdir, f"{tag}_r", want, timeout_s,
                                       may_fail)
        return figs, max(dev, e.devices), it + e.iters, text


class StepCollapse(BenchError):
    """ngspice stopped on a time step too small; devices and iterations of the stopped run."""

    def __init__(self, msg, where, devices, iters):
        super().__init__(msg)
        self.where, self.devices, self.iters = where, devices, iters


def run_once(deck_text, workdir, tag, want=(), timeout_s=None, may_fail=()):
    """Write `tag`.sp into workdir, run ngspice in batch mode there and return
    (figures, devices, iterations, log text). The deck must end with `.end`.
    may_fail: names of measures whose failure is an answer (e.g. a flag that never rose); their
    failure lines are not errors, and they are simply absent from the figures."""
    os.makedirs(workdir, exist_ok=True)
    spiceinit(workdir)
    body = deck_text.rstrip()
    if not body.lower().endswith(".end"):
        raise BenchError(f"deck {tag} has no .end")
    body = body[: -len(".end")] + COST_TAIL + ".end\n"
    deck = os.path.join(workdir, f"{tag}.sp")
    log = os.path.join(workdir, f"{tag}.log")
    with open(deck, "w") as f:
        f.write(body)
    with open(log, "w") as lf:
        p = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=lf, stderr=subprocess.STDOUT,
                           timeout=timeout_s)
    text = open(log, errors="replace").read()
    collapse = re.search(r"^.*timestep too small.*$", text, re.I | re.M)
    if collapse:
        where = re.search(r"time = (\S+)", collapse.group(0))
        raise StepCollapse(f"{deck}: {collapse.group(0).strip()} (see {log})", where.group(1) if where else "?",
                           *log_cost(text))
    if p.returncode != 0:
        raise BenchError(f"ngspice exited {p.returncode} on {deck}; see {log}")
    tolerated = [re.compile(rf"\bmeas\w*\s+\w+\s+{re.escape(n)}\b.*failed|measure\s+{re.escape(n)}\b", re.I)
                 for n in may_fail]
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if any(b.search(line) for b in BENIGN):
            continue
        if any(t.search(line) for t in tolerated):
            continue
        if GMIN_FAILED.search(line) and stepping_recovered(lines[i + 1:]):
            continue
        if any(e.search(line) for e in ERROR_PATTERNS):
            raise BenchError(f"{deck}: {line.strip()} (see {log})")
    figs = {}
    devices = 0
    iters = None
    for line in text.splitlines():
        if DEVICE.match(line):
            devices += 1
            continue
        m = ITERS.match(line)
        if m:
            iters = int(m.group(1))
            continue
        m = FIGURE.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    if iters is None:
        raise BenchError(f"{deck}: no iteration count in the log (the run did not reach its end)")
    for w in want:
        if w.lower() not in figs:
            raise BenchError(f"{deck}: figure {w} was not printed")
    return figs, devices, iters, text


class Cost:
    """Adds up the devices and Newton iterations of a bench's runs; prints them as figures."""

    def __init__(self):
        self.devices = 0
        self.iters = 0
        self.evals = 0

    def add(self, devices, iters):
        self.devices = max(self.devices, devices)
        self.iters += iters
        self.evals += devices * iters

    def report(self, prefix=""):
        print(f"{prefix}devices = {self.devices}")
        print(f"{prefix}newton_iters = {self.iters}")
        print(f"{prefix}device_evals_m = {self.evals / 1e6:.3f}")
        if RETRIES:
            print(f"* runs taken again at a tighter step: {', '.join(t for t, _ in RETRIES)}")
