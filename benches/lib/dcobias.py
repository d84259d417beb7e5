#-------------------------------------------------------------------------------
# dcobias.py  The DCO's base filter released and settled in decks
#-------------------------------------------------------------------------------
"""The header's base filter (Rfl, Cfl: 16 kHz) settles in about 50 us, far beyond any deck. The logic
precharges it through the bypass during the band search and releases it at the search's end, so in lock
the filter is released and settled. Decks that run the DCO in that state hold rel high from t = 0 and start
Cfl charged: `.ic` sets vb to minus its released source-gate voltage at t = 0, when vdd is still 0 V, so
that Cfl holds vdd - vb through the power-up ramp.

The released level comes from an operating point of the header alone at the corner (its ring replaced
by a resistor), rel high. During the deck's first nanoseconds the reference is still starting and Rfl
carries current from a node far from its final level, which moves Cfl by a fraction of a millivolt; a
transient of the header alone with the deck's own power-up measures that shift and the starting charge
is corrected by it once, so the full deck's vb is at the released level within a few microvolts once the
reference runs.

The bypass and its precharge are the logic's and the product's; `precharge` checks them (the header
alone, from power-up with rel low for PRECHARGE_S, then released)."""
import os

import ngrun

RING_LOAD = "107"          # ohm: the ring's 0.24 V at about 2.3 mA, tt
CODE = 128
PRECHARGE_S = 512e-9       # the logic's shortest bypass before a release (128 reference cycles)
RAMP_PRE = 1e-9           # precharge check: vdd and en ramp together in 1 ns (faster ramps, or en after vdd, stop at enb)
T_CHECK = 40e-9            # the reference runs by 15 ns at ss_hot; vb read here
STEP_PRE = 50e-12         # precharge check (0.5 ns stopped at enb during the ramp)
T_AFTER = 50e-9
STEP = 5e-12            # the power-up ramp at ff_cold needs it (a 20 ps step stops at enb)


_MEMO = {}


def _header_deck(title, vdd, rel, body_ctl, ic=None, t_en=None, ramp=100e-12, alters=()):
    """The header alone as `Xd.Xhdr`, the ring replaced by RING_LOAD, so that its devices carry the names
    they have in a dco deck (n.xd.xhdr.*) and a mismatch draw's alter lines apply unchanged."""
    en = (f"Ven en 0 PWL(0 0 {ramp:.4e} {vdd:.4f})" if t_en is None else
          f"Ven en 0 PWL(0 0 {t_en:.4e} 0 {t_en + 10e-12:.4e} {vdd:.4f})")
    lines = [f"* dcobias: {title}", ngrun.header_includes().rstrip(),
             ".subckt hdr_alone vdd en rel f0 f1 f2 f3 f4 f5 f6 f7 vss",
             "Xhdr vdd vv en rel f0 f1 f2 f3 f4 f5 f6 f7 vss dco_header", f"Rl vv vss {RING_LOAD}",
             ".ends hdr_alone",
             f"Vdd vdd 0 PWL(0 0 {ramp:.4e} {vdd:.4f})" if ic is not None else f"Vdd vdd 0 {vdd:.4f}",
             en if ic is not None else f"Ven en 0 {vdd:.4f}", rel]
    lines += [f"Vf{k} f{k} 0 {vdd if (CODE >> k) & 1 else 0:.4f}" for k in range(8)]
    lines += ["Xd vdd en rel f0 f1 f2 f3 f4 f5 f6 f7 0 hdr_alone"]
    if ic is not None:
        lines.append(f".ic v(xd.xhdr.vb)={ic:.7f}")
    mine = [a for a in alters if "n.xd.xhdr." in a.lower()]
    # a shunt far below the gate leakage that Rfl carries: without it gmin stepping met a singular
    # matrix at ss_hot (the idle decode's nodes), and source stepping failed at ff_cold
    ops = ".option rshunt=1e12"
    lines += [".option method=trap", ops, ".control"] + mine + body_ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def released_level(work, vdd, cost, alters=()):
    """vdd - vb with the filter released and settled, and the release's relative step in the header's
    current (released against bypassed), from two operating points of the header alone."""
    ctl = ["op", "let vs_rel = v(vdd) - v(xd.xhdr.vb)", "let i_rel = -i(vdd)", "print vs_rel i_rel",
           "alter vrel dc=0", "op", "let vs_byp = v(vdd) - v(xd.xhdr.vb)", "let i_byp = -i(vdd)",
           "print vs_byp i_byp"]
    text = _header_deck("the base filter's released level", vdd, f"Vrel rel 0 {vdd:.4f}", ctl, alters=alters)
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), "level",
                                 want=["vs_rel", "i_rel", "vs_byp", "i_byp"])
    cost.add(dev, it)
    for name in ("vs_rel", "vs_byp"):
        if not 0.05 < figs[name] < vdd:
            raise ngrun.BenchError(f"dcobias: base cell source-gate voltage {name} = {figs[name]:.4f} V is off its range")
    return {"vs_rel": figs["vs_rel"], "vs_byp": figs["vs_byp"], "step": figs["i_rel"] / figs["i_byp"] - 1.0}


