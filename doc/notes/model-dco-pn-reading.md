# Model bench: the DCO's thermal noise read at 1 GHz missed the bias reference by 12 dB

**Seen.** The model bench gave the free-running DCO −77.1 dBc/Hz at 1 MHz (tt, wire = 1, band 29, code 128;
doc/notes/model-measure-dco-flicker.md). Read again at each offset, the same oscillator gives −66.0 dBc/Hz.

**Cause.** `dco_pn` took the density that is not 1/f ("white") at one frequency, the grid's last point at or
below 1 GHz, and used it at every offset from 10 kHz to 100 MHz. The header's bias reference (the beta
multiplier, its mirrors and Rr) has a large thermal density that its bias nodes roll off above about 30
MHz. The cycle's mean thermal density at u was flat at 1.33e-14 from 10 kHz to 10 MHz, 1.15e-14 at 31.6
MHz, 5.17e-15 at 100 MHz and 1.28e-16 at 1 GHz: below 10 MHz it is 104 times the 1 GHz value. The
1 GHz read also fell on 562 MHz, because the dec 4 grid's 1 GHz point is stored as 1.000000000000002e9.

**Fix.** `dco_pn_read` reads each device's density at each offset, on straight lines in log-log
between the run's points. The noise deck now runs 10 points a decade, where it ran 4. Each device's
thermal part (its total `onoise_<dev>` squared, less its `_1overf` part squared) is averaged over the 16
phases in power. Its 1/f part is taken coherent over the cycle, as before: the mean of the amplitudes,
squared. L(Δf) = f0² (c_th(Δf) + c_1/f(Δf)) / Δf², with c = S/2. The parts that the raw file repeats
(`_id`, `_igd`, `_igs`) and a resistor's `_thermal` are never summed: the device totals must add up to
`onoise_spectrum`, or the bench stops.

The devices are split into six groups: bias reference, filter, base cell, cascode, ring, and fine cells.
Every device under `xring`, `xbank` or `xtap` is in the ring group. A header device takes its group from
the ruled section title it stands under in `analog/dco_header.sp`. The bench stops on a header section
that it does not know, on a noisy device in no group, and on a group with no device. It also stops on a
noise file with no frequency column, with a negative or non-finite density, or with too few points.
The frequencies must span 10 kHz to 100 MHz, with no step over 0.5 decade between the offsets. The
model bench prints `dco_pn_1mhz_dbc`, L at 1 MHz moved to 6 GHz, and the split at 1 MHz in a comment
line. `tests/test_model_dco_pn.py` checks each of these against hand-computed answers on synthetic raw
files.

**Split on today's header.** The header on commit 11ea32f has no `base filter` section yet: Rf and Cf
stand under `base cell`. Its filter group is therefore empty. Two runs were made on the working tree of
2026-12-21 (commit 11ea32f with this change), one after the other in `build/model_measure/tt_wire_1/`.

- 11:27: `python3 benches/model_measure.py tt 1 --blocks` with `--sections=` pointing to a scratch copy
  of the header. In that copy, Rf and Cf stand under a `*---- base filter ----` title and the base cell's
  title follows them. The netlist was unchanged, and the titles are comments.
- 11:31: the same command without `--sections` printed `bench error: no noisy device in group(s) filter`
  and exited with 2.

The scratch-copy run gave f0 = 5.974 GHz and −66.0 dBc/Hz at 1 MHz (−65.95 from 6 GHz). The table below
gives its values by source.

| Group | L at 1 MHz, dBc/Hz | Share at 1 MHz: thermal, 1/f |
|---|---|---|
| bias reference | −66.3 | 88.7 %, 5.0 % |
| filter (Rf) | −79.4 | 4.6 %, 0 |
| cascode | −85.0 | 1.0 %, 0.3 % |
| base cell | −92.9 | 0.19 %, 0.02 % |
| ring | −93.5 | 0.17 %, 0.004 % |
| fine cells | −97.4 | 0.07 %, 0.002 % |
| total | −66.0 | 94.6 %, 5.4 % |

The bias reference's largest parts are Rr's thermal noise (30.2 %), the replica pair nr1a (21.1 % thermal,
1.8 % 1/f) and nr1b (8.5 %, 1.6 %), and the NMOS diode nn1 (15.4 %, 0.7 %). After them come the mirror leg
nr2a (5.7 %, 0.5 %) and the 8x device nn2 (5.6 %). Over the offsets, the total is −18.0 dBc/Hz at
10 kHz, −44.3 at 100 kHz, −86.3 at 10 MHz and −110.4 at 100 MHz. The same raw files, re-read offline by
the old rule with the white density taken at the 1 GHz point, give −78.0 at 1 MHz. The DCO's noise is
therefore the thermal noise of its reference, passed by the header's gate network up to about 30 MHz. It
is not mainly the flicker that the earlier note found. The cure is the one that note names: a filter on the cell gates that reaches
well below 1 MHz, now being drawn in `analog/dco_header.sp`.
