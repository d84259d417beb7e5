# Phase-domain model: equations, assumptions and first figures

## 1 Design

The model (`model/`) computes the rows that the specification gives to the model: bandwidth, peaking,
integrated jitter, the worst fractional spur and the supply-ripple deviation, for every channel of the
architecture's set. It takes one parameter dict (the block measurements at one corner and wire load) and
nothing else. The bench `model` (`benches/model_bench.py`) measures the blocks through `benches/model_measure.py`,
checks the dict (`model/params.py`), runs the model (`model/rows.py`) and prints one value for each channel.
Lock time comes from the logic's own run under cocotb (`lock_time_us` in `benches/logic.py`); while that
function is not in place the bench prints no `lock_us` and says so on stderr, so the lock_time row fails.

| file | what it holds |
|---|---|
| `params.py` | reading and checking the parameter dict |
| `channels.py` | channel set, band and fine word after the band search, K_DCO there |
| `loop.py` | L(z) with the logic's latency, H, E, bandwidth, peaking, worst pick |
| `noise.py` | every source's density, its transfer, integrated jitter |
| `spur.py` | the per-cycle loop with the MASH, the converter and the fine word |
| `supply.py` | the supply-ripple sweep |
| `temp_ramp.py` | the temperature ramp after lock (outside CI) |
| `plots.py` | phase noise by source, the DCO's own phase noise by source, supply-ripple plots |

## 2 Loop

