#-------------------------------------------------------------------------------
# test_logic.py  Self-checking cocotb cases of the logic around the plant
#-------------------------------------------------------------------------------
import json
import os
import sys

import cocotb
from cocotb.triggers import Timer

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import plant as plant_mod  # noqa: E402

# ---- register map (doc/registers.md) ---------------------------------------------------------------
A_CTRL, A_NINT, A_FRAC, A_STATUS = 0x00, 0x01, 0x02, 0x03
A_PBAND, A_PFINE, A_PINTEG, A_PKHAT, A_PHISET, A_PTRIM = 0x04, 0x05, 0x06, 0x07, 0x0A, 0x0C
A_KHAT, A_GDCO, A_TUNE = 0x10, 0x11, 0x12
A_KDCO_NOM, A_PBSTEP, A_INTEG = 0x0B, 0x0D, 0x14
CTRL_COMMIT, CTRL_RELOCK, CTRL_PRESET, CTRL_PRESET_CAL = 1, 2, 4, 8
ST_LOCK, ST_OUT_EN, ST_LOL, ST_REF, ST_CAL_FAIL, ST_ACQ_FAIL, ST_WR_ERR = (1 << i for i in range(7))
S_IDLE, S_BAND, S_CAL, S_TRACK, S_FAULT, S_FAIL = 0, 1, 3, 10, 11, 12
S_KREL, S_REL, S_ACQ = 5, 8, 9
WHY = ["NONE", "CAL_RANGE", "CAL_UNSTABLE", "RAMP_SAT", "FINE_DEAD", "GDCO_RANGE", "NO_LOCK"]   # STATUS.WHY
PRECHARGE = 128           # ckl cycles of bias filter bypass from reset before dco_rel may rise
PTRIM_EN = 1 << 4         # PRE_TRIM: a search start takes the preset instead of picking
TRIM_BAND, TRIM_CODE = 18, 128
TRIM_LIMIT = 1 + 1 / 16 + 1 / 128

FS = 1e-15
DLY = 10e-12              # outputs read this long after a clock edge


class Harness:
    """The plant, stepped one reference cycle at a time, around the logic (dut = conrill_core)."""

    def __init__(self, dut, params, seed):
        self.dut = dut
        self.pl = plant_mod.Plant(params, seed)
        self.T = self.pl.t_ref
        self.now = 0.0
        self.t_next = 0.0                    # next reference edge
        self.cycle = 0
        self.ref_on = True
        self.events = []                     # (time, div_rt value)
        self.writes = []
        self.r = 23
        self.band = 16
        self.fine = 128
        self.log = []                        # (cycle, t, lock, out_en, fine, band, state, phi, rel, band_done,
        #                                       trim, picking, trim settle pending)

    async def goto(self, t):
        dt = round((t - self.now) / FS)
        if dt > 0:
            await Timer(dt, unit="fs")
        self.now = t

    def out(self, name):
        return int(getattr(self.dut, name).value)

    def hold(self):
        """Inputs at rest, reset asserted."""
        d = self.dut
        d.ckl.value = 1
        d.rst_n.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.we.value = 0
        d.raw.value = 0
        d.q.value = 0
        d.div_rt.value = 0

    async def start(self):
        self.hold()
        await self.goto(1e-9)
        self.dut.rst_n.value = 1
        self.t_next = self.T                 # first reference edge at one period

    async def drain(self, t_end):
        while self.events and self.events[0][0] < t_end:
            t, v = self.events.pop(0)
            await self.goto(t)
            self.dut.div_rt.value = v

    def add_edges(self, edges):
        for te in edges:
            self.events.append((te, 1))
            self.events.append((te + plant_mod.RT_HIGH_S, 0))
        self.events.sort()

    async def step(self):
        """One reference cycle: ref rising (ckl falls), the word, ckl rising with a bus write if any; the
        fine and band words reach the plant at the edge that registers them (ckl rising)."""
        d, pl = self.dut, self.pl
        t0 = self.t_next
        self.t_next += self.T
        await self.goto(t0)
        if self.ref_on:
            self.add_edges(pl.advance(t0, self.r))
            d.ckl.value = 0
            await self.goto(t0 + DLY)
            self.fine = self.out("fine")
            self.band = self.out("band")
            pl.ref_edge(self.out("mmd_rst"), self.out("cnt_en"))
            pl.set_code(self.band, self.fine)
            cal = self.out("tdc_cal")
            self.add_edges(pl.advance(t0 + 1.6e-9, self.r))
            await self.drain(t0 + 1.6e-9)
            await self.goto(t0 + 1.6e-9)
            d.raw.value = pl.convert(t0, cal)
            self.add_edges(pl.advance(t0 + self.T / 2, self.r))
            await self.drain(t0 + self.T / 2)
            d.q.value = pl.q()
            if self.writes:
                a, v = self.writes.pop(0)
                d.addr.value = a
                d.wdata.value = v
                d.we.value = 1
            await self.goto(t0 + self.T / 2)
            d.ckl.value = 1
            await self.goto(t0 + self.T / 2 + DLY)
            d.we.value = 0
            self.r = self.out("r")
            self.fine = self.out("fine")
            self.band = self.out("band")
            pl.set_rel(self.out("dco_rel"), t0 + self.T / 2)
            pl.set_trim(self.out("trim"), t0 + self.T / 2)
            pl.set_code(self.band, self.fine)
        else:
            self.add_edges(pl.advance(t0 + self.T / 2, self.r))
            await self.drain(t0 + self.T / 2)
        self.add_edges(pl.advance(t0 + self.T, self.r))
        await self.drain(t0 + self.T)
        await self.goto(t0 + self.T)
        self.cycle += 1
        self.log.append((self.cycle, t0, self.out("lock"), self.out("out_en"), self.fine, self.band,
                         self.state(), self.phi(), self.out("dco_rel"), int(self.dut.u_band.done.value),
                         self.out("trim"), int(self.dut.u_band.tphase.value),
                         int(self.dut.u_band.tsettle.value)))

    def state(self):
        return int(self.dut.u_seq.st.value)

    def phi(self):
        return self.dut.phi.value.to_signed() / 65536.0

    async def read(self, addr):
        self.dut.addr.value = addr
        await self.goto(self.now + 1e-12)
        v = int(self.dut.rdata.value)
        self.dut.addr.value = A_STATUS
        return v

    async def write(self, addr, value):
        self.writes.append((addr, value))
        while self.writes:
            await self.step()
        self.dut.addr.value = A_STATUS

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def set_channel(self, n_int, frac, ctrl=CTRL_RELOCK):
        await self.write(A_NINT, n_int)
        await self.write(A_FRAC, frac)
        await self.write(A_CTRL, ctrl | CTRL_COMMIT)
        self.k_commit = len(self.log)        # first log row after the commit's edge

    def locked(self):
        return self.log[-1][2] == 1


def fix_state(h):
    h.dut.addr.value = A_STATUS


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, what, ok, detail=""):
        self.checks.append([what, bool(ok), str(detail)])
        cocotb.log.info(f"{self.name}: {'ok  ' if ok else 'FAIL'} {what} {detail}")

    def done(self, extra=None):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as f:
                f.write(json.dumps({"case": self.name, "checks": self.checks, "extra": extra or {}}) + "\n")


def params():
    path = os.environ.get("LOGIC_PARAMS", os.path.join(ROOT, "tests/cases/logic_plant_tt.json"))
    return plant_mod.load_params(path)


def seed():
    return int(os.environ.get("LOGIC_SEED", "1"))


def true_khat(h, n):
    return h.pl.step * n * h.pl.f_ref


async def new_harness(dut, prm=None, sd=None):
    h = Harness(dut, prm or params(), seed() if sd is None else sd)
    await h.start()
    fix_state(h)
    return h


