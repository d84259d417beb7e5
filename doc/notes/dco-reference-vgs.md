# DCO header: a V_gs reference and a range trim in place of the beta multiplier

**Seen.** The header's weak-inversion beta multiplier set the ring current to n (kT/q) ln 8 / R, and the
ring runs at I / (3 C vv), so f at fixed codes went as T / (R C). The locked corners pair temperature with
R so that they cancel; crossed, the bands spanned 1.71 to 3.68 GHz (SS, 0.665 V, -40 C, R and C x1.2) and
6.47 to 12.16 GHz (FF, 125 C, R and C x0.8), and f moved +0.33 %/C in lock (doc/notes/crossings-run.md,
run on the header before this change).

**Cause.** Two spreads that the band array (about x2.4) cannot hold together: the reference's T / R and the
passives' C, each of about x1.5 to x1.7 over the specified box.

**Fix (analog/dco_header.sp, analog/dco_bank.sp).**

- The reference is a V_gs-referenced self-biased source: I = V_gs(nm1) / Rr, nm1 an nmos_slvt of 48 fins
  in moderate inversion, a follower holding its V_gs across Rr, a one-device PMOS mirror (about 48 uA at
  tt). V_gs falls with temperature and rises with the slow process as the ring's swing does, so f at fixed
  codes barely moves with either. The start-up device and the off devices are the old ones.
- A three-bit range trim r0..r2 scales the current that charges vp's diode, and with it the base cell and
  (through the base-cell copy) the fine cells and the cascode's bias: 30 units always on and 84 switched
  as 8 r0 + 16 r1 + 33 r2 + 9 r0 r2 + 18 r1 r2 (two series switches make each product), so that the upper
  four levels are 2.1 times the lower four and the steps stay near 1.2 in current. Switches sit at the
  sinks' sources, sized to the same current a fin as the diode's own dummy switch.
- The bank's fixed capacitor falls from 280 to 170 fF, so that band 18 is the array's logarithmic centre
  and the slow corners reach 6 GHz with less current.

**Runs (scratch decks, not benches).** The DCO at band 18 and fine code 128, 25 ns from power-up with the
filter capacitors shrunk to 2 pF and bypassed so that the bias settles inside the run, one ngspice run a
point, period over 10 cycles at the end. Drift of f from -40 to 125 C:

| nm1, Rr | corner | trim 0 | trim 2 | trim 4 | trim 5 | trim 7 |
|---|---|---|---|---|---|---|
| 24 fins, 5 kohm (32-fin units, 280 fF) | TT / SS / FF, 0.665 and 0.735 V | +6.7 to +7.9 % | | | | -4.8 to -5.3 % |
| 24 fins, 4.5 kohm | TT 0.70 V | +16.7 % | | | | +0.2 % |
| 32 fins, 4.3 kohm | TT 0.70 V | +13.0 % | +7.8 % | +4.1 % | | -2.4 % |
| 48 fins, 4.0 kohm | TT 0.70 V | +7.5 % | +2.6 % | -0.8 % | | -6.8 % |
| 48 fins, 4.0 kohm | FF 0.735 V, R and C x0.8 | +6.9 % | +1.8 % | | | |
| 48 fins, 4.0 kohm | SS 0.665 V, R and C x1.2 | | | | -2.1 % | -5.6 % |

The ring's own drift at a fixed current grows as the current falls (its devices go deeper into weak
inversion), so the first design, with 20-fin units and the lower fixed capacitor, drifted +16.7 % at
trim 0; more fins on nm1 move every trim down by about the same amount. At tt, 4.5 kohm, f at band 18 over
the trims read 2.96 GHz (trim 0) to 7.90 GHz (trim 7), a range of 2.67.

**Open.** The drift row and the range and push rows at the crossings are measured by
signoff/crossings.toml in CI; the static supply sensitivity of the reference (0.5 to 0.7 /V at DC at the
slow corners, scratch) is removed above 4 kHz by the base filter, which the push row (1 to 100 MHz) reads.
