#-------------------------------------------------------------------------------
# model_bench.py  Bench model: block measurements, then the phase-domain model
#-------------------------------------------------------------------------------
# signoff runs it once a corner and wire load; `--params FILE` skips the measurement and reads a
# parameter file instead, for developing the model only (its figures come from that file).
import argparse
import importlib.util
import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(BENCHES, "lib"))
import ngrun  # noqa: E402
from model import plant  # noqa: E402
from ngrun import fail  # noqa: E402

from model import channels as model_channels  # noqa: E402
from model import loop  # noqa: E402
from model import params as model_params  # noqa: E402
from model import rows  # noqa: E402

FILTER_TAU_S = 40e-6     # Rfl Cfl of analog/dco_header.sp at tt: an assumption of the lock-time runs
NOTE = ("# model: every figure below is an estimate of the phase-domain model from simulated "
        "sensitivities and device noise")


def emit(name, value):
    """Print one figure; a value that is not a finite number stops the bench."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is not a finite number: {value!r}")
    print(f"{name} = {value:.4f}")


def bench_module(name):
    """A sibling bench module by file, or None when it is not there."""
    path = os.path.join(BENCHES, f"{name}.py")
    if not os.path.isfile(path):
        return None
    spec = importlib.util.spec_from_file_location(f"conrill_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def dco_split_line(pn):
    """Comment line: the DCO's phase noise at 1 MHz from 6 GHz, by source."""
    by = pn.get("by_source")
    if by is None:
        return "# DCO phase noise by source: not in this parameter file"
    move = 20 * math.log10(6e9 / pn["f_hz"])
    lx = np.log10(pn["offsets_hz"])
    parts = [f"{g} {float(np.interp(6.0, lx, v)) + move:.2f}" for g, v in by.items()]
    return ("# DCO phase noise at 1 MHz from 6 GHz by source, dBc/Hz: " + ", ".join(parts)
            + f"; total {pn['l_1mhz_6ghz_dbc_hz']:.2f}")


def measured(cost):
    """The parameter dict from the block benches at this corner and wire load."""
    mod = bench_module("model_measure")
    if mod is None or not hasattr(mod, "measure"):
        raise ngrun.BenchError("benches/model_measure.py (measure) is not in place")
    measure = mod.measure
    work = ngrun.env("SIGNOFF_DIR")
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    return measure(work, vdd, cost)


def plant_params(raw, n):
    """The cycle plant's parameters for channel N. With trim_ratio (a plant that models the trim), the
    table at its own trim (trim_ref) and the eight ratios; otherwise the table at the trim the logic picks
    for N."""
    tun = raw["tuning"]
    tr = raw.get("trims")
    base = {"f_ref_hz": raw["f_ref_hz"], "tdc_step_s": raw["tdc"]["step_s"], "tdc_noise_s": raw["tdc"]["noise_s_rms"],
            "dco_release_step": raw.get("dco_release_step", 0.0), "dco_filter_tau_s": FILTER_TAU_S}
    if "div_release" in raw:
        base["div_release"] = raw["div_release"]
    if tr is None:
        return {**base, "tuning": tun}
    if "trim_ratio" in tr:
        s = 1.0
        base["trim_ratio"] = list(tr["trim_ratio"])
        base["trim_ref"] = tr["table_trim"]
    else:
        k = [k for m, k in tr["channel_trim"] if abs(m - n) < 1e-9]
        if not k:
            raise ngrun.BenchError(f"no trim pick for N = {n}")
        s = tr["centre_hz"][str(k[0])] / tr["centre_hz"][str(tr["table_trim"])]
    return {**base, "tuning": {"codes": tun["codes"], "f_hz": [[s * v for v in row] for row in tun["f_hz"]]}}


def trim_lines(raw, chans):
    """Comment lines: the centre frequencies the trim pick read and each channel's trim."""
    tr = raw.get("trims")
    if tr is None:
        return ["# trim pick: not in this parameter file"]
    read = ", ".join(f"trim {k} {v / 1e9:.4f} GHz" for k, v in sorted(tr["centre_hz"].items(), key=lambda x: int(x[0])))
    out = [f"# trim pick at band {tr['centre_band']}, code {tr['centre_code']}: {read}; tables measured at trim "
           f"{tr['table_trim']}"]
    out.append("# trim by channel: " + ", ".join(f"N {ch.n:.6f} trim {ch.trim}" for ch in chans))
    if "trim_ratio" in tr:
        out.append("# trim_ratio to the plant: " + " ".join(f"{v:.4f}" for v in tr["trim_ratio"]))
    return out