The loop follows the logic as it stands (logic's note on loop gains): a = Kp·Kd = 0.16, b = Ki·Kd = 0.0048,
the fine word registered 0.9 reference cycles after its divider edge:

    L(z) = (Kp + Ki/(1 − z⁻¹)) · K_DCO/f_ref · (0.1 z⁻¹ + 0.9 z⁻²) / (1 − z⁻¹)

Kp and Ki are normalised by the K_DCO that the logic measures (the secant of the tuning curve over the lock
code ±64 codes) and rounded to their Q8.8 registers; the loop then runs on the local slope of the curve at
the lock code. Bandwidth is the highest half-power crossing of H = L/(1+L). The bandwidth row prints, for
each channel, the worst of nine cases (K_DCO measured −1, 0, +1 % off, k̂ −1, 0, +1 % off), that is the
value with the least margin to 5 and 15 MHz; peaking prints the largest of the nine.

(Superseded for the loop with the fine word on ckl rising: the model now reads d, Kp·g_dco·k̂ and Ki on
the logic itself, doc/notes/model-latency-from-rtl.md; the nine cases remain only for `--no-lock`.)

## 3 Noise and jitter

Every source is turned into an output time-jitter density and integrated from 10 kHz to 100 MHz. The
sources are taken as uncorrelated.

The table below lists the sources and how each reaches the output.

| source | density | to the output |
|---|---|---|
| DCO | measured free-running L(f), same time jitter at every channel | E = 1/(1+L) |
| converter | step²/12·\|1 − z⁻¹\|⁴ plus white thermal noise, split at the bandwidth | H |
| fine quantisation | uniform rounding of the fine word each cycle, integrated by the DCO | E |
| MASH residue | k̂ error × ε_acc·T_DCO plus the converter's error at 400 ps + ε_acc·T_DCO | H |
| reference | assumed: −150 dBc/Hz floor, −135 dBc/Hz at 10 kHz | H |
| ref_buf, retime_ff | measured L(f) at their own clock (f_ref unless the dict gives one) | H |
| out_buf | measured L(f) at its clock (the channel's unless the dict gives one) | none |

The reference's spectrum is an assumption of the architecture, not a measurement. Reference-side noise above
f_ref/2 is not folded into the band. The converter's quantisation is that of an ideal MASH 1-1 at the
measured step; the transistor converter does not reach it yet (converter's notes).

## 4 Fractional spur

The spur row runs the loop cycle by cycle for 4,096 settling and 65,536 analysed reference cycles at every
channel of the spur set (the channel set with fractions 2⁻¹⁰ and ½ + 2⁻⁸ added on N_int = 20). The MASH
is bit-exact to `rtl/conrill_mash.sv` (tested against it in Icarus). The converter is a MASH 1-1 of two
gated rings that hold their phase between windows, with its thermal noise and its error against interval
applied; the DCO carries its white frequency noise (from its phase noise at 10 MHz, taken as −20 dB/dec
there). φ = k̂·y − ε_acc − φ_set with ε_acc in the logic's Q.16 rounding, and the PI and fine word as in
`rtl/conrill_pi.sv` (rounded, clamped). The LMS is not run: k̂ is held 1 % high and 1 % low (its residual
after convergence), and the worse of the two is printed. The level is that of the largest line in the DCO
phase sampled at the reference edges (Blackman-Harris window, power of the main lobe), read as β/2 for a
phase modulation β. Noise alone shows as lines near −55 dBc, so a figure there is an upper bound.

The converter's error against interval is applied as the least-squares cubic through the measured points.
The bench gives those points from a smooth fit to chains of stage-1 reads, in which the held ring's
quantisation telescopes (doc/notes/model-tdc-err-curve.md): quantisation is already in the model's
quantiser and is kept out of the curve.

## 5 Supply ripple

For 5 mV of ripple from 1 to 100 MHz the deviation is the DCO's push, integrated and high-passed by E,
plus the delay pushes through H (a later ref_buf edge delays the output, a longer converter reading or a
later div_rt advances it) and out_buf's push directly. The push's phase against the delays' is not
measured, so the two parts add in magnitude. The row prints the peak over the sweep and over k̂ ±1 %.

## 6 Figures

The model bench ran once at tt, wire 1 through `signoff sim signoff/conrill.toml model --corner tt --at
wire=1` with the bench entry `model` (working tree of 2026-12-20 17:07, seed 1). It measured the blocks
(338 devices, 387,659 Newton iterations, 58.0 M device evaluations, within the architecture's 60 M) and
printed the figures below. Its parameter dict is kept as `tests/cases/model_params_tt_measured.json`.
No lock_us was printed: the logic's lock-time run is not in place.

The table below gives that run's figures for each channel of the set.

| N | bw MHz | peaking dB | jitter ps | supply ps | spur dBc |
|---|---|---|---|---|---|
| 16.0 | 10.343 | 1.168 | 2.09 | 33.9 | −50.4 |
| 16 + 2⁻⁶ | 10.343 | 1.168 | 2.19 | 33.9 | −39.0 |
| 20.5 + 2⁻⁶ | 10.343 | 1.167 | 2.11 | 33.9 | −50.1 |
| 23.75 | 10.340 | 1.166 | 2.10 | 33.9 | −47.5 |
| 24 − 2⁻⁶ | 10.343 | 1.168 | 2.11 | 33.9 | −44.9 |
| 24.0 | 10.343 | 1.169 | 2.09 | 33.9 | −47.9 |
| 20 + 2⁻¹⁰ | | | | | −43.5 |
| 20.5 + 2⁻⁸ | | | | | −50.0 |

Jitter by source at N = 23.75 (ps rms): DCO 1.93, converter 0.02 in band and 0.46 out of band, fine
quantisation 0.63, MASH residue 0.16, reference 0.12, ref_buf 0.17, retime_ff and out_buf below 0.01. The
DCO's measured phase noise, −77 dBc/Hz at 1 MHz from 5.99 GHz, is 9 dB above the architecture's −86, and
its term is above the jitter table's 1.5 ps; the total still meets the 4 ps row and the 3 ps stretch. The
supply deviation meets the 60 ps row and misses the 30 ps stretch (the DCO's push gives 29 ps of it).
Plots: `doc/plots/phase_noise_tt.png` and `doc/plots/supply_ripple_tt.png`, from
`python3 -m model.plots tests/cases/model_params_tt_measured.json "..."`. The same command draws
`doc/plots/dco_pn_by_source_tt.png` from a parameter file that holds the DCO's split (`dco_pn.by_source`,
doc/notes/model-dco-pn-reading.md), and stops without it.

The test dict (`tests/cases/model_params_tt.json`, written by its generator beside it) is built from
recorded figures and placeholders, each value's source named in the file. With it
(`python3 benches/model_bench.py --params tests/cases/model_params_tt.json`, a development mode that measures
nothing, same working tree) the bench printed bandwidth 10.34 MHz, peaking 1.17 dB, jitter 1.23 ps and
supply deviation 34.2 ps on every channel, and spurs from −55.3 to −38.3 dBc (the worst at 20 + 2⁻¹⁰).

## 7 Not modelled

The LMS's own convergence (a fixed residual stands in), acquisition and the band search (the logic's run),
the band hop's phase transient in the temperature ramp, aliasing of reference-side noise above f_ref/2, and
the DCO's flicker noise in the spur run.
