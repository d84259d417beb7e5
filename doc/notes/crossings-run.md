# Corner crossings: the DCO's range follows the bias current's T / R

## 1 Corners

The locked corners pair slow transistors with hot, high supply margin and high R and C, and fast with
cold and low R and C. The specification's ranges allow the pairings to cross, so each block's shortest
bench was run once at the four corners below, from signoff/crossings.toml
(`signoff sim signoff/crossings.toml BENCH --corner NAME --at wire=1`, wire = 2 not run).

| corner | process | vdd, V | temp, °C | R and C |
|---|---|---|---|---|
| ss_cold | SS | 0.665 | -40 | x1.2 |
| ff_hot_low | FF | 0.665 | 125 | x0.8 |
| ss_rc_fast | SS | 0.665 | 125 | x0.8 |
| ff_rc_slow | FF | 0.735 | -40 | x1.2 |

## 2 Results

The table below gives each bench's figures against the main configuration's rows, one run each on
20 and 21 December 2026 (23:01 to 00:42), wire = 1: benches/dco.py of commit 3a2b0fd, which added its
window sizes for these corners, and bufs.py, supply.py and div.py as at commit 6a8a9c3. The ss_cold dco
figures come from a sweep that ended on "no band holds 5.9375 GHz", so the bench printed its range and
stopped. M is millions of device evaluations.

| bench, row (limit) | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| dco: fmin_ghz (<= 4.0) | 1.708 | 6.474 (miss) | 5.628 (miss) | no figure: ngspice stopped |
| dco: fmax_ghz (>= 6.0) | 3.680 (miss) | 12.161 | 10.698 | no figure |
| dco: overlap, lsb, dnl, power | no band holds 5.9375 GHz | no band holds 5.9375 GHz | 70.2 to 72.8 %, 1.323 MHz, 0.21 LSB, 2.88 mW (band 2) | no figure |
| supply: s_per_v (<= 0.37 /V) | no band near the channel | 0.140 to 0.270 (band 0 at 6.70 GHz) | 0.610 to 0.699 (miss; band 1 at 5.89 GHz) | no band near the channel |
| bufs: ref_duty_pct (45 to 55) | 49.86 to 49.97 | 49.86 to 49.97 | 49.77 to 49.95 | 49.92 to 49.99 |
| bufs: ref_push_ps_per_mv (<= 0.3) | 0.036 to 0.067 | 0.023 to 0.044 | 0.035 to 0.078 | 0.015 to 0.043 |
| bufs: out_slew_pct (<= 25) | 18.5 | 10.5 | 15.6 | 11.9 |
| bufs: out_runt (0) | 0 | 0 | 0 | 0 |
| divcnt: cnt_err (<= 1) | 0 | 0 | 0 | 0 |
| cost, M (bufs, dco, supply, divcnt) | 19.1, -, -, 37.5 | 18.7, -, 32.2, 39.4 | 19.2, 27.9, 28.4, 33.9 | 18.4, -, -, 43.9 |

A bench that stopped prints no cost. The dco bench's first runs at ss_cold, before its window sizes for
these corners, stopped on a window too short for band 0's periods; the supply bench's first run there
did the same. Both are superseded by the runs above.

## 3 Findings

**The DCO's range.** The header's reference is a weak-inversion beta multiplier, whose current goes as
n (kT/q) ln 8 / R, and the ring runs at I / (3 C vv). On the locked corners temperature and R move
together and cancel (ss_hot 0.95 and ff_cold 1.15 of tt's speed). Crossed, they add: at ss_cold the bands
span 1.71 to 3.68 GHz, at ff_hot_low 6.47 to 12.16 GHz and at ss_rc_fast 5.63 to 10.70 GHz, so the output
misses 4.0 to 6.0 GHz in both directions. This is a design failure of the DCO's bias, not of the bench.
A fix needs a ring current that does not follow T / R (for example one set by a capacitor of the bank's
kind, so that it tracks C, or by a reference voltage across a resistor whose spread is trimmed), or a band
range wide enough for what is left.

**Supply push at ss_rc_fast.** With 1.7 times tt's current at 0.665 V and 125 °C, the header's cascode
loses its headroom and the push reaches 0.70 /V against the row's 0.37 /V (band 1, 5.89 GHz). The same
bias fix removes the excess current.

**Buffers and counter.** ref_buf, out_buf and div_cnt hold their rows at every crossing run.

**The dco bench at ff_rc_slow.** ngspice stopped at 33.6 ns of the sweep on a time step too small at the
header's enable inverter (xd.xhdr.enb), so no figure was read there.