async def start_and_lock(h, c, n_int, frac, budget_us=3.0, tag="", watch=None):
    """Channel write and commit right after reset, then run to the lock flag (watch(h) after each cycle).
    Returns lock time, us."""
    await h.set_channel(n_int, frac)
    left = int(budget_us * 1e-6 / h.T) - h.cycle
    await h.run(max(left, 0), until=lambda s: (watch and watch(s), s.locked())[1])
    t_lock = h.now * 1e6
    c.check(f"lock flag within {budget_us} us of reset{tag}", h.locked(), f"{t_lock:.3f} us")
    return t_lock if h.locked() else None


# ---- K_DCO legs and failure exits ------------------------------------------------------------------
class KdcoProbe:
    """Watches the K_DCO legs: the plant's own K_DCO over the legs' codes (c0 +- 64, on the band and trim
    in use when the first leg starts) and the converter interval from each leg's first read (cycle 4) to
    its last (cycle 16)."""

    def __init__(self):
        self.k_plant = None               # Hz per fine LSB
        self.c0 = None
        self.band = None
        self.intervals = []

    def watch(self, h):
        if h.log[-1][6] != 6:             # KLEG
            return
        if self.k_plant is None:
            self.c0 = int(h.dut.u_seq.c0.value)
            self.band = h.band
            self.k_plant = (h.pl.freq(self.band, self.c0 + 64) - h.pl.freq(self.band, self.c0 - 64)) / 128
        if not 1 <= int(h.dut.u_seq.cnt.value) <= 4:       # the count after this cycle's edge
            self.intervals.append(h.pl.last_interval)


async def check_gdco(c, h, probe, tag=""):
    """GDCO against the plant's K_DCO,nominal / K_DCO over the legs' codes."""
    g = (await h.read(A_GDCO)) / 4096
    k_nom = (await h.read(A_KDCO_NOM)) / 2**20 * h.pl.f_ref
    g_plant = k_nom / probe.k_plant if probe.k_plant else None
    c.check(f"g_dco read back within 1 % of the plant's{tag}",
            g_plant is not None and abs(g / g_plant - 1) <= 0.01,
            f"{g:.4f} vs {g_plant or 0:.4f} (band {probe.band}, c0 {probe.c0})")


def mid_code_channel(h, n_guess):
    """(n_int, frac) of a channel at a band's mid code, on the trim and band that the pick and the search
    give for it: the search then leaves c0 at 128, whatever the fine tuning does."""
    n = n_guess
    for _ in range(3):
        want, _, _ = rule_trims(h, n)
        t = min(want)
        ft = [h.pl.freq_code(b, 128) * h.pl.trim_ratio[t] / h.pl.trim_ratio[h.pl.trim_ref] for b in range(32)]
        b = min(range(32), key=lambda k: abs(ft[k] - n * h.pl.f_ref))
        n = round(ft[b] / h.pl.f_ref * 2**20) / 2**20
    n_int = int(n)
    return n_int, round((n - n_int) * 2**20)


async def run_to_fail(h, us):
    """Steps until the sequence reaches FAIL or us pass; True when lock or out_en rose on the way."""
    seen = False
    for _ in range(int(us * 1e-6 / h.T)):
        await h.step()
        seen |= h.log[-1][2] == 1 or h.log[-1][3] == 1
        if h.log[-1][6] == S_FAIL:
            break
    return seen


async def check_exit(c, h, why, seen_lock, tag=""):
    """The status a calibration exit leaves, read at once and again 200 cycles later."""
    k = len(h.log) - 1
    st0 = await h.read(A_STATUS)
    await h.run(200)
    st = await h.read(A_STATUS)
    got = (st >> 12) & 7
    c.check(f"stopped in FAIL with CAL_FAIL, WHY {WHY[why]}{tag}",
            (st0 >> 8) & 15 == S_FAIL and st0 & ST_CAL_FAIL and (st0 >> 12) & 7 == why
            and not st0 & (ST_ACQ_FAIL | ST_LOCK | ST_OUT_EN),
            f"status {st0:#x}, WHY {WHY[(st0 >> 12) & 7]}")
    c.check(f"held in FAIL for 200 cycles, status kept, cal mode off, lock and out_en never raised{tag}",
            all(r[6] == S_FAIL and r[2] == 0 and r[3] == 0 for r in h.log[k:]) and st == st0
            and int(h.dut.tdc_cal.value) == 0 and not seen_lock,
            f"status {st:#x}, WHY {WHY[got]}")


# ---- bias filter release ---------------------------------------------------------------------------
def rel_follows_state(c, h, tag=""):
    """Every logged cycle: dco_rel low through the precharge and in IDLE and BAND, high in every other state."""
    bad = [r[0] for r in h.log if r[8] != int(r[0] >= PRECHARGE and r[6] not in (S_IDLE, S_BAND))]
    c.check(f"dco_rel low in the precharge, IDLE and BAND, high in every other state{tag}", not bad,
            f"{len(bad)} of {len(h.log)} cycles off, first {bad[:4]}")


def search_release(c, h, k0, what, tag=""):
    """A band search from log index k0: dco_rel low from k0 through band_done, up 1 to 3 cycles after it,
    and high from there to the end of the log. Returns the release cycle, or None."""
    span = h.log[k0:]
    done = next((i for i, r in enumerate(span) if r[9]), None)
    rise = next((i for i, r in enumerate(span) if r[8]), None)
    c.check(f"dco_rel low from {what} (band search) through band_done{tag}",
            span and span[0][6] == S_BAND and done is not None and all(r[8] == 0 for r in span[:done + 1]),
            f"state {span[0][6] if span else None} at cycle {span[0][0] if span else None}, "
            f"band_done at cycle {span[done][0] if done is not None else None}, "
            f"first release at cycle {span[rise][0] if rise is not None else None}")
    c.check(f"dco_rel up 1 to 3 cycles after band_done{tag}",
            done is not None and rise is not None and 1 <= rise - done <= 3,
            f"{rise - done if done is not None and rise is not None else None} cycles")
    c.check(f"dco_rel held high from its rise to the end of the run{tag}",
            rise is not None and all(r[8] for r in span[rise:]),
            f"{sum(1 for r in span[rise:] if not r[8]) if rise is not None else None} cycles low")
    return span[rise][0] if rise is not None else None


# ---- range trim -------------------------------------------------------------------------------------
def rule_trims(h, n):
    """Trims the pick may give at channel n: the largest whose frequency at band 18, code 128 lies below
    n f_ref (1 + 1/16 + 1/128), else 0; with a neighbour too where a trim lies within 1 % of the limit,
    inside the 16-cycle count's reach."""
    lim = n * h.pl.f_ref * TRIM_LIMIT
    f = [h.pl.freq_code(TRIM_BAND, TRIM_CODE) * h.pl.trim_ratio[k] / h.pl.trim_ratio[h.pl.trim_ref]
         for k in range(8)]
    below = [k for k in range(8) if f[k] < lim]
    want = {max(below) if below else 0}
    for k in range(8):
        if abs(f[k] / lim - 1) < 0.01:
            want |= {k, k - 1} if k > 0 else {0}
    return want, f, lim


def pick_span(h, k0):
    """(first, last) log index of the first trim pick from log index k0, None if none ran; the last
    includes the bias's settle on the picked trim when the last step dropped it."""
    k = next((i for i in range(k0, len(h.log)) if h.log[i][11]), None)
    if k is None:
        return None
    e = next((i for i in range(k, len(h.log)) if not (h.log[i][11] or h.log[i][12])), len(h.log)) - 1
    return k, e


