#-------------------------------------------------------------------------------
# model_readings_tb.py  Lock time, gain readings and latency on the logic
#-------------------------------------------------------------------------------
# One cocotb case around conrill_core and the cycle plant (the logic bench's harness): reset to lock
# flag, then the logic's own k_hat, g_dco and Kp registers with the plant's true values, then two
# one-cycle bumps of the converter's interval (+BUMP_UI, then -BUMP_UI):
#   latency   the fine port's step, from the mean divider edge (phi_set after the ref edge; the edge
#             itself moves with eps_acc, which phi removes)
#   Ki        the integrator's step over the same register edge (INTEG), half the difference of the two
# benches/model_readings.py runs it for the model.
import json
import os
import re
import sys

import cocotb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
sys.path.insert(0, os.path.join(ROOT, "sw"))
import regmap  # noqa: E402
import test_logic as tl  # noqa: E402

SETTLE = 256              # cycles after the lock flag before the readings (LMS and integrator)
BUMP_UI = 1.5             # converter bump, output periods: about 27 LSB of proportional step at Kp 18,
                          # 0.84 LSB of integrator step at Ki = Kp/32 against about 0.03 of noise
BUMP_GAP = 64             # cycles between the two bumps
WATCH = 4                 # cycles after a bump searched for the fine word's answer


def registers():
    """(addr, lsb, width, fraction bits) of each field read, from rtl/regmap.toml."""
    out = {}
    for reg in regmap.load()["reg"]:
        for name, f in regmap.fields(reg):
            q = re.search(r"Q(\d*)\.(\d+)", f.get("desc", ""))
            out[name] = (reg["addr"], f["bits"][1], regmap.width(f), int(q.group(2)) if q else 0)
    return out


async def field(h, regs, name, signed=False):
    if name not in regs:
        raise KeyError(f"rtl/regmap.toml has no field {name}")
    addr, lsb, width, frac = regs[name]
    v = ((await h.read(addr)) >> lsb) & ((1 << width) - 1)
    if signed and v >> (width - 1):
        v -= 1 << width
    return v / (1 << frac)


def sim_s():
    return cocotb.simtime.get_sim_time(unit="fs") * 1e-15


@cocotb.test()
async def case_readings(dut):
    n_int, frac = (int(v) for v in os.environ["MODEL_CHANNEL"].split(","))
    c = tl.Case("model_readings")
    h = await tl.new_harness(dut)
    t_lock = await tl.start_and_lock(h, c, n_int, frac, budget_us=float(os.environ["MODEL_LOCK_US"]))
    out = {"lock_time_us": t_lock}
    if t_lock is None:
        c.done(out)
        return

    # ---- readings ---------------------------------------------------------------------------
    await h.run(SETTLE)
    regs = registers()
    n = n_int + frac / (1 << 20)
    rd = {k: await field(h, regs, k) for k in ("KP", "KHAT", "GDCO", "KDCO_NOM", "PHI_SET",
                                               "TUNE_BAND", "TUNE_TRIM")}
    rd["INTEG"] = await field(h, regs, "INTEG", signed=True)
    pl = h.pl
    band, code = int(rd["TUNE_BAND"]), rd["INTEG"]
    out.update({"kp": rd["KP"], "k_hat": rd["KHAT"], "g_dco": rd["GDCO"],
                "kdco_nom_hz": rd["KDCO_NOM"] * pl.f_ref, "band": band, "code": code, "trim": int(rd["TUNE_TRIM"]),
                "phi_set_cycles": rd["PHI_SET"], "k_true": pl.step * n * pl.f_ref, "f_ref_hz": pl.f_ref,
                "kdco_hz": pl.freq(band, code + 0.5) - pl.freq(band, code - 0.5)})

    # ---- latency: the fine port's answer to a one-cycle converter bump -------------------------
    seen = []

    async def watch():
        while True:
            await dut.fine.value_change
            seen.append((sim_s(), int(dut.fine.value), int(dut.ckl.value)))

    mon = cocotb.start_soon(watch())
    f_out = n * pl.f_ref
    jump = out["kp"] * out["g_dco"] * out["k_hat"] / out["k_true"] * BUMP_UI
    lat = []
    for sign in (1, -1):
        await h.run(BUMP_GAP)
        integ = [await field(h, regs, "INTEG", signed=True)]
        k0 = len(seen)
        pl.bump_s = sign * BUMP_UI / f_out
        starts = []                            # each step's ref edge in simulator time: a register read
        for _ in range(WATCH + 1):             # runs past the harness's next edge, which then comes at once
            starts.append(sim_s() + max(h.t_next - h.now, 0.0))
            await h.step()
            integ.append(await field(h, regs, "INTEG", signed=True))
        t0 = starts[0]
        after = [s for s in seen[k0:] if s[0] > t0]
        prev = seen[k0 - 1][1] if k0 else None
        hit = None
        for t, v, ck in after:
            if prev is not None and sign * (v - prev) >= jump / 2:
                hit = (t, v - prev, ck)
                break
            prev = v
        c.check(f"fine word answers the {'+' if sign > 0 else '-'}{BUMP_UI} UI bump within {WATCH} cycles",
                hit is not None, f"expected step {sign * jump:+.1f} LSB; changes {[(round((t - t0) * 1e9, 3), v) for t, v, _ in after]}")
        if hit is not None:
            j = max(i for i, s in enumerate(starts) if s <= hit[0])   # the step whose edge took the bump
            lat.append({"d": j + (hit[0] - starts[j]) / h.T - out["phi_set_cycles"], "edge": "ckl rising" if hit[2] else "ckl falling",
                        "step_lsb": hit[1], "expected_lsb": sign * jump, "interval_s": pl.last_interval,
                        "integ_step_lsb": integ[j + 1] - integ[j]})
    mon.cancel()
    out["latency"] = lat
    out["bump_ui"] = BUMP_UI
    c.done(out)
