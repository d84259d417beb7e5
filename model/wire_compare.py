#-------------------------------------------------------------------------------
# wire_compare.py  DCO gain and loop at wire = 1 against wire = 2
#-------------------------------------------------------------------------------
import json
import sys

from . import channels, loop, params, rows, supply


def loop_at(p, ch, kdco_meas):
    """Worst bandwidth (MHz) and peaking (dB) with Kp and Ki set from kdco_meas, run on ch's own gain."""
    f_ref = p["f_ref_hz"]
    bws, pks = [], []
    for kh in (-rows.KHAT_ERR, 0.0, rows.KHAT_ERR):
        kp, ki = loop.gains(f_ref, kdco_meas)
        a, b = loop.coefficients(f_ref, kp, ki, ch.kdco_hz, kh)
        bw, pk = loop.bandwidth_peaking(f_ref, a, b)
        bws.append(bw)
        pks.append(pk)
    return loop.worst(bws, rows.BW_MIN, rows.BW_MAX) / 1e6, max(pks)


def compare(p1, p2):
    """Rows for each channel: gains at both loads, the loop designed from each load's own measured gain,
    and the loop at wire = 2 run with the gain measured at wire = 1."""
    out = []
    for n_int, frac in channels.CHANNELS:
        c1 = channels.select(p1, n_int, frac)
        c2 = channels.select(p2, n_int, frac)
        bw1, pk1 = loop_at(p1, c1, c1.kdco_meas_hz)
        bw2, pk2 = loop_at(p2, c2, c2.kdco_meas_hz)
        bwx, pkx = loop_at(p2, c2, c1.kdco_meas_hz)
        out.append({"n": c1.n, "band": (c1.band, c2.band), "code": (c1.code, c2.code),
                    "kdco_mhz": (c1.kdco_hz / 1e6, c2.kdco_hz / 1e6),
                    "bw_mhz": (bw1, bw2, bwx), "peaking_db": (pk1, pk2, pkx),
                    "supply_ps": (supply.peak(p1, c1)[0] * 1e12, supply.peak(p2, c2)[0] * 1e12)})
    return out


def table(p1, p2):
    lines = [f"{p1['corner']}: wire 1 against wire 2",
             "| N | band w1/w2 | code w1/w2 | K_DCO MHz/LSB w1/w2 | change % | bw MHz w1/w2/w2 on w1's gain | "
             "peaking dB w1/w2/w2 on w1's gain | supply ps w1/w2 |",
             "|---|---|---|---|---|---|---|---|"]
    for r in compare(p1, p2):
        k1, k2 = r["kdco_mhz"]
        lines.append(f"| {r['n']:.6f} | {r['band'][0]}/{r['band'][1]} | {r['code'][0]:.0f}/{r['code'][1]:.0f} | "
                     f"{k1:.3f}/{k2:.3f} | {100 * (k2 / k1 - 1):+.1f} | "
                     + "/".join(f"{v:.2f}" for v in r["bw_mhz"]) + " | "
                     + "/".join(f"{v:.2f}" for v in r["peaking_db"]) + " | "
                     + "/".join(f"{v:.1f}" for v in r["supply_ps"]) + " |")
    s1, s2 = p1["dco_push"], p2["dco_push"]
    lines.append("push S /V at " + ", ".join(f"{f / 1e6:g}" for f in s1["f_hz"]) + " MHz: w1 "
                 + ", ".join(f"{v:.3f}" for v in s1["s_per_v"]) + "; w2 "
                 + ", ".join(f"{v:.3f}" for v in s2["s_per_v"]))
    lines.append(f"converter step ps: w1 {p1['tdc']['step_s'] * 1e12:.2f}, w2 {p2['tdc']['step_s'] * 1e12:.2f}")
    return "\n".join(lines)


def main(argv):
    """python3 -m model.wire_compare W1.json W2.json [W1.json W2.json ...]"""
    if len(argv) < 2 or len(argv) % 2:
        raise SystemExit("give parameter files in pairs: wire 1, then wire 2 of the same corner")
    for a, b in zip(argv[0::2], argv[1::2]):
        p1, p2 = params.load(a), params.load(b)
        if p1["corner"] != p2["corner"] or (p1["wire"], p2["wire"]) != (1.0, 2.0):
            raise SystemExit(f"{a} and {b} are not wire 1 and wire 2 of one corner")
        print(table(p1, p2))
        print()


if __name__ == "__main__":
    main(sys.argv[1:])