def start_ic(work, vdd, cost, t_en=None, ramp=100e-12, alters=()):
    """The .ic value of vb (V at t = 0) that leaves the released level on Cfl once the reference runs,
    for a deck whose vdd ramps from 0 V in `ramp` and whose en rises at t_en (None: with vdd); alters:
    a mismatch draw's lines (those of the header's devices apply). Found once a bench run and setting."""
    key = (work, vdd, t_en, ramp, tuple(alters))
    if key in _MEMO:
        return _MEMO[key]
    vs = released_level(work, vdd, cost, alters)["vs_rel"]
    ic = -vs
    ctl = [f"tran 1e-12 {T_CHECK:.4e} 0 {STEP:.3e} uic", "let vsg = v(vdd) - v(xd.xhdr.vb)", f"meas tran vs_chk find vsg at={T_CHECK:.4e}"]
    text = _header_deck("the base filter from power-up, released", vdd, f"Vrel rel 0 {vdd:.4f}", ctl, ic=ic,
                        t_en=t_en, ramp=ramp, alters=alters)
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), "start", want=["vs_chk"])
    cost.add(dev, it)
    shift = figs["vs_chk"] - vs
    if abs(shift) > 5e-3:
        raise ngrun.BenchError(f"dcobias: Cfl moved {shift * 1e3:.2f} mV during the power-up")
    _MEMO[key] = ic + shift
    return _MEMO[key]


def precharge(work, vdd, cost):
    """The product's fast start: the header alone from power-up with rel low for PRECHARGE_S, then
    released; nothing is preset. Returns vb's distance from its bypassed level at the release (the
    precharge's error, V) and from its released level T_AFTER later (V)."""
    t_rel = PRECHARGE_S
    lv = released_level(work, vdd, cost)
    rel = f"Vrel rel 0 PWL(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {vdd:.4f})"
    t_end = t_rel + T_AFTER
    ctl = [f"tran 1e-12 {t_end:.4e} 0 {STEP_PRE:.3e} uic",
           "let vsg = v(vdd) - v(xd.xhdr.vb)",
           f"meas tran vs_at find vsg at={t_rel:.4e}",
           f"meas tran vs_end find vsg at={t_end * 0.999:.4e}"]
    text = _header_deck("precharge through the bypass, then release", vdd, rel, ctl, ic=0.0, ramp=RAMP_PRE)
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), "precharge", want=["vs_at", "vs_end"])
    cost.add(dev, it)
    return figs["vs_at"] - lv["vs_byp"], figs["vs_end"] - lv["vs_rel"]


def deck_lines(rel_node, vb_path, vdd, ic):
    """Lines that hold the filter released from t = 0 with Cfl charged (ic from start_ic)."""
    return [f"Vrel {rel_node} 0 {vdd:.4f}", f".ic v({vb_path})={ic:.7f}"]