def logic_runs(raw, chans):
    """lock_us and the logic's Reading (gains and latency) for each channel, from one run of the logic on
    the cycle plant each (benches/model_readings.py); (None, None, reason) when that run is not in place."""
    mod = bench_module("model_readings")
    if mod is None or not hasattr(mod, "readings"):
        return None, None, "the logic's runs (readings in benches/model_readings.py) are not in place"
    out, reads = [], []
    for seed, ch in enumerate(chans, start=1):
        plant = plant_params(raw, ch.n_int + ch.frac / (1 << 20))
        try:
            t, r = mod.readings(plant, ch.n_int, ch.frac, seed)
        except Exception as e:
            raise ngrun.BenchError(f"the logic's run failed at {ch.label} (seed {seed}): {e}")
        if t is None:
            # a run that ended with no lock flag: its search bound is a lower bound of the lock time,
            # printed so that the row fails at this channel instead of losing it
            bound = mod.LOCK_SEARCH_US
            print(f"# lock_us at {ch.label} (seed {seed}): no lock flag within {bound:g} us of reset; "
                  f"printed as {bound:g}, a lower bound")
            print(f"bench model: no lock flag at {ch.label} (seed {seed}) within {bound:g} us", file=sys.stderr)
            t = bound
        if not math.isfinite(t):
            raise ngrun.BenchError(f"lock time not finite at {ch.label} (seed {seed})")
        out.append(t)
        reads.append(r)
    return out, reads, None


def lock_sweep(raw):
    """The slowest start of each sweep channel over the plant seeds (model/channels.py LOCK_SWEEP), a start
    with no lock flag counted as the search bound; and one comment line a channel."""
    mod = bench_module("logic")
    if mod is None or not hasattr(mod, "lock_time_record"):
        raise ngrun.BenchError("benches/logic.py (lock_time_record) is not in place")
    worst, lines = [], []
    for n_int, frac in model_channels.LOCK_SWEEP:
        n = n_int + frac / model_channels.F
        plant = plant_params(raw, n)
        parts, ts, legs = [], [], []
        for seed in model_channels.LOCK_SWEEP_SEEDS:
            try:
                x = mod.lock_time_record(plant, n_int, frac, seed)
            except Exception as e:
                raise ngrun.BenchError(f"the logic's lock-time run failed at N = {n:.4f} (seed {seed}): {e}")
            t = x["lock_time_us"]
            if t is None:
                t = mod.LOCK_SEARCH_US
                parts.append(f"none (WHY {x['why']}, read again {x['reads_again']})")
                print(f"bench model: no lock flag at N = {n:.4f} (seed {seed}) within {t:g} us", file=sys.stderr)
            else:
                parts.append(f"{t:.3f}")
            ts.append(t)
            if x["leg_interval_s"]:
                legs += x["leg_interval_s"]
        worst.append(max(ts))
        span = f"{min(legs) * 1e9:+.2f} to {max(legs) * 1e9:+.2f} ns" if legs else "not reached"
        lines.append(f"# lock sweep N {n:.2f}: {', '.join(parts)} us (seeds "
                     f"{', '.join(map(str, model_channels.LOCK_SWEEP_SEEDS))}); K_DCO legs' intervals {span}")
    return worst, lines


def reading_lines(chans, f_ref):
    """Comment lines: the design point, then the latency and loop gain read on the logic at each channel."""
    out = []
    for gear, g in (("normal", 1), ("acquisition", 2)):
        bw, pk = loop.bandwidth_peaking(f_ref, g * loop.A, g * loop.B, loop.D)
        pm = loop.phase_margin(f_ref, g * loop.A, g * loop.B, loop.D)
        out.append(f"# design, {gear} gains: a = {g * loop.A:.4f}, b = {g * loop.B:.6f}, d = {loop.D}: "
                   f"{bw / 1e6:.2f} MHz, {pk:.2f} dB, {pm:.1f} deg")
    for r in chans:
        g = r["channel"].reading
        if g is None:
            out.append(f"# loop at N {r['channel'].n:.6f}: design gains a = {loop.A:.4f}, b = {loop.B:.6f}, "
                       f"d = {loop.D} (no reading of the logic: development only)")
            continue
        x = g.raw
        out.append(f"# loop at N {r['channel'].n:.6f}: latency {g.d:.4f} cycles ({g.edge}; duty 45 to 55 %: "
                   f"{', '.join(f'{d:.2f}' for d in g.d_set)}), a = {g.a:.4f} ({g.a / loop.A:.3f} of design), "
                   f"b = {g.b:.6f}; k_hat/k_true {x['k_hat'] / x['k_true']:.4f}, g_dco {x['g_dco']:.4f}, "
                   f"K_DCO {x['kdco_hz'] / 1e6:.3f} MHz at band {x['band']} code {x['code']:.1f}; "
                   f"bump steps {g.kp_step_ratio:.3f} of the read gain; {r['bw_mhz']:.2f} MHz, "
                   f"{r['peaking_db']:.2f} dB, {r['pm_deg']:.1f} deg")
    return out