def check_pick(c, h, n, k0, tag=""):
    """The pick from log index k0: ran at band 18, fine 128 with the filter bypassed, and ended on the
    rule's trim, which the DCO holds to the end of the log."""
    want, f, lim = rule_trims(h, n)
    span = pick_span(h, k0)
    c.check(f"trim pick ran{tag}", span is not None, "" if span else "no pick")
    if span is None:
        return None
    a, e = span
    rows = [r for r in h.log[a:e + 1] if r[11]]
    # the band register follows on the next reference edge: the first row may show the band before it
    c.check(f"pick at band 18, fine 128, filter bypassed{tag}",
            all(r[5] == TRIM_BAND and r[4] == TRIM_CODE and r[8] == 0 for r in rows[1:]),
            f"bands {sorted({r[5] for r in rows})}, fines {sorted({r[4] for r in rows})}")
    tried = [rows[0][10]] + [b[10] for a_, b in zip(rows, rows[1:]) if b[10] != a_[10]]
    c.check(f"three steps from trim 4{tag}", len(tried) <= 4 and tried[0] == 4, f"trims {tried}")
    got = h.log[e + 1][10] if e + 1 < len(h.log) else None
    c.check(f"picked trim is the rule's{tag}", got in want,
            f"trim {got}, rule {sorted(want)}; limit {lim / 1e9:.4f} GHz, trims "
            + " ".join(f"{x / 1e9:.3f}" for x in f))
    c.check(f"trim held from the pick to the end{tag}", all(r[10] == got for r in h.log[e + 1:]))
    return got


def corner(speed):
    """The plant's tuning table scaled by a process speed."""
    prm = json.loads(json.dumps(params()))
    prm["tuning"]["f_hz"] = [[f * speed for f in row] for row in prm["tuning"]["f_hz"]]
    return prm


async def trim_end(dut, name, n_int, speed, end):
    """A start-up on a plant whose speed puts the pick at one end of the trim range."""
    c = Case(name)
    h = await new_harness(dut, corner(speed))
    want, _, _ = rule_trims(h, n_int)
    c.check(f"speed {speed} puts the rule's pick at trim {end}", want == {end}, f"rule {sorted(want)}")
    t = await start_and_lock(h, c, n_int, 0)
    got = check_pick(c, h, n_int, h.k_commit)
    await h.run(300)
    tune = await h.read(A_TUNE)
    c.check("TUNE.TRIM reads the trim in use", (tune >> 16) & 7 == got, f"{(tune >> 16) & 7}")
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("mean frequency on the channel within 0.05 %", abs(f_mean / (n_int * h.pl.f_ref) - 1) < 5e-4,
            f"{f_mean / 1e9:.6f} GHz, band {tune & 31}, fine {(tune >> 8) & 255}")
    rel_follows_state(c, h)
    c.done({"lock_time_us": t, "trim": got})


# Speeds against the tt table (band 18, code 128 at 4.61 GHz with trim 4); the rule's pick is checked
# first. Measured corners reach 0.79 (ss_hot) to 1.36 (ff_cold) of tt.
@cocotb.test()
async def case_trim_0_n16(dut):
    await trim_end(dut, "trim_pick_0_N16_speed1.48", 16, 1.48, 0)


@cocotb.test()
async def case_trim_7_n16(dut):
    await trim_end(dut, "trim_pick_7_N16_speed0.54", 16, 0.54, 7)


@cocotb.test()
async def case_trim_0_n24(dut):
    await trim_end(dut, "trim_pick_0_N24_speed2.22", 24, 2.22, 0)


@cocotb.test()
async def case_trim_7_n24(dut):
    await trim_end(dut, "trim_pick_7_N24_speed0.80", 24, 0.80, 7)


