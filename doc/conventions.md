# Conrill design conventions

How the blocks, benches and logic of Conrill are written, so that they plug into one another and into
`signoff`. The requirements are the specification's; the plan is the architecture document; this page
only fixes the project's own forms and the interfaces between blocks.

## Leaf cells (`analog/`)

- One hand-written SPICE subcircuit a file, `analog/<cell>.sp`, the file named as the subcircuit. A short
  header says what the cell does, its ports and the budget it answers to.
- Devices start with `N` (BSIM-CMG through OSDI): `Nname d g s b <type> l=<L> nfin=<n>`, types `nmos_lvt`,
  `pmos_lvt`, `nmos_rvt`, `pmos_rvt`, `nmos_slvt`, `pmos_slvt`. Minimum length is 20 nm. Every device carries
  a short comment saying why it has its size.
- Every local net (any net of the cell that is not a port) carries `C<n> <net> vss '0.15f*wire'`.
- Ideal parts are written `R<n> a b '<value>*rscale'` and `C<n> a b '<value>*cscale'`.
- No models, `.param vdd`, temperature, `.option` or `.include` of the kit in a cell: signoff supplies them.
- Leaves only hold devices (and ideal R and C). Parents (`analog/dco.sp`, `div.sp`, `tdc.sp`,
  `conrill_analog.sp`) `.include` their leaves, only wire them, and carry `C... '1f*wire'` on each net
  between two blocks. Parents are never listed as cells in `signoff/conrill.toml`.
- Supply ports are `vdd vss`; logic levels are full swing (0 to vdd). Digital buses are spread as separate
  ports, bit 0 first (`b0 b1 b2 b3 b4`).

## Interfaces between blocks (top level, `analog/conrill_analog.sp`)

| block (parent file) | ports, in order | meaning |
|---|---|---|
| `ref_buf` | `in out vdd vss` | `out` = `ref`, the 250 MHz square clock |
| `dco` (`dco.sp`) | `en b0..b4 f0..f7 ckv vdd vss` | `ckv` full-swing DCO clock. band code up = frequency up, fine code up = frequency up |
| `div` (`div.sp`) | `ckv ref r0..r4 mmd_rst cnt_en div_rt q0..q9 vdd vss` | divides ckv by r (14 to 28); `mmd_rst` high holds the MMD, released on the first DCO edge after ref; `div_rt` retimed divider edge; `q` = div_cnt of ckp, counting while the ref-retimed `cnt_en` is high, frozen otherwise |
| `tdc` (`tdc.sp`) | `ref div_rt cal sgn c1_0..c1_5 p1_0..p1_4 p2_0..p2_4 vdd vss` | start = ref, stop = div_rt; `sgn` = 1 when div_rt came first; `c1` free-running ring-1 period count (mod 64), `p1`, `p2` the rings' five state bits; the front times its own reset from ref (no ckl) and stage 2 needs no counter; decoded by `rtl/conrill_tdc_decode.sv` (raw = {p2, 4'b0, p1, c1, sgn}) |
| `out_buf` | `in en out vdd vss` | `en` retimed on the DCO clock inside; drives 0.5 pF |

Leaf ports that differ from the architecture's table, and why (each in its note): `dco_header vdd vv en
f0..f7 vss` and `dco_bank n1 n2 n3 b0..b4 vdd vss` (doc/notes/dco-ports.md); `div_mmd in ckv ref r0..r4 rst
mc out vdd vss` and `div_cnt ckp ref en q0..q9 vdd vss` (doc/notes/div-design.md); `tdc_cnt ck p0 q0..q5`
(no reset: the count runs free).

`ckl` (the logic clock) is `ref` inverted. The logic registers the TDC words on ckl, the fine word on the next
ref rising edge, and the divider ratio on ckl (it shapes divider edge k+2).

## Benches (`benches/`)

- Plain ngspice decks. A bench with several runs, or with a sweep that ngspice can't express, is a command
  bench: a short Python script that writes plain decks into `$SIGNOFF_DIR`, starting with
  `.include $SIGNOFF_HEADER` and `.include $SIGNOFF_NETLIST`, then `.include`s the parent files it needs
  by absolute path (a command starts in the project's root), runs them through
  `benches/lib/ngrun.py`, and prints figures.
- Every figure is printed as `name = number`, in the unit its name ends with (`_ghz`, `_ps`, `_mw`,
  `_pct`, `_ns`, `_db_per_dec`, `s_per_v`). A bench prints only what it measured; a failed measure, an
  ngspice error or a missing figure stops it with a message on stderr and a non-zero exit.
- Every bench prints its cost: `devices`, `newton_iters` and `device_evals_m` (review R11).
- Parameters `vdd`, `rscale`, `cscale`, `wire` and the temperature come from signoff; the deck never sets
  them. `wire` must appear in each deck (signoff refuses a deck that never uses `{wire}`): the 1 fF nets
  between blocks in the parents do that.
- Transient settings: `.option method=trap`, one thread, maximum step ≤ 1/50 of the fastest period for
  frequency, ≤ 1/200 for jitter; ASAP7 may need steps of 1 ps or less.
- Mismatch: each device's `delvtrand` drawn from N(0, 15 mV/√nfin) with a named seed (python
  `random.Random(seed)`), set per flattened instance; two named draws in CI.
- While designing: `signoff sim signoff/conrill.toml BENCH --corner tt --at wire=1`.

## Logic (`rtl/`)

Synthesisable SystemVerilog, one module a file, `timescale 1ps/1fs`. In transistor decks it runs through
ngspice's `d_cosim` with Icarus (`simulation="ivlng"`), through a wrapper with one input vector and one
output vector. Benches' behavioural models (not product) live under `benches/behav/`.
