#-------------------------------------------------------------------------------
# dcobias.py  The DCO header's bias filters released and settled in decks
#-------------------------------------------------------------------------------
"""The header filters the base cell's gate vb (Rfl, Cfl: 4 kHz) and the cascode's gate vc (Rcf, Ccf:
16 kHz); they settle in tens of microseconds, far beyond any deck. The logic precharges them through their
bypass during the band search and releases them at the search's end, so in lock both are released and
settled. Decks that run the DCO in that state hold rel high from t = 0 and start both capacitors charged:
`.ic` sets vb and vc to minus their released source-gate voltages at t = 0, when vdd is still 0 V, so that
each capacitor holds vdd - v through the power-up ramp. The fine cells' gate vf (Cq to vdd) starts the same
way, because from 0 V it held f 0.6 % low for 6 ns (tt, scratch power-ups at band 18, trim 4); from its
level f reads within 0.5 % at 1 ns, 0.1 % at 5 ns and 0.01 % at 12 ns at tt, ss_hot and ff_cold.

The released levels come from an operating point of the header alone at the corner (its ring replaced
by a resistor), rel high. During a deck's first nanoseconds the reference is still starting and the
filter resistors carry current from nodes far from their final levels, which moves the capacitors by a
fraction of a millivolt; a transient of the header alone with the deck's own power-up measures that shift
and the starting charge is corrected by it once, so that the full deck starts at the released levels
within a few microvolts.

The bypass and its precharge are the logic's and the product's; `precharge` checks them (the header
alone from power-up with rel low for PRECHARGE_S, nothing preset, then released)."""
import os

import ngrun

NODES = ("vb", "vc")        # filtered gates: base cell, cascode
START = NODES + ("vf",)     # started at their levels: the filters, and the fine cells' gate (Cq to vdd), which
                            # took the DCO tens of ns to settle from 0 V (0.1 % by 5 ns, 0.01 % by 12 ns with it)
RING_LOAD = "107"           # ohm: the ring's 0.24 V at about 2.3 mA, tt
CODE = 128
TRIM_PRESET = 4          # range trim of decks that pick none (the header's r2..r0)
PRECHARGE_S = 512e-9        # the logic's shortest bypass before a release (128 reference cycles)
STEP_PRE = 0.5e-9
T_AFTER = 10e-9
T_CHECK = 15e-9             # vb and vc read here: at 25 ns they moved 0.1 and 4 uV more
STEP = 10e-12               # the 100 ps power-up at ff_cold (a 20 ps step stops at enb)

_MEMO = {}


def _header_deck(title, vdd, rel, body_ctl, ic=None, t_en=None, ramp=100e-12, alters=(), powered=False,
                 trim=TRIM_PRESET):
    """The header alone as `Xd.Xhdr`, the ring replaced by RING_LOAD, so that its devices carry the names
    they have in a dco deck (n.xd.xhdr.*) and a mismatch draw's alter lines apply unchanged. ic: {node: V}
    at t = 0 (a transient from power-up), None for operating points; powered: vdd and en held, the .ic
    nodes held only for the operating point at t = 0."""
    lines = [f"* dcobias: {title}", ngrun.header_includes().rstrip(),
             ".subckt hdr_alone vdd en rel f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 vss",
             "Xhdr vdd vv en rel f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 vss dco_header", f"Rl vv vss {RING_LOAD}",
             ".ends hdr_alone"]
    if ic is None or powered:
        lines += [f"Vdd vdd 0 {vdd:.4f}", f"Ven en 0 {vdd:.4f}"]
    else:
        lines.append(f"Vdd vdd 0 PWL(0 0 {ramp:.4e} {vdd:.4f})")
        lines.append(f"Ven en 0 PWL(0 0 {ramp:.4e} {vdd:.4f})" if t_en is None else
                     f"Ven en 0 PWL(0 0 {t_en:.4e} 0 {t_en + 10e-12:.4e} {vdd:.4f})")
    lines.append(rel)
    lines += [f"Vf{k} f{k} 0 {vdd if (CODE >> k) & 1 else 0:.4f}" for k in range(8)]
    lines += trim_sources(trim, vdd)
    lines.append("Xd vdd en rel f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 0 hdr_alone")
    if ic is not None:
        lines.append(".ic " + " ".join(f"v(xd.xhdr.{n})={v:.7f}" for n, v in ic.items()))
    mine = [a for a in alters if "n.xd.xhdr." in a.lower()]
    # a 10 Gohm shunt on every node (about 40 pA, 8 uV across Rfl, against its 2 to 7 nA of gate leakage):
    # without a shunt gmin stepping met a singular matrix at ss_hot (the idle decode's nodes) and source
    # stepping failed at ff_cold; with 1 Tohm both failed at ff_cold under two mismatch draws
    lines += [".option method=trap rshunt=1e10", ".control"] + mine + body_ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vsg(tag, nodes=START):
    return [f"let {tag}_{n} = v(vdd) - v(xd.xhdr.{n})" for n in nodes]