@cocotb.test()
async def case_trim_preset(dut):
    c = Case("trim_preset_no_pick")
    # search start with PRE_TRIM.EN: the band search on trim 5, no pick
    h = await new_harness(dut)
    await h.write(A_PTRIM, PTRIM_EN | 5)
    c.check("PRE_TRIM reads back", await h.read(A_PTRIM) == PTRIM_EN | 5)
    t = await start_and_lock(h, c, 23, 786432, tag=", search start on trim 5")
    k0 = h.k_commit
    c.check("no pick", pick_span(h, k0) is None)
    c.check("trim 5 from the commit to the lock", all(r[10] == 5 for r in h.log[k0:]),
            f"trims {sorted({r[10] for r in h.log[k0:]})}")
    tune = await h.read(A_TUNE)
    c.check("TUNE.TRIM reads 5", (tune >> 16) & 7 == 5, f"{(tune >> 16) & 7}")
    # preset start: band, fine and trim from the registers, at trim 2
    h = await new_harness(dut)
    n = 20.5 + 2**-6
    f = n * h.pl.f_ref
    trim = 2
    ft = lambda b, k: h.pl.freq_code(b, k) * h.pl.trim_ratio[trim] / h.pl.trim_ratio[h.pl.trim_ref]  # noqa: E731
    band = min(range(32), key=lambda b: abs(ft(b, 128) - f))
    fine = min(range(256), key=lambda k: abs(ft(band, k) - f))
    for a, v in ((A_PTRIM, trim), (A_PBAND, band), (A_PFINE, fine), (A_PINTEG, fine),
                 (A_PKHAT, round(true_khat(h, n) * 65536)), (A_NINT, 20), (A_FRAC, 2**19 + 2**14)):
        await h.write(a, v)
    await h.write(A_CTRL, CTRL_RELOCK | CTRL_PRESET | CTRL_COMMIT)
    k0 = len(h.log)
    t0 = h.now
    await h.run(int(1e-6 / h.T), until=lambda s: s.locked())
    c.check("preset start: lock within 1 us of the commit", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    c.check("preset start: no pick, no band search", pick_span(h, k0) is None
            and all(r[6] != S_BAND for r in h.log[k0:]))
    c.check("preset start: trim 2 from the commit", all(r[10] == trim for r in h.log[k0:]),
            f"trims {sorted({r[10] for r in h.log[k0:]})}")
    await h.run(300)
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("preset start: on the channel within 0.05 %", abs(f_mean / f - 1) < 5e-4, f"{f_mean / 1e9:.6f} GHz")
    c.done({"lock_time_us": t})


@cocotb.test()
async def case_trim_preset_refused(dut):
    c = Case("trim_preset_out_of_range_refused")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(20)
    trim0 = h.log[-1][10]
    k_w = len(h.log)
    for what, v in (("value 8", 8), ("value 15", 15), ("value 8 with EN", PTRIM_EN | 8), ("bit 5", 1 << 5)):
        await h.write(A_PTRIM, v)
        st = await h.read(A_STATUS)
        c.check(f"PRE_TRIM {what}: refused with the write-error bit", st & ST_WR_ERR, f"status {st:#x}")
        pre = await h.read(A_PTRIM)
        c.check(f"PRE_TRIM {what}: preset kept", pre == 4, f"reads {pre:#x}")
        await h.write(A_STATUS, ST_WR_ERR)
    c.check("running trim kept, lock kept", all(r[10] == trim0 and r[2] for r in h.log[k_w:]),
            f"trim {trim0}")
    # a relock picks again, untouched by the refused writes
    await h.write(A_CTRL, CTRL_RELOCK | CTRL_COMMIT)
    k0 = len(h.log)
    t0 = h.now
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    c.check("commit after the refusals: lock within 3 us", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    got = check_pick(c, h, 23.75, k0, ", after the refusals")
    c.check("the same trim picked again", got == trim0, f"{got} vs {trim0}")
    c.done()


@cocotb.test()
async def case_commit_restarts_pick(dut):
    c = Case("commit_restarts_the_trim_pick")
    h = await new_harness(dut)
    await start_and_lock(h, c, 16, 0)
    t16 = check_pick(c, h, 16.0, h.k_commit, ", N = 16")
    await h.run(50)
    await h.set_channel(24, 0)
    k0 = h.k_commit
    t0 = h.now
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    t_relock = (h.now - t0) * 1e6
    c.check("relock on 24.0 within 3 us of the commit", h.locked(), f"{t_relock:.3f} us")
    t24 = check_pick(c, h, 24.0, k0, ", N = 24 after the commit")
    c.check("the trim moved up with the channel", t24 is not None and t16 is not None and t24 > t16,
            f"{t16} -> {t24}")
    await h.run(300)
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("on 6.0 GHz within 0.05 %", abs(f_mean / 6e9 - 1) < 5e-4, f"{f_mean / 1e9:.6f} GHz")
    rel_follows_state(c, h)
    c.done({"relock_us": t_relock})


# ---- cases -----------------------------------------------------------------------------------------
async def startup(dut, name, n_int, frac):
    c = Case(name)
    h = await new_harness(dut)
    n = n_int + frac / 2**20
    await h.set_channel(n_int, frac)
    band_end = None
    cal_khat = None
    probe = KdcoProbe()
    while h.now < 3.0e-6 and not h.locked():
        await h.step()
        probe.watch(h)
        st = h.log[-1][6]
        if band_end is None and st not in (S_BAND,) and h.cycle > 5:
            band_end = h.now
        if cal_khat is None and st == 6:                       # K_DCO legs: k_hat from cal is in
            cal_khat = (await h.read(A_KHAT)) / 65536.0
    t_lock = h.now * 1e6
    c.check("lock flag within 3 us of reset", h.locked(), f"{t_lock:.3f} us")
    pick = pick_span(h, h.k_commit)
    c.check("band search within 0.6 us of the trim pick's end", band_end is not None and pick is not None
            and band_end - h.log[pick[1]][1] <= 0.6e-6 + 4 * h.T,
            f"{(band_end - h.log[pick[1]][1]) * 1e6 if band_end and pick else 0:.3f} us")
    check_pick(c, h, n, h.k_commit)
    kt = true_khat(h, n)
    c.check("k_hat within 2 % after cal", cal_khat is not None and abs(cal_khat / kt - 1) <= 0.02,
            f"{cal_khat} vs {kt:.5f}")
    await check_gdco(c, h, probe)
    worst = max((abs(x) for x in probe.intervals), default=None)
    c.check("K_DCO legs within +-1.2 ns of the reference edge", worst is not None and worst <= 1.2e-9,
            f"{(worst or 0) * 1e9:.3f} ns over {len(probe.intervals)} read cycles")
    await h.run(2000)
    kh = (await h.read(A_KHAT)) / 65536.0
    c.check("k_hat within 1 % after convergence", abs(kh / kt - 1) <= 0.01, f"{kh:.5f} vs {kt:.5f}")
    tune = await h.read(A_TUNE)
    fine = (tune >> 8) & 0xFF
    c.check("fine word in the middle half of its range", 64 <= fine <= 191, f"fine {fine} band {tune & 31}")
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("mean frequency on the channel within 0.05 %", abs(f_mean / (n * h.pl.f_ref) - 1) < 5e-4,
            f"{f_mean / 1e9:.6f} GHz")
    c.check("lock held to the end", all(r[2] for r in h.log[-2000:]))
    rel_cycle = search_release(c, h, 0, "reset")
    rel_follows_state(c, h)
    c.done({"lock_time_us": t_lock if h.locked() else None, "rel_cycle": rel_cycle,
            "pick_cycles": pick[1] - pick[0] + 1 if pick else None, "trim": h.log[-1][10]})
    trace = os.environ.get("LOGIC_TRACE")
    if trace:
        with open(trace, "w") as f:
            for r in h.log:
                f.write(" ".join(str(v) for v in r) + "\n")


@cocotb.test()
async def case_startup_16(dut):
    await startup(dut, "startup_16.0", 16, 0)


@cocotb.test()
async def case_startup_20_5(dut):
    await startup(dut, "startup_20.5+2^-6", 20, 2**19 + 2**14)


@cocotb.test()
async def case_startup_23_75(dut):
    await startup(dut, "startup_23.75", 23, 786432)


@cocotb.test()
async def case_startup_24m(dut):
    await startup(dut, "startup_24-2^-6", 23, 2**20 - 2**14)


@cocotb.test()
async def case_startup_step_extremes(dut):
    c = Case("startup_at_the_converter_step_extremes")
    for step in (7.0e-12, 12.8e-12):        # the tdc bench's ff_cold and ss_hot steps
        prm = dict(params())
        prm["tdc_step_s"] = step
        h = await new_harness(dut, prm)
        await h.set_channel(24, 0)
        cal_khat = None
        while h.now < 3.0e-6 and not h.locked():
            await h.step()
            if cal_khat is None and h.log[-1][6] == 6:
                cal_khat = (await h.read(A_KHAT)) / 65536.0
        kt = true_khat(h, 24.0)
        c.check(f"step {step * 1e12:.1f} ps: lock within 3 us", h.locked(), f"{h.now * 1e6:.3f} us")
        c.check(f"step {step * 1e12:.1f} ps: k_hat within 2 % after cal",
                cal_khat is not None and abs(cal_khat / kt - 1) <= 0.02, f"{cal_khat} vs {kt:.5f}")
    c.done()


@cocotb.test()
async def case_lock_time(dut):
    """Reset to lock flag for benches/logic.py lock_time_record()."""
    if os.environ.get("LOGIC_LOCK_TIME") is None:
        return
    n_int, frac = (int(v) for v in os.environ["LOGIC_LOCK_TIME"].split(","))
    c = Case("lock_time")
    h = await new_harness(dut)
    probe = KdcoProbe()
    t = await start_and_lock(h, c, n_int, frac, budget_us=6.0, watch=probe.watch)
    st = await h.read(A_STATUS)
    iv = probe.intervals
    c.done({"lock_time_us": t, "why": (st >> 12) & 7, "reads_again": int(h.dut.u_seq.k_reads.value),
            "c0": probe.c0, "leg_interval_s": [min(iv), max(iv)] if iv else None})


@cocotb.test()
async def case_commit_locked(dut):
    c = Case("commit_while_locked")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(50)
    h.writes += [(A_NINT, 20), (A_FRAC, 2**19 + 2**14)]
    await h.run(2)
    h.writes.append((A_CTRL, CTRL_RELOCK | CTRL_COMMIT))
    await h.step()
    c.check("lock and out_en drop on the commit's edge", h.log[-1][2] == 0 and h.log[-1][3] == 0)
    k_commit = len(h.log) - 1
    c.check("dco_rel high until the commit", all(r[8] for r in h.log[k_commit - 50:k_commit]))
    t0 = h.now
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    c.check("relock on the new channel within 3 us", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    await h.run(300)
    search_release(c, h, k_commit, "the commit's edge")
    rel_follows_state(c, h)
    n = 20.5 + 2**-6
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("new channel's frequency within 0.05 %", abs(f_mean / (n * h.pl.f_ref) - 1) < 5e-4,
            f"{f_mean / 1e9:.6f} GHz")
    c.done()


@cocotb.test()
async def case_loss_and_relock(dut):
    c = Case("loss_of_lock_and_relock")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(50)
    h.pl.scale = 1.06                      # a jump beyond the fine range
    t0 = h.now
    await h.run(400, until=lambda s: s.log[-1][2] == 0)
    c.check("lock drops within 400 cycles", not h.locked(), f"{(h.now - t0) * 1e9:.0f} ns")
    c.check("out_en drops with it", h.log[-1][3] == 0)
    await h.step()
    st = await h.read(A_STATUS)
    c.check("loss-of-lock status bit set", st & ST_LOL)
    await h.run(int(4e-6 / h.T), until=lambda s: s.locked())
    c.check("relock from the band search", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    k_search = next((k for k in range(len(h.log)) if h.log[k][1] >= t0 and h.log[k][6] == S_BAND), None)
    c.check("dco_rel high from the first lock to the relock's band search",
            k_search is not None and all(r[8] for r in h.log[k_search - 50:k_search]))
    search_release(c, h, k_search if k_search is not None else len(h.log), "the relock")
    check_pick(c, h, 23.75, k_search if k_search is not None else len(h.log), ", the relock")
    await h.write(A_STATUS, ST_LOL)
    st = await h.read(A_STATUS)
    c.check("status bit cleared by writing 1", not st & ST_LOL)
    # relock disabled: a burst of converter noise takes the lock, and the fine word freezes
    await h.write(A_CTRL, 0)
    await h.run(100)
    h.pl.noise = 300e-12
    await h.run(400, until=lambda s: s.log[-1][2] == 0)
    h.pl.noise = params()["tdc_noise_s"]
    await h.run(2)
    f1 = h.fine
    await h.run(300)
    st = await h.read(A_STATUS)
    c.check("relock disabled: fine word frozen, out_en low, no lock",
            all(r[4] == f1 for r in h.log[-300:]) and not h.locked() and h.log[-1][3] == 0
            and (st >> 8) & 15 == S_FAULT and 5 < f1 < 250,
            f"fine {f1} -> {h.fine}, state {(st >> 8) & 15}")
    rel_follows_state(c, h)
    c.done()


@cocotb.test()
async def case_lost_reference(dut):
    c = Case("lost_reference")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(50)
    f_before = h.fine
    h.ref_on = False                        # ckl stops; div_rt runs on from the plant's DCO
    t_miss = h.now                          # the first missing reference edge
    out_en_drop = None
    seen = []                               # lock pin, lol pin, STATUS: each period from the drop
    for _ in range(12):
        await h.step()
        if out_en_drop is None and int(h.dut.out_en.value) == 0:
            out_en_drop = h.now
        if out_en_drop is not None:
            seen.append((h.out("lock"), h.out("lol"), await h.read(A_STATUS)))
    c.check("out_en low within two periods of the missing edge", out_en_drop is not None and
            round((out_en_drop - t_miss) / h.T) <= 2,     # whole periods: read once a period
            f"{((out_en_drop or 0) - t_miss) * 1e9:.2f} ns, read once a period")
    c.check("div_rt ran on through the outage", h.pl.div_edges and h.pl.div_edges[-1] > h.now - h.T,
            f"last divider edge {(h.now - h.pl.div_edges[-1]) * 1e9 if h.pl.div_edges else 0:.2f} ns ago")
    c.check("while the reference is off: lock pin 0 and lol pin 1 in every period from the drop",
            len(seen) >= 9 and all(lk == 0 and ll == 1 for lk, ll, _ in seen),
            f"{len(seen)} periods, lock {[s_[0] for s_ in seen]}, lol {[s_[1] for s_ in seen]}")
    c.check("while the reference is off: STATUS reads REF_LOST 1, LOCK 0, OUT_EN 0 with ckl stopped",
            len(seen) >= 9 and all(st & ST_REF and not st & (ST_LOCK | ST_OUT_EN) for _, _, st in seen),
            f"STATUS {[hex(s_[2] & 0xFF) for s_ in seen]}")
    h.ref_on = True
    k_back = len(h.log)
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    # the monitor's flag freezes the fine word from the first edge back, before the ckl domain has seen
    # the loss; it stays frozen through the MMD's release until the loop closes again
    back = h.log[k_back:]
    k_acq = next((i for i, r in enumerate(back) if r[6] == S_ACQ), None)
    c.check("fine word frozen from the reference's return until the loop closes again",
            k_acq is not None and all(r[4] == f_before for r in back[:k_acq + 1]),
            f"{f_before} before, {[r[4] for r in back[:(k_acq or 8) + 1]]} from the return")
    st = await h.read(A_STATUS)
    c.check("reference-lost status bit set", st & ST_REF)
    c.check("relock from the MMD release", h.locked() and all(r[6] != S_BAND for r in back)
            and any(r[6] == S_REL for r in back), f"{(h.now - h.log[k_back][1]) * 1e6:.3f} us")
    c.done()


@cocotb.test()
async def case_supply_step(dut):
    c = Case("supply_step_in_lock")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(100)
    h.pl.scale = 1.0 - 0.011
    k0 = len(h.log)
    await h.run(400)
    after = h.log[k0:]
    c.check("lock held through a -1.1 % step", all(r[2] for r in after))
    m16 = [abs(sum(r[7] for r in after[i - 16:i]) / 16) for i in range(16, len(after) + 1)]
    rec = next((i for i in range(len(m16)) if all(m < 0.1 for m in m16[i:])), None)
    c.check("16-cycle mean back under 0.1 UI within 200 cycles", rec is not None and rec + 16 <= 200,
            f"{rec}")
    st = await h.read(A_STATUS)
    c.check("no loss-of-lock bit", not st & ST_LOL)
    c.done()


@cocotb.test()
async def case_cal_fail(dut):
    c = Case("calibration_cannot_succeed")
    h = await new_harness(dut)
    h.pl.tdc_stuck = True                   # converter words never move
    await h.set_channel(23, 786432)
    seen_lock = False
    t_fail = None
    for _ in range(int(5e-6 / h.T)):
        await h.step()
        seen_lock |= h.log[-1][2] == 1 or h.log[-1][3] == 1
        if t_fail is None and h.log[-1][6] == S_FAIL:
            t_fail = h.now
    st = await h.read(A_STATUS)
    # timed from the band search's start, where reset left the sequence before the trim pick came in
    # front of it; the pick's own length is held by the start-up cases' lock_us
    span = pick_span(h, 0)
    t_search = h.log[span[1] + 1][1] if span and span[1] + 1 < len(h.log) else None
    c.check("cal_fail within 1 us of the band search's start",
            t_fail is not None and t_search is not None and t_fail - t_search <= 1e-6 and st & ST_CAL_FAIL,
            f"{(t_fail or 0) * 1e6:.3f} us, band search from {(t_search or 0) * 1e6:.3f} us")
    c.check("lock and out_en never raised in 5 us", not seen_lock)
    c.check("sequence stopped", (st >> 8) & 15 == S_FAIL)
    c.check("WHY reads CAL_RANGE (a count of 0)", (st >> 12) & 7 == 1, f"WHY {WHY[(st >> 12) & 7]}")
    c.done()


@cocotb.test()
async def case_long_worst_step(dut):
    c = Case("r4_long_run_worst_step")
    prm = dict(params())
    prm["tdc_step_s"] = 12.8e-12            # the tdc bench's largest step (ss_hot)
    h = await new_harness(dut, prm)
    await start_and_lock(h, c, 23, 786432)
    k0 = len(h.log)
    await h.run(10000)
    after = h.log[k0:]
    st = await h.read(A_STATUS)
    c.check("lock held for 10^4 cycles", all(r[2] for r in after),
            f"{sum(1 for r in after if not r[2])} cycles unlocked")
    c.check("no loss-of-lock bit", not st & ST_LOL)
    c.done()


@cocotb.test()
async def case_commit_in_band_search(dut):
    c = Case("commit_during_band_search")
    h = await new_harness(dut)
    await h.set_channel(23, 786432)
    await h.run(40)
    c.check("in band search", h.log[-1][6] == S_BAND)
    await h.set_channel(16, 0)
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    c.check("lock on the new channel", h.locked(), f"{h.now * 1e6:.3f} us")
    await h.run(300)
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("on 4.0 GHz within 0.05 %", abs(f_mean / 4e9 - 1) < 5e-4, f"{f_mean / 1e9:.6f} GHz")
    rel_follows_state(c, h)
    c.done()


@cocotb.test()
async def case_commit_in_cal(dut):
    c = Case("commit_during_cal")
    h = await new_harness(dut)
    await h.set_channel(23, 786432)
    await h.run(400, until=lambda s: s.log[-1][6] == S_CAL)
    c.check("in cal", h.log[-1][6] == S_CAL)
    await h.set_channel(24, 0)
    c.check("cal mode left at once", int(h.dut.tdc_cal.value) == 0)
    await h.run(int(3e-6 / h.T), until=lambda s: s.locked())
    c.check("lock on the new channel", h.locked(), f"{h.now * 1e6:.3f} us")
    await h.run(300)
    f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
    c.check("on 6.0 GHz within 0.05 %", abs(f_mean / 6e9 - 1) < 5e-4, f"{f_mean / 1e9:.6f} GHz")
    rel_follows_state(c, h)
    c.done()


@cocotb.test()
async def case_bad_writes(dut):
    c = Case("out_of_range_writes")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    for what, a, v in (("N_int 25", A_NINT, 25), ("N_int 15", A_NINT, 15), ("frac 2^20", A_FRAC, 2**20),
                       ("unknown address", 0x1F, 1), ("read-only k_hat", A_KHAT, 5)):
        await h.write(a, v)
        st = await h.read(A_STATUS)
        c.check(f"{what}: refused with the status bit", st & ST_WR_ERR)
        await h.write(A_STATUS, ST_WR_ERR)
    await h.write(A_NINT, 24)
    await h.write(A_FRAC, 1)
    await h.write(A_CTRL, CTRL_RELOCK | CTRL_COMMIT)      # 24 + 2^-20 is above 24.0
    st = await h.read(A_STATUS)
    nint, frac = await h.read(A_NINT), await h.read(A_FRAC)
    c.check("commit of N above 24.0 refused", st & ST_WR_ERR)
    c.check("running channel kept", (nint, frac) == (23, 786432), f"{nint} {frac}")
    await h.run(50)
    c.check("lock kept", all(r[2] for r in h.log[-60:]))
    c.done()


@cocotb.test()
async def case_integer_refresh(dut):
    c = Case("integer_channel_cal_refresh")
    h = await new_harness(dut)
    await start_and_lock(h, c, 24, 0)
    await h.run(200)
    h.pl.step *= 1.03                       # the converter's step drifts (temperature)
    await h.run(2300)
    kh = (await h.read(A_KHAT)) / 65536.0
    kt = true_khat(h, 24.0)
    c.check("k_hat follows the step at an integer channel within 1 %", abs(kh / kt - 1) <= 0.01,
            f"{kh:.5f} vs {kt:.5f}")
    c.check("lock held", all(r[2] for r in h.log[-2300:]))
    c.done()


@cocotb.test()
async def case_forced_saturation(dut):
    c = Case("forced_saturation_keeps_k_hat")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(300)
    h.pl.force_sat = True
    await h.run(2)                          # the first saturated word is in: the freeze acts from here
    k0 = await h.read(A_KHAT)
    i0 = await h.read(A_INTEG)
    await h.run(60)
    k1 = await h.read(A_KHAT)
    i1 = await h.read(A_INTEG)
    c.check("k_hat unchanged over 60 saturated cycles", k1 == k0, f"{k0} -> {k1}")
    sx = lambda v: (v - 2**32 if v >> 31 else v) / 65536      # noqa: E731
    c.check("integrator held over 60 saturated cycles", i1 == i0, f"{sx(i0):.4f} -> {sx(i1):.4f} LSB")
    h.pl.force_sat = False
    c.done()


@cocotb.test()
async def case_acq_fail(dut):
    c = Case("no_lock_then_acq_fail")
    h = await new_harness(dut)
    await h.set_channel(23, 786432)
    await h.run(600, until=lambda s: s.log[-1][6] == 9)
    t_rel = h.now                           # the MMD's release: REL ends on it
    h.pl.noise = 300e-12                    # converter noise far beyond the lock threshold
    fails = []
    seen_lock = False
    for _ in range(int(12e-6 / h.T)):
        await h.step()
        seen_lock |= h.log[-1][2] == 1
        if int(h.dut.u_seq.set_acq_fail.value):
            fails.append(h.now)
        if h.log[-1][6] == S_FAIL:
            break
    st = await h.read(A_STATUS)
    c.check("acq_fail set within 4 us of the release", fails and fails[0] < t_rel + 4.1e-6,
            f"{[round(t * 1e6, 3) for t in fails]} us, release at {t_rel * 1e6:.3f} us")
    c.check("one retry, then stopped", len(fails) == 2 and (st >> 8) & 15 == S_FAIL and st & ST_ACQ_FAIL,
            f"{len(fails)} failures, state {(st >> 8) & 15}")
    c.check("lock never raised", not seen_lock)
    c.check("WHY reads NO_LOCK", (st >> 12) & 7 == 6, f"WHY {WHY[(st >> 12) & 7]}")
    rel_follows_state(c, h)
    c.done()


@cocotb.test()
async def case_preset_start(dut):
    c = Case("preset_start_for_bring_up")
    n = 23.75
    for measure in (False, True):
        h = await new_harness(dut)
        f = n * h.pl.f_ref
        band = min(range(32), key=lambda b: abs(h.pl.freq(b, 128) - f))
        fine = min(range(256), key=lambda k: abs(h.pl.freq(band, k) - f))
        kt = true_khat(h, n)
        khat = round(kt * 65536 * (1.0 if measure else 1.005))
        for a, v in ((A_PBAND, band), (A_PFINE, fine), (A_PINTEG, fine), (A_PKHAT, khat),
                     (A_NINT, 23), (A_FRAC, 786432)):
            await h.write(a, v)
        await h.write(A_CTRL, CTRL_RELOCK | CTRL_PRESET | CTRL_COMMIT | (CTRL_PRESET_CAL if measure else 0))
        t0 = h.now
        await h.run(2)
        k_loaded = await h.read(A_KHAT)
        visited = set()
        while h.now < t0 + 1e-6 and not h.locked():
            await h.step()
            visited.add(h.log[-1][6])
        tag = "cal" if measure else "preset k_hat"
        c.check(f"{tag}: lock within 1 us of the commit", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
        c.check(f"{tag}: no band search", S_BAND not in visited and h.band == band, f"states {sorted(visited)}")
        if measure:
            kh = (await h.read(A_KHAT)) / 65536.0
            c.check(f"{tag}: k_hat measured within 2 %", abs(kh / kt - 1) <= 0.02, f"{kh:.5f} vs {kt:.5f}")
        else:
            c.check(f"{tag}: k_hat loaded from the register", k_loaded == khat, f"{k_loaded} vs {khat}")
    c.done()


async def ramp_in_lock(h, c):
    """25 -> 125 -> -40 degC after lock: lock held, the band re-centred both ways, the fine word off its ends."""
    await h.run(100)
    b0 = h.band
    k0 = len(h.log)
    for t_end, cycles in ((100.0, 6000), (-65.0, 10000)):
        t_start = h.pl.temp_c
        for i in range(cycles):
            h.pl.temp_c = t_start + (t_end - t_start) * (i + 1) / cycles
            await h.step()
    after = h.log[k0:]
    st = await h.read(A_STATUS)
    bands = sorted({r[5] for r in after})
    c.check("lock held from 25 to 125 to -40 degC", all(r[2] for r in after) and not st & ST_LOL,
            f"{sum(1 for r in after if not r[2])} cycles unlocked, status {st:#x}")
    c.check("band re-centred both ways", min(bands) < b0 < max(bands), f"bands {bands} from {b0}")
    c.check("fine word never within 2 % of an end", all(5 < r[4] < 250 for r in after),
            f"{min(r[4] for r in after)} to {max(r[4] for r in after)}")


@cocotb.test()
async def case_temperature_ramp(dut):
    c = Case("temperature_ramp_in_lock")
    prm = dict(params())
    prm["kdco_drift_per_c"] = -0.0007       # the ring's drift, -0.07 %/degC (review R10)
    h = await new_harness(dut, prm)
    await start_and_lock(h, c, 23, 786432)
    await ramp_in_lock(h, c)
    c.done()


@cocotb.test()
async def case_preset_release_precharge(dut):
    c = Case("preset_start_release_after_precharge")
    h = await new_harness(dut)
    n = 23.75                               # the reset channel: no channel writes
    f = n * h.pl.f_ref
    band = min(range(32), key=lambda b: abs(h.pl.freq(b, 128) - f))
    fine = min(range(256), key=lambda k: abs(h.pl.freq(band, k) - f))
    khat = round(true_khat(h, n) * 65536)
    for a, v in ((A_PBAND, band), (A_PFINE, fine), (A_PINTEG, fine), (A_PKHAT, khat)):
        await h.write(a, v)
    await h.write(A_CTRL, CTRL_RELOCK | CTRL_PRESET | CTRL_COMMIT)
    k_commit = len(h.log) - 1
    t0 = h.now
    await h.run(int(1e-6 / h.T), until=lambda s: s.locked())
    c.check("lock within 1 us of the commit", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    await h.run(100)
    rise = next((r[0] for r in h.log if r[8]), None)
    left = next((r[0] for r in h.log[k_commit:] if r[6] not in (S_IDLE, S_BAND)), None)
    c.check("sequence leaves the search on the commit, before the precharge ends",
            left is not None and left <= h.log[k_commit][0] + 1 and left < PRECHARGE,
            f"commit at cycle {h.log[k_commit][0]}, left at cycle {left}")
    c.check(f"dco_rel up no earlier than cycle {PRECHARGE}", rise is not None and rise >= PRECHARGE,
            f"cycle {rise}")
    c.check("dco_rel up within 2 cycles of the precharge's end", rise is not None and rise <= PRECHARGE + 2,
            f"cycle {rise}")
    c.check("dco_rel held high from its rise", rise is not None and all(r[8] for r in h.log[rise - 1:]))
    rel_follows_state(c, h)
    c.done({"rel_cycle": rise})


async def release_step(dut, name, step):
    """The DCO's frequency steps by `step` at the release and settles with the filter (10 us)."""
    c = Case(name)
    for n_int, frac in ((16, 0), (23, 786432)):
        prm = dict(params())
        prm["dco_release_step"] = step
        prm["dco_filter_tau_s"] = 10e-6
        h = await new_harness(dut, prm)
        tag = f", N = {n_int + frac / 2**20:g}"
        await start_and_lock(h, c, n_int, frac, budget_us=3.0, tag=tag)
        k0 = len(h.log)
        await h.run(int(2e-6 / h.T))
        after = h.log[k0:]
        st = await h.read(A_STATUS)
        c.check(f"lock held 2 us after the lock flag{tag}", h.log[k0 - 1][2] and all(r[2] for r in after)
                and not st & ST_LOL, f"{sum(1 for r in after if not r[2])} cycles unlocked")
        rise = next((r for r in h.log if r[8]), None)
        t_rel = rise[1] + h.T / 2 if rise else None
        c.check(f"plant released on the logic's edge{tag}", h.pl.rel and rise is not None
                and abs(h.pl.t_rel - t_rel) < 1e-12, f"{h.pl.t_rel * 1e6:.4f} us")
        early = h.pl.rel_factor() - 1
        c.check(f"the release step in effect 2 us after lock{tag}", abs(early) > 0.1 * abs(step),
                f"{early * 100:+.3f} %")
        # on through five time constants: the whole step
        k1 = len(h.log)
        await h.run(max(int(50e-6 / h.T) - h.cycle, 0))
        after = h.log[k1:]
        st = await h.read(A_STATUS)
        settled = h.pl.rel_factor() - 1
        c.check(f"lock held to 50 us from reset, the step settled{tag}", all(r[2] for r in after)
                and not st & ST_LOL and abs(settled) > 0.99 * abs(step),
                f"{sum(1 for r in after if not r[2])} cycles unlocked, step {settled * 100:+.3f} %, "
                f"fine {min(r[4] for r in after)} to {max(r[4] for r in after)}")
        n = n_int + frac / 2**20
        f_mean = sum(h.pl.freq(r[5], r[4]) for r in h.log[-256:]) / 256
        c.check(f"mean frequency on the channel within 0.05 % at 50 us{tag}",
                abs(f_mean / (n * h.pl.f_ref) - 1) < 5e-4, f"{f_mean / 1e9:.6f} GHz")
        rel_follows_state(c, h, tag)
    c.done()


@cocotb.test()
async def case_release_step_up(dut):
    await release_step(dut, "release_step_+1%", +0.01)


@cocotb.test()
async def case_release_step_down(dut):
    await release_step(dut, "release_step_-1%", -0.01)


# ---- K_DCO ramp read again after a saturated sample -------------------------------------------------
S_KLEG, S_GDIV = 6, 7


# the divider's release latency as the div bench's deck reads it at tt: fixed part and DCO periods, for
# each phase of the free-running prescaler
RELEASE_TT = {"fixed_s": [59e-12, 59e-12], "periods": [3.0, 4.0]}
CONVERTER_RANGE_S = 1.5e-9


@cocotb.test()
async def case_startup_release_latency(dut):
    """Start-ups over the channel range with the transistor divider's release latency in the plant."""
    c = Case("startup_release_latency")
    prm = dict(params(), div_release=RELEASE_TT)
    reads, wide = [], []
    for k in range(17):
        n_int, frac = 16 + k // 2, (k % 2) << 19
        h = await new_harness(dut, prm, sd=k + 1)
        probe = KdcoProbe()
        await start_and_lock(h, c, n_int, frac, budget_us=3.0, tag=f" at N = {n_int + frac / 2**20}",
                             watch=probe.watch)
        if int(h.dut.u_seq.k_reads.value):
            reads.append(n_int + frac / 2**20)
        if probe.intervals and max(abs(v) for v in probe.intervals) >= CONVERTER_RANGE_S:
            wide.append((n_int + frac / 2**20, round(max(abs(v) for v in probe.intervals) * 1e9, 2)))
    c.check("every K_DCO ramp read once", not reads, f"read again at N = {reads}")
    c.check("K_DCO legs inside the converter's 1.5 ns range", not wide, f"{wide}")
    c.done()


@cocotb.test()
async def case_kdco_ramp_read_again(dut):
    c = Case("kdco_ramp_saturated_read_again")
    h = await new_harness(dut)
    await h.set_channel(23, 786432)
    await h.run(600, until=lambda s: s.log[-1][6] == S_KLEG)
    probe = KdcoProbe()
    probe.watch(h)
    h.pl.force_sat = True                   # the first ramp's windows saturate
    await h.run(600, until=lambda s: s.log[-1][6] == S_GDIV)
    h.pl.force_sat = False
    k1 = int(h.dut.u_seq.k_reads.value)
    await h.run(int(3e-6 / h.T) - h.cycle, until=lambda s: (probe.watch(s), s.locked())[1])
    await check_gdco(c, h, probe, ", from the ramp read again")
    c.check("the saturated ramp read again, not failed", k1 == 0 and int(h.dut.u_seq.k_reads.value) == 1
            and all(r[6] != S_FAIL for r in h.log), f"reads again {int(h.dut.u_seq.k_reads.value)}")
    c.check("lock flag within 3 us of reset", h.locked(), f"{h.now * 1e6:.3f} us")
    c.done()


@cocotb.test()
async def case_kdco_ramp_always_saturated(dut):
    c = Case("kdco_ramp_always_saturated_cal_fail")
    h = await new_harness(dut)
    await h.set_channel(23, 786432)
    await h.run(600, until=lambda s: s.log[-1][6] == S_KLEG)
    h.pl.force_sat = True                   # every ramp's windows saturate
    await h.run(int(4e-6 / h.T), until=lambda s: s.log[-1][6] == S_FAIL)
    h.pl.force_sat = False
    ramps = sum(1 for a, b in zip(h.log, h.log[1:]) if a[6] != S_KLEG and b[6] == S_KLEG)
    st = await h.read(A_STATUS)
    c.check("three ramps, then cal_fail", ramps == 3 and (st >> 8) & 15 == S_FAIL and st & ST_CAL_FAIL,
            f"{ramps} ramps, state {(st >> 8) & 15}, status {st:#x}")
    c.check("WHY reads RAMP_SAT", (st >> 12) & 7 == 3, f"WHY {WHY[(st >> 12) & 7]}")
    c.check("lock never raised", not any(r[2] for r in h.log))
    c.done()


# ---- failure exits ---------------------------------------------------------------------------------
@cocotb.test()
async def case_cal_step_range(dut):
    c = Case("cal_step_outside_the_corners_range")
    # 630 and 182 steps a period, against CAL_MAX 620 and CAL_MIN 200. Stage 1 counts modulo 640, so a step
    # below 6.25 ps reads short (5 ps reads 160): only 6.26 to 6.45 ps reaches the upper limit.
    for step, want in ((6.35e-12, "above 620"), (22.0e-12, "below 200")):
        prm = dict(params())
        prm["tdc_step_s"] = step
        h = await new_harness(dut, prm)
        await h.set_channel(23, 786432)
        seen = await run_to_fail(h, 3.0)
        tag = f", step {step * 1e12:.2f} ps"
        steps = int(h.dut.u_seq.cal_steps.value)
        c.check(f"the count read {want}{tag}", steps > 620 if want == "above 620" else steps < 200,
                f"{steps} steps")
        await check_exit(c, h, 1, seen, tag)
    c.done()


@cocotb.test()
async def case_cal_count_unstable(dut):
    c = Case("cal_count_unstable")
    prm = dict(params())
    prm["cal_drift_s"] = 30e-12             # each cal window 30 ps longer than the last: no two agree
    h = await new_harness(dut, prm)
    await h.set_channel(23, 786432)
    seen = await run_to_fail(h, 3.0)
    in_cal = sum(1 for r in h.log if r[6] == S_CAL)
    c.check("cal mode held its 20 captures before the exit", 19 <= in_cal <= 21, f"{in_cal} cycles in CAL")
    await check_exit(c, h, 2, seen)
    c.done()


@cocotb.test()
async def case_fine_tuning_dead(dut):
    c = Case("fine_tuning_dead_or_reversed")
    for gain in (-0.25, 0.0):
        prm = dict(params())
        prm["fine_gain"] = gain
        h = await new_harness(dut, prm)
        n_int, frac = mid_code_channel(h, 21.0)     # the legs stay inside the converter's range
        await h.set_channel(n_int, frac)
        seen = await run_to_fail(h, 3.0)
        tag = f", fine gain {gain:g}, N = {n_int + frac / 2**20:.6f}"
        d_dif = h.dut.u_seq.d_dif.value.to_signed()
        if gain < 0:
            c.check(f"the legs read a reversed slope{tag}", d_dif <= 0, f"d_dif {d_dif}")
            await check_exit(c, h, 4, seen, tag)
        else:
            # a dead bank leaves d_dif at the converter's noise: FINE_DEAD at or below 0, else g_dco far
            # over G_MAX
            st = await h.read(A_STATUS)
            c.check(f"stopped in FAIL with CAL_FAIL, WHY FINE_DEAD or GDCO_RANGE{tag}",
                    (st >> 8) & 15 == S_FAIL and st & ST_CAL_FAIL and (st >> 12) & 7 in (4, 5) and not seen,
                    f"status {st:#x}, WHY {WHY[(st >> 12) & 7]}, d_dif {d_dif}")
    c.done()


@cocotb.test()
async def case_gdco_range(dut):
    c = Case("gdco_outside_its_range")
    prm = dict(params())
    prm["fine_gain"] = 0.5                  # K_DCO half the tuning table's: g_dco about 3 against G_MAX 2.5
    h = await new_harness(dut, prm)
    n_int, frac = mid_code_channel(h, 21.0)
    await h.set_channel(n_int, frac)
    probe = KdcoProbe()
    seen = False
    for _ in range(int(3e-6 / h.T)):
        await h.step()
        probe.watch(h)
        seen |= h.log[-1][2] == 1 or h.log[-1][3] == 1
        if h.log[-1][6] == S_FAIL:
            break
    k_nom = (await h.read(A_KDCO_NOM)) / 2**20 * h.pl.f_ref
    g_plant = k_nom / probe.k_plant if probe.k_plant else 0
    c.check("the plant's g_dco lies above G_MAX", g_plant > 2.5, f"{g_plant:.3f}")
    await check_exit(c, h, 5, seen)
    c.check("GDCO not loaded from the failed reading", await h.read(A_GDCO) == 4096)
    c.done()


# ---- bad input and preset starts -------------------------------------------------------------------
@cocotb.test()
async def case_preset_khat_refused(dut):
    c = Case("preset_khat_overflow_refused")
    h = await new_harness(dut)
    await start_and_lock(h, c, 23, 786432)
    await h.run(20)
    k_run = await h.read(A_KHAT)
    pre0 = await h.read(A_PKHAT)
    k_w = len(h.log)
    for what, v in (("8192 (clamp 16384)", 8192), ("32768", 32768), ("65535", 65535), ("0", 0),
                    ("bit 16", 1 << 16)):
        await h.write(A_PKHAT, v)
        st = await h.read(A_STATUS)
        c.check(f"PRE_KHAT {what}: refused with the write-error bit", st & ST_WR_ERR, f"status {st:#x}")
        pre = await h.read(A_PKHAT)
        c.check(f"PRE_KHAT {what}: preset kept", pre == pre0, f"reads {pre}")
        await h.write(A_STATUS, ST_WR_ERR)
    await h.write(A_PKHAT, 8191)
    st = await h.read(A_STATUS)
    c.check("PRE_KHAT 8191 (clamp 16382) taken", not st & ST_WR_ERR and await h.read(A_PKHAT) == 8191,
            f"status {st:#x}")
    k_now = await h.read(A_KHAT)
    c.check("running k_hat kept, lock kept", abs(k_now / k_run - 1) < 0.01 and all(r[2] for r in h.log[k_w:]),
            f"{k_run} -> {k_now}")
    c.done()


@cocotb.test()
async def case_preset_temperature(dut):
    c = Case("preset_start_band_recentring_over_temperature")
    prm = dict(params())
    prm["kdco_drift_per_c"] = -0.0007       # as in temperature_ramp_in_lock
    h = await new_harness(dut, prm)
    # bring-up: a search start gives the presets
    await start_and_lock(h, c, 23, 786432, tag=", search start")
    await h.run(300)
    tune = await h.read(A_TUNE)
    band, fine, trim, bstep = tune & 31, (tune >> 8) & 255, (tune >> 16) & 7, tune >> 24
    khat = await h.read(A_KHAT)
    c.check("TUNE.BSTEP reads the search's band step", 0 < bstep <= 200, f"{bstep} LSB")
    for a, v in ((A_PTRIM, trim), (A_PBAND, band), (A_PFINE, fine), (A_PINTEG, fine), (A_PKHAT, khat),
                 (A_PBSTEP, bstep)):
        await h.write(a, v)
    await h.write(A_CTRL, CTRL_RELOCK | CTRL_PRESET | CTRL_COMMIT)
    k0 = len(h.log)
    t0 = h.now
    await h.run(int(1e-6 / h.T), until=lambda s: s.locked())
    c.check("preset start: lock within 1 us of the commit", h.locked(), f"{(h.now - t0) * 1e6:.3f} us")
    c.check("preset start: no band search", all(r[6] != S_BAND for r in h.log[k0:]))
    c.check("preset start: TUNE.BSTEP from PRE_BSTEP", (await h.read(A_TUNE)) >> 24 == bstep)
    await ramp_in_lock(h, c)
    c.done()
