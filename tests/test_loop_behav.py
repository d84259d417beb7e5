#-------------------------------------------------------------------------------
# test_loop_behav.py  Behavioural loop with the logic: lock and recovery
#-------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import loop_behav  # noqa: E402
import ngrun  # noqa: E402

PHASES = loop_behav.PHASES                      # fixed list of starts, degrees of a DCO period
BUDGET = loop_behav.BUDGET_CYCLES               # 120 reference cycles from the MMD's release
OFF_FREQ = loop_behav.OFF_FREQ                  # (phase, fine preset): -60 MHz and +60 MHz starts
OFF_BUDGET = loop_behav.OFF_BUDGET              # 200 cycles
OFF_TSTOP_US = loop_behav.OFF_TSTOP_US
LOG = os.path.join(ROOT, "build", "loop_behav", "lock_times.txt")


@pytest.fixture(scope="module")
def built():
    loop_behav.build()
    os.makedirs(os.path.dirname(LOG), exist_ok=True)
    with open(LOG, "w") as f:
        f.write("# start: lock cycles from MMD release, phi rms after lock (UI), max |16-cycle mean| (UI)\n")
    return True


def _record(label, r):
    if "lock_cycles" in r:
        line = (f"{label}: lock_cycles = {r['lock_cycles']:.0f}, phi_rms_ui = {r['phi_rms_ui']:.4f}, "
                f"mean16_max_ui = {r['mean16_max_ui']:.4f}, fine_end = {r['fine_end']:.0f}, "
                f"newton_iters = {r['newton_iters']}, wall_s = {r['wall_s']:.1f}")
    else:
        line = f"{label}: no lock flag, fine_end = {r['fine_end']:.0f}"
    print(line)
    with open(LOG, "a") as f:
        f.write(line + "\n")


def _check(r, budget):
    # a lost DCO edge (d_cosim) is a BenchError of the run; judge(): the flag within budget, the flag's
    # own criterion held after it (16-cycle mean < 0.1 UI), phi rms < 0.15 UI (eps_acc cancellation)
    why = loop_behav.judge(r, budget)
    assert not why, "; ".join(why)


@pytest.mark.parametrize("phase", PHASES)
def test_lock_from_phase(built, phase):
    try:
        r = loop_behav.run_phase(phase)
    except ngrun.BenchError as e:
        pytest.fail(f"no lock or a failed run: {e}")
    _record(f"phase {phase:5.1f} deg", r)
    _check(r, BUDGET)


@pytest.mark.parametrize("phase,fine0", OFF_FREQ)
def test_lock_one_band_step_off(built, phase, fine0):
    try:
        r = loop_behav.run_phase(phase, tstop_us=OFF_TSTOP_US, fine0=fine0)
    except ngrun.BenchError as e:
        pytest.fail(f"no lock or a failed run: {e}")
    _record(f"phase {phase:5.1f} deg, fine preset {fine0} ({(fine0 - 128) * 2:+d} MHz)", r)
    _check(r, OFF_BUDGET)


# Two more channels of the model set (architecture, "Loop") that the placeholder DCO fit reaches
# (4.72 to 7.09 GHz: N = 16.0 and 16 + 2^-6 are below it), with presets from loop_behav.channel(N).
# N = 24 - 2^-6 left lock with the stage-1 decode while the logic's phi_set wrapped to 63 ps
# (doc/notes/logic-stage1-decode-24.md, logic-phi-set-width.md); with 400 ps it holds.
CHANNELS = [20.5 + 2 ** -6, 24 - 2 ** -6]


@pytest.mark.parametrize("n", CHANNELS)
def test_lock_other_channels(built, n):
    try:
        r = loop_behav.run_phase(90.0, n=n)
    except ngrun.BenchError as e:
        pytest.fail(f"no lock or a failed run: {e}")
    _record(f"N = {n:.6f}, phase  90.0 deg", r)
    _check(r, BUDGET)


@pytest.mark.parametrize("phase", [90.0, 270.0])
def test_phase_step_matches_lz(built, phase):
    """A 337 ps (2 UI) reference step after lock: phi follows L(z)'s error response (0.9-cycle latency,
    benches/behav/loop_lz.py) within 20 % of the step over 40 cycles (R7)."""
    try:
        r = loop_behav.run_step(phase)
    except ngrun.BenchError as e:
        pytest.fail(f"phase step run failed: {e}")
    assert "step_error_pct" in r, r.get("why")
    line = f"phase {phase:5.1f} deg, step {r['step_ui']:.3f} UI: step_error_pct = {r['step_error_pct']:.1f}"
    print(line)
    with open(LOG, "a") as f:
        f.write(line + "\n")
    assert r["dco_gaps"] == 0, "the divider model lost a DCO edge (d_cosim event handling)"
    assert r["step_error_pct"] <= 20.0


def test_no_flag_is_a_figure(built):
    """A run too short for the lock flag (0.2 us, about 44 cycles after release) is not an error: it
    simulates, prints no lock_cycles, and judge() calls it not locked (what the bench counts)."""
    r = loop_behav.run_phase(90.0, tstop_us=0.2)
    assert "lock_cycles" not in r and "t_rel_ns" in r
    assert loop_behav.judge(r, BUDGET) == ["no lock flag within the run"]


@pytest.mark.parametrize("up", [False, True])
def test_supply_step_recovers(built, up):
    """Locked at N = 23.75, the DCO's supply steps 0.695 -> 0.665 V (up: the reverse), -1.1 % (+1.1 %)
    of frequency: the 16-cycle mean of phi is back under 0.1 UI within 200 cycles and the fine word
    reaches neither end (doc/notes/logic-supply-step.md)."""
    try:
        s = loop_behav.run_supply(up)
    except ngrun.BenchError as e:
        pytest.fail(f"supply-step run failed: {e}")
    line = (f"supply step {'up' if up else 'down'}: recovered = {s['recovered']}, "
            f"phi_peak_ui = {s.get('phi_peak_ui', float('nan')):.3f}, "
            f"recover_cycles = {s.get('recover_cycles', 'none')}, fine {s.get('fine_min')} to {s.get('fine_max')}")
    print(line)
    with open(LOG, "a") as f:
        f.write(line + "\n")
    assert s["recovered"] == 1, s.get("why")
