#-------------------------------------------------------------------------------
# model_readings.py  Lock time, gains and latency read on the logic
#-------------------------------------------------------------------------------
#   readings(plant_params, n_int, frac, seed)   one cocotb run (benches/model_readings_tb.py)
#   python3 benches/model_readings.py [N_INT FRAC]   prints one channel's readings (plant: tests/cases)
#
# The loop gain the model runs on is the logic's, against the plant's truth:
#   a = Kp g_dco (k_hat / k_true) K_DCO / f_ref      Kp, g_dco and k_hat read from the registers
#   b = (dI+ - dI-) / (2 S) K_DCO / f_ref             dI: the integrator's step for a bump of S UI
# with k_true = step N f_ref and K_DCO the plant's slope at the lock code. d is the latency read on the
# fine port, from the mean divider edge to the fine word.
import json
import os
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

LOCK_SEARCH_US = 6.0      # reset to lock flag searched this long (the logic bench's lock-time case)
D_AGREE = 0.02            # the two bumps' latencies agree within this (cycles)
DUTY_SPREAD = 0.05        # reference duty 45 to 55 %: a ckl-rising register moves by this (cycles)


class ReadingError(Exception):
    pass


@dataclass
class Reading:
    lock_us: float
    a: float
    b: float
    d: float                       # measured latency, cycles
    d_set: tuple                   # latencies the duty allows
    edge: str                      # register edge of the fine word
    raw: dict = field(repr=False, default_factory=dict)

    @property
    def t_reg(self):
        """The fine word's register edge after the ref edge, cycles (d + phi_set)."""
        return self.d + self.raw["phi_set_cycles"]

    @property
    def gains_run(self):
        """Kp and Ki as the loop runs them on the logic's phi, fine LSB per UI: a and b less K_DCO and k_hat."""
        s = self.raw["kdco_hz"] / self.raw["f_ref_hz"] * self.raw["k_hat"] / self.raw["k_true"]
        return self.a / s, self.b / s

    @property
    def kp_step_ratio(self):
        """The bumps' fine steps over the steps the readings predict (1.0: the gains read are the gains run)."""
        lat = self.raw["latency"]
        return sum(x["step_lsb"] / x["expected_lsb"] for x in lat) / len(lat)


def run(plant_params, n_int, frac, seed):
    """The case's record for one channel (dict), or ReadingError."""
    from cocotb_tools.runner import get_runner
    tag = f"model_readings_{n_int}_{frac}_{seed}_{os.getpid()}"
    work = logic.work_dir(tag)
    pfile = os.path.join(work, "plant.json")
    with open(pfile, "w") as f:
        json.dump(plant_params, f)
    results = os.path.join(work, "checks.jsonl")
    if os.path.exists(results):
        os.remove(results)
    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=build, timescale=("1ps", "1fs"),
                 always=True, log_file=os.path.join(work, "build.log"))
    runner.test(test_module="model_readings_tb", hdl_toplevel=logic.TOP, test_dir=os.path.join(ROOT, "benches"),
                build_dir=build, seed=1, results_xml=os.path.join(work, "results.xml"),
                log_file=os.path.join(work, "test.log"),
                extra_env={"LOGIC_RESULTS": results, "LOGIC_PARAMS": pfile, "LOGIC_SEED": str(seed),
                           "MODEL_CHANNEL": f"{n_int},{frac}", "MODEL_LOCK_US": str(LOCK_SEARCH_US)})
    rows = logic.read_records(results, ReadingError)
    if len(rows) != 1:
        raise ReadingError(f"{len(rows)} records for N = {n_int} + {frac}/2^20 (seed {seed}); log {work}/test.log")
    return rows[0]


def reading(row):
    """A Reading from the case's record; None where the logic did not lock (lock_us alone is known)."""
    x = row["extra"]
    if x.get("lock_time_us") is None:
        checks = row.get("checks", [])
        if not (len(checks) == 1 and checks[0][0].startswith("lock flag within") and checks[0][1] is False):
            raise ReadingError(f"no lock time and no failed lock check: {checks}")
        return None
    failed = [ck for ck in row["checks"] if not ck[1]]
    if failed:
        raise ReadingError("; ".join(f"{w}: {d}" for w, _, d in failed))
    lat = x["latency"]
    if len(lat) != 2:
        raise ReadingError(f"{len(lat)} latency reads, 2 expected")
    ds = [v["d"] for v in lat]
    if abs(ds[0] - ds[1]) > D_AGREE or lat[0]["edge"] != lat[1]["edge"]:
        raise ReadingError(f"the two bumps disagree: {lat}")
    d = sum(ds) / 2
    d_set = (d - DUTY_SPREAD, d, d + DUTY_SPREAD) if lat[0]["edge"] == "ckl rising" else (d,)
    kd = x["kdco_hz"] / x["f_ref_hz"]
    a = x["kp"] * x["g_dco"] * x["k_hat"] / x["k_true"] * kd
    b = (lat[0]["integ_step_lsb"] - lat[1]["integ_step_lsb"]) / (2 * x["bump_ui"]) * kd
    if not 0 < b < a:
        raise ReadingError(f"integrator steps {lat[0]['integ_step_lsb']:.4f} and {lat[1]['integ_step_lsb']:.4f} "
                           f"LSB give b = {b:.6f} against a = {a:.5f}")
    return Reading(x["lock_time_us"], a, b, d, d_set, lat[0]["edge"], x)


def latency(n_int=23, frac=3 << 18, seed=1):
    """The Reading of the logic on the logic bench's plant (tests/cases/logic_plant_tt.json), for its d,
    t_reg and edge: the latency depends on the logic alone, so the decks take it from here."""
    with open(os.path.join(ROOT, "tests", "cases", "logic_plant_tt.json")) as f:
        prm = json.load(f)
    t, r = readings(prm, n_int, frac, seed)
    if r is None:
        raise ReadingError(f"no lock flag within {LOCK_SEARCH_US} us on the logic bench's plant: no latency read")
    return r


def readings(plant_params, n_int, frac, seed):
    """(lock_us or None, Reading or None) for one channel."""
    row = run(plant_params, n_int, frac, seed)
    r = reading(row)
    return row["extra"].get("lock_time_us"), r


if __name__ == "__main__":
    n_int, frac = (int(v) for v in sys.argv[1:3]) if len(sys.argv) == 3 else (23, 3 << 18)
    with open(os.path.join(ROOT, "tests", "cases", "logic_plant_tt.json")) as f:
        prm = json.load(f)
    t, r = readings(prm, n_int, frac, 1)
    print(f"lock_us = {t}")
    if r is not None:
        print(f"a = {r.a:.5f}, b = {r.b:.6f} (a/b {r.a / r.b:.2f}), d = {r.d:.4f} ({r.edge}), "
              f"bump step ratio {r.kp_step_ratio:.3f}")
        print(json.dumps({k: v for k, v in r.raw.items()}, indent=1))
