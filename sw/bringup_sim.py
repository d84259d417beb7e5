#-------------------------------------------------------------------------------
# bringup_sim.py  Bring-up program on the logic and cycle plant
#-------------------------------------------------------------------------------
# cocotb module: BRINGUP_CASES (JSON list), BRINGUP_PROGRAM, BRINGUP_RESULTS (JSON lines), BRINGUP_DIR.
import json
import os
import socket
import subprocess
import sys

import cocotb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
from test_logic import Harness  # noqa: E402

A_N_INT, A_FRAC, A_KDCO_NOM = 0x01, 0x02, 0x0B     # read by the bench itself, past the program
S_KLEG, S_ACQ = 6, 9
ACCESS_CAP = 20000        # a program still talking after this many accesses has lost its way
HANG_GUARD_S = 120        # only for a program that stops answering; the runs are bounded by counts


class Bus:
    """Serves the program's line protocol on the logic, one reference cycle an access."""

    def __init__(self, h, case):
        self.h = h
        self.case = case
        self.powered = False
        self.accesses = 0
        self.kleg = []                       # (band, fine) while K_DCO is measured, last start only
        self.in_kleg = False
        self.noise_raised = False

    async def step(self):
        h = self.h
        await h.step()
        st = h.state()
        if st == S_KLEG:
            if not self.in_kleg:
                self.kleg = []
            self.kleg.append((h.band, h.fine))
        self.in_kleg = st == S_KLEG
        if self.case.get("acq_noise_s") and st == S_ACQ and not self.noise_raised:
            h.pl.noise = self.case["acq_noise_s"]      # far beyond the lock threshold, as the logic bench
            self.noise_raised = True

    async def serve(self, line):
        h, d = self.h, self.h.dut
        word = line.split()
        if word == ["P"]:
            d.rst_n.value = 0
            await h.goto(h.now + 1e-9)
            d.rst_n.value = 1
            while h.t_next < h.now:
                h.t_next += h.T
            self.powered = True
            return "OK"
        if not self.powered:
            return "ERR held in reset"
        if len(word) == 2 and word[0] == "R":
            value = await h.read(int(word[1], 16))
            await self.step()
            return f"{value:08x}"
        if len(word) == 3 and word[0] == "W":
            h.writes.append((int(word[1], 16), int(word[2], 16)))
            while h.writes:
                await self.step()
            return "OK"
        return "ERR unparsed"


def truth(h, bus, n, kdco_nom):
    """The plant's k_hat (UI per converter step) and g_dco (K_DCO,nominal over the legs' secant slope)."""
    out = {"k_hat": h.pl.step * n * h.pl.f_ref}
    if bus.kleg:
        band = bus.kleg[-1][0]
        fines = [f for b, f in bus.kleg if b == band]
        lo, hi = min(fines), max(fines)
        if hi > lo:
            k_dco = (h.pl.freq(band, hi) - h.pl.freq(band, lo)) / (hi - lo)
            out["k_dco_hz"] = k_dco
            out["kleg_band"] = band
            out["kleg_fine"] = [lo, hi]
            k_nom = kdco_nom / 2**20 * h.pl.f_ref
            out["kdco_nom_hz"] = k_nom
            out["g_dco"] = k_nom / k_dco
    return out


async def run_case(dut, case, program, work):
    prm = json.load(open(os.path.join(ROOT, "tests", "cases", "logic_plant_tt.json")))
    h = Harness(dut, prm, case.get("seed", 1))
    for key, value in case.get("plant", {}).items():
        setattr(h.pl, key, value)
    h.hold()
    bus = Bus(h, case)

    ours, theirs = socket.socketpair()
    out = open(os.path.join(work, f"{case['name']}.out"), "w")
    err = open(os.path.join(work, f"{case['name']}.err"), "w")
    proc = subprocess.Popen([program, "--bus-fd", str(theirs.fileno())] + case["args"],
                            pass_fds=[theirs.fileno()], stdout=out, stderr=err)
    theirs.close()
    ours.settimeout(HANG_GUARD_S)
    reader = ours.makefile("r")
    capped = hung = False
    try:
        while True:
            line = reader.readline()
            if not line:
                break
            bus.accesses += 1
            if bus.accesses > ACCESS_CAP:
                capped = True
                break
            ours.sendall((await bus.serve(line) + "\n").encode())
    except socket.timeout:
        hung = True
        proc.kill()
    reader.close()
    ours.close()
    rc = proc.wait()
    out.close()
    err.close()

    kdco_nom = await h.read(A_KDCO_NOM)
    n_int, frac = await h.read(A_N_INT), await h.read(A_FRAC)
    row = {"case": case["name"], "args": case["args"], "rc": rc, "accesses": bus.accesses,
           "cycles": h.cycle, "sim_us": h.now * 1e6, "capped": capped, "hung": hung,
           "stdout": open(out.name).read(), "stderr": open(err.name).read(),
           "running": [n_int, frac], "lock": int(dut.lock.value), "state": h.state(),
           "truth": truth(h, bus, n_int + frac / 2**20, kdco_nom)}
    with open(os.environ["BRINGUP_RESULTS"], "a") as f:
        f.write(json.dumps(row) + "\n")
    cocotb.log.info(f"{case['name']}: exit {rc}, {bus.accesses} accesses, {h.cycle} cycles")


@cocotb.test()
async def bringup(dut):
    cases = json.load(open(os.environ["BRINGUP_CASES"]))
    program = os.environ["BRINGUP_PROGRAM"]
    work = os.environ["BRINGUP_DIR"]
    for case in cases:
        await run_case(dut, case, program, work)
