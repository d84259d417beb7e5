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

**Split on the redrawn header.** The header that landed on main in commit a01e57c filters the base cell's gate
at 16 kHz (Rfl 200 kΩ, Cfl 50 pF) behind a replica of the reference. `python3 benches/model_measure.py
tt 1 --blocks` was run on this branch after merging main at 4ff7d72 (2026-12-21 11:51 to 11:54, run folder
`build/model_measure/tt_wire_1/`). It gave band 29 and f0 = 5.959 GHz. L at 1 MHz was −75.8 dBc/Hz
(−75.73 from 6 GHz). Over the offsets, L was −16.4 dBc/Hz at 10 kHz, −49.7 at 100 kHz, −96.3 at 10 MHz
and −118.0 at 100 MHz. The table below gives the split at 1 MHz by source.

| Group | L at 1 MHz, dBc/Hz | Share at 1 MHz: thermal, 1/f |
|---|---|---|
| bias reference | −76.7 | 75.6 %, 4.7 % |
| cascode | −84.7 | 9.8 %, 3.1 % |
| filter (Rfl, switches) | −92.1 | 2.3 %, 0 |
| base cell | −92.8 | 1.9 %, 0.2 % |
| ring | −93.4 | 1.7 %, 0.04 % |
| fine cells | −97.1 | 0.7 %, 0.02 % |
| total | −75.8 | 92.0 %, 8.0 % |

The largest single parts are the reference's NMOS diode nn1 (28.8 % thermal, 1.4 % 1/f), Rr (14.8 %),
the mirror leg nr2a (10.7 %, 0.9 %) and the replica nr1a (10.4 %, 0.9 %). After them come the cascode
bias's nn3 (6.9 %, 0.4 %) and npc (2.9 %, 2.7 %). The split names the device that makes the noise, not
the path it takes. The header's comment puts the filter's cut of the reference's path through vb at
36 dB at 1 MHz. vn still sets the cascode bias (nn3) and the fine bias (nn4) with no filter; which of
these paths carries the reference's share was not measured. At 10 and 30 kHz the filter's own Rfl leads
(−17.6 and −32.3 dBc/Hz).

`signoff sim signoff/conrill.toml model --corner tt --at wire=1` on the same tree (2026-12-21 11:55 to
12:01) printed `dco_pn_1mhz_dbc = -75.7265`, and the same split to 0.1 dB. Its jitter_ps was 3.264 to
3.281 ps, with the DCO's term at 3.21 ps at N = 23.75. The row dco_pn (at most −86) and the 3 ps jitter
stretch were missed; jitter (at most 4 ps) was met.

Read by the old rule, with the white density taken at 1 GHz, the same raw files give −84.5 dBc/Hz at
1 MHz. The thermal density at u is 16.8 times its 1 GHz value at 1 MHz, and 1,266 times at 10 kHz. The
one-frequency read would have shown the redrawn header 1.5 dB short of the architecture's −86. Read at
each offset, it is 10 dB above that figure.

**The header of commit 11ea32f.** That header has no `base filter` section: Rf and Cf stand under
`base cell`. Two earlier runs were made with it, in the same run folder, on the working tree of
2026-12-21 (commit 11ea32f with this change).

- 11:27: `python3 benches/model_measure.py tt 1 --blocks` with `--sections=` pointing to a scratch copy
  of the header. In that copy, Rf and Cf stand under a `*---- base filter ----` title and the base cell's
  title follows them. The netlist was unchanged, and the titles are comments.
- 11:31: the same command without `--sections` printed `bench error: no noisy device in group(s) filter`
  and exited with 2.

The scratch-copy run gave f0 = 5.974 GHz and −66.0 dBc/Hz at 1 MHz (−65.95 from 6 GHz). The bias
reference made −66.3 dBc/Hz of it (88.7 % thermal, 5.0 % 1/f), Rf −79.4 and the cascode bias −85.0. The
ring was −93.5, the base cell −92.9 and the fine cells −97.4. Rr's thermal noise alone was 30.2 %, with
nr1a at 22.9 % and nn1 at 16.1 %. The same raw files read by the old rule give −78.0 at 1 MHz. The noise
was thermal noise of the reference, passed by the 640 MHz Rf-Cf filter. It was not mainly flicker, which
is what the earlier note found (doc/notes/model-measure-dco-flicker.md).