def main(argv):
    ap = argparse.ArgumentParser(description="bench model")
    ap.add_argument("--params", help="parameter file (JSON) in place of the measurement: development only")
    ap.add_argument("--no-lock", action="store_true", help="skip the logic's lock-time runs")
    args = ap.parse_args(argv)

    cost = ngrun.Cost()
    try:
        if args.params:
            import json
            print(f"# development mode: parameters from {args.params}, no block measured", file=sys.stderr)
            print(f"# parameters from the file {args.params}, not measured at this run")
            p = model_params.load(args.params)
            with open(args.params) as fh:
                raw = json.load(fh)
        else:
            raw = measured(cost)
            p = model_params.check(raw, measured=True)
        if args.no_lock:
            locks, reads, why = None, None, "skipped by --no-lock"
            sweep = None
        else:
            locks, reads, why = logic_runs(raw, [model_channels.select(p, *c) for c in model_channels.CHANNELS])
            sweep = lock_sweep(raw)
        chans, spurs = rows.evaluate(p, readings=reads)
    except (model_params.ParamError, ngrun.BenchError, ValueError) as e:
        fail(str(e))

    print(NOTE)
    print(f"# corner {p['corner']}, wire {p['wire']:g}; channels, in order: "
          + ", ".join(f"N {r['channel'].n:.6f}" for r in chans))
    try:
        for name in ("bw_mhz", "peaking_db", "jitter_ps", "supply_dev_ps"):
            for r in chans:
                emit(name, r[name])
        print("# spur set, in order: " + ", ".join(f"N {r['channel'].n:.6f}" for r in spurs))
        for r in spurs:
            emit("spur_dbc", r["spur_dbc"])
        if locks is None:
            print(f"bench model: no lock_us: {why}", file=sys.stderr)
        else:
            for t in locks:
                emit("lock_us", t)
            print(f"# lock_us: the bias filters' release steps f by {raw.get('dco_release_step', 0.0) * 100:+.3f} % "
                  f"(measured, the header alone), settling over an assumed {FILTER_TAU_S * 1e6:g} us (Rfl Cfl at tt); "
                  f"the bias settles after each trim step of the pick over an assumed {plant.TRIM_TAU_S * 1e9:g} ns "
                  f"(the bypassed replica node at tt)")
        if sweep is not None:
            print("# lock_range_us: N = 16.0 to 24.0 in steps of 0.25, in order; the slowest of the seeds, "
                  "a start with no lock flag printed as the search bound")
            for t in sweep[0]:
                emit("lock_range_us", t)
            for line in sweep[1]:
                print(line)
            rel = raw.get("div_release")
            if rel:
                print("# divider release latency to the plant: " + ", ".join(
                    f"{a * 1e12:.1f} ps + {m:.2f} T_DCO" for a, m in zip(rel["fixed_s"], rel["periods"]))
                    + " (the prescaler's two phases, one drawn a release)")
        for line in reading_lines(chans, p["f_ref_hz"]):
            print(line)
        for line in trim_lines(raw, [r["channel"] for r in chans]):
            print(line)
        emit("dco_pn_1mhz_dbc", p["dco_pn"]["l_1mhz_6ghz_dbc_hz"])
        print(dco_split_line(p["dco_pn"]))
        for r in chans:
            src = ", ".join(f"{k} {v:.3f}" for k, v in r["jitter_by_source_ps"].items())
            print(f"# jitter by source, ps rms, N {r['channel'].n:.6f}: {src}")
        for r in spurs:
            print(f"# largest spur, N {r['channel'].n:.6f}: {r['spur_dbc']:.2f} dBc at {r['spur_mhz']:.3f} MHz")
        fit = raw.get("diagnostics", {}).get("tdc_fit")
        if fit:
            err = raw["tdc"]["err_curve"]["err_s"]
            print(f"# converter error curve (smooth fit to the reads' running sums): "
                  f"{min(err) * 1e12:.2f} to {max(err) * 1e12:.2f} ps over 150..650 ps; residual "
                  f"{fit['read_residual_rms_steps']:.2f} step rms a read (peak {fit['read_residual_peak_steps']:.2f}), "
                  f"{fit['sum_residual_pp_steps']:.2f} step peak to peak in the running sums; single reads "
                  f"about their line {fit['single_read_err_rms_s'] * 1e12:.2f} ps rms")
    except ValueError as e:
        fail(str(e))
    cost.report()


if __name__ == "__main__":
    main(sys.argv[1:])