def released_level(work, vdd, cost, alters=(), trim=TRIM_PRESET):
    """vdd - v of each filtered node released and settled, the same bypassed, and the release's relative
    step in the header's current, from two operating points of the header alone."""
    ctl = (["op"] + _vsg("rel") + ["let i_rel = -i(vdd)", "print " + " ".join(f"rel_{n}" for n in START) + " i_rel",
            "alter vrel dc=0", "op"] + _vsg("byp")
           + ["let i_byp = -i(vdd)", "print " + " ".join(f"byp_{n}" for n in START) + " i_byp"])
    text = _header_deck("the filters' released and bypassed levels", vdd, f"Vrel rel 0 {vdd:.4f}", ctl,
                        alters=alters, trim=trim)
    want = [f"{s}_{n}" for s in ("rel", "byp") for n in START] + ["i_rel", "i_byp"]
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), f"level_t{trim}", want=want)
    cost.add(dev, it)
    for name in want[:-2]:
        if not 0.05 < figs[name] < vdd:
            raise ngrun.BenchError(f"dcobias: source-gate voltage {name} = {figs[name]:.4f} V is off its range")
    return {"rel": {n: figs[f"rel_{n}"] for n in START}, "byp": {n: figs[f"byp_{n}"] for n in START},
            "step": figs["i_rel"] / figs["i_byp"] - 1.0}


def start_ic(work, vdd, cost, t_en=None, ramp=100e-12, alters=(), trim=TRIM_PRESET):
    """{node: .ic value at t = 0} that leaves the released levels on the filter capacitors once the
    reference runs, for a deck whose vdd ramps from 0 V in `ramp` and whose en rises at t_en (None: with
    vdd); alters: a mismatch draw's lines (those of the header's devices apply). Found once a bench run
    and setting."""
    key = (work, vdd, t_en, ramp, tuple(alters), trim)
    if key in _MEMO:
        return _MEMO[key]
    rel = released_level(work, vdd, cost, alters, trim)["rel"]
    ic = {n: -v for n, v in rel.items()}
    ctl = [f"tran 1e-12 {T_CHECK + 10 * STEP:.4e} 0 {STEP:.3e} uic"] + _vsg("chk")
    ctl += [f"meas tran m_{n} find chk_{n} at={T_CHECK:.4e}" for n in START]
    text = _header_deck("the filters from power-up, released", vdd, f"Vrel rel 0 {vdd:.4f}", ctl, ic=ic,
                        t_en=t_en, ramp=ramp, alters=alters, trim=trim)
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), f"start_t{trim}", want=[f"m_{n}" for n in START])
    cost.add(dev, it)
    out = {}
    for n in START:
        shift = figs[f"m_{n}"] - rel[n]
        if abs(shift) > 5e-3:
            raise ngrun.BenchError(f"dcobias: {n}'s capacitor moved {shift * 1e3:.2f} mV during the power-up")
        out[n] = ic[n] + shift
    _MEMO[key] = out
    return out


def precharge(work, vdd, cost, trim=TRIM_PRESET):
    """The product's fast start: the header alone with its capacitors discharged (the filtered gates at
    vdd, the reference running) and rel low for PRECHARGE_S, then released. Returns {node: distance from
    the bypassed level at the release, V}. The reference's own start (about 15 ns) is left out: a
    transient from power-up with vdd and en ramping stops on ngspice's time step at enb at ff_cold."""
    lv = released_level(work, vdd, cost, trim=trim)
    rel = f"Vrel rel 0 PWL(0 0 {PRECHARGE_S:.4e} 0 {PRECHARGE_S + 20e-12:.4e} {vdd:.4f})"
    ctl = [f"tran 1e-12 {PRECHARGE_S + T_AFTER:.4e} 0 {STEP_PRE:.3e}"] + _vsg("pre", NODES)
    ctl += [f"meas tran m_{n} find pre_{n} at={PRECHARGE_S:.4e}" for n in NODES]
    text = _header_deck("precharge through the bypass, then release", vdd, rel, ctl,
                        ic={n: vdd for n in NODES}, powered=True, trim=trim)
    figs, dev, it, _ = ngrun.run(text, os.path.join(work, "dcobias"), f"precharge_t{trim}", want=[f"m_{n}" for n in NODES])
    cost.add(dev, it)
    return {n: figs[f"m_{n}"] - lv["byp"][n] for n in NODES}


def trim_sources(trim, vdd, prefix="t"):
    """The range trim's three lines (t0 = r0 of the header) held at code `trim`."""
    if not 0 <= trim <= 7:
        raise ngrun.BenchError(f"dcobias: range trim {trim} is outside 0..7")
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd if (trim >> k) & 1 else 0:.4f}" for k in range(3)]


def deck_lines(rel_node, path, vdd, ic, trim=TRIM_PRESET):
    """Lines that hold the filters released from t = 0 with their capacitors charged (ic from start_ic at
    the same trim) and the range trim at `trim`; path: the header's instance (xd.xhdr). trim=None: no
    trim sources, for decks whose logic drives t0..t2."""
    return ([f"Vrel {rel_node} 0 {vdd:.4f}", ".ic " + " ".join(f"v({path}.{n})={v:.7f}" for n, v in ic.items())]
            + ([] if trim is None else trim_sources(trim, vdd)))
