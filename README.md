# Conrill

Conrill is a fractional-N all-digital PLL (ADPLL) for a system on chip, designed in ASAP7 FinFETs
(predictive models, pre-layout) at 0.7 V ±5 % from −40 to 125 °C. It takes one 250 MHz reference and
delivers 4.0 to 6.0 GHz in 238 Hz steps into a clock-tree load, next to cores that dump switching current
into its supply. Every analog block is a hand-written SPICE subcircuit on the kit's transistors; the loop's
logic is synthesisable SystemVerilog, simulated with the transistors through ngspice's d_cosim.

This is the first cut (the whole loop in transistors at the typical corner). What is built, what each
requirement measured, and what is still open are below and in `signoff/pending`.

## Block diagram

```
REF_IN ─► ref_buf ─► ref ──────────────────┬──────────────────────────► ckl = ref inverted (logic clock)
                       │ start             │ gate, MMD release
                       ▼                   ▼
          tdc: front (sign) ─► gro1 ─► cnt1 ─┐        logic (rtl/, SystemVerilog)
                  ▲    resid ─► gro2 ────────┼──────► decode: y = ±(y1 + (1−z⁻¹)·y2)
                  │ stop                     │        φ = k̂·y − ε_acc(z⁻²) − φ_set
   div_rt ◄─ retime_ff ◄─ div_mmd ◄─ div_presc ◄──┤    pi: (Kp + Ki/(1−z⁻¹))·φ ─► fine
   (ckp, then DCO edge)      ▲ ratio  │ ckp        │    mash: N.f ─► ratio 15..26, ε_acc
                             │        └─► div_cnt ──────► lock (16-cycle mean of φ)
 band[4:0], fine[7:0] ─► dco: header (current cells) ─► ring (bank on its nodes) ─► tap ─┬─► divider
                                                                                        └─► out_buf (en) ─► CLK_OUT, 0.5 pF
```

| block | files | what it is |
|---|---|---|
| reference buffer | `analog/ref_buf.sp` | AC-coupled self-biased inverter and squarers |
| DCO | `analog/dco_header.sp`, `dco_ring.sp`, `dco_bank.sp`, `dco_tap.sp` (parent `dco.sp`) | three-inverter ring, five-bit switched-capacitor band bank, binary-weighted PMOS current-source header (8-bit fine word), tap buffer |
| divider | `analog/div_presc.sp`, `div_mmd.sp`, `retime_ff.sp`, `div_cnt.sp` (parent `div.sp`) | TSPC 2/3 prescaler, pulse-swallow multi-modulus counter 14 to 28 with aligned release, two-step retiming, ripple counter of the prescaler output for the band search |
| converter | `analog/tdc_front.sp`, `tdc_gro.sp`, `tdc_cnt.sp`, `tdc_resid.sp` (parent `tdc.sp`) | 1-1 MASH of five-stage gated rings, residue passed as a time interval, transistor edge counter, sign front |
| output buffer | `analog/out_buf.sp` | tapered inverters into 0.5 pF, enable retimed on the DCO clock |
| top | `analog/conrill_analog.sp` | wires the blocks |
| logic | `rtl/conrill_tdc_decode.sv`, `conrill_mash.sv`, `conrill_pi.sv`, `conrill_lock.sv`, `conrill_core.sv` | decode, MASH 1-1, PI filter with its latency, lock indicator |

## Results

RESULTS_TABLE

## Commands

Two commands, from a fresh clone, on a machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, the
ASAP7 kit under `$PDK_ROOT`, and `signoff`):

```
make setup loop     # the main job: installs the Python packages, then runs the whole transistor loop at tt
make setup test     # the tests: RTL unit tests, the behavioural loop, logic synthesis, then `signoff run`
```

`make test` ends with the whole sign-off run, `signoff run signoff/conrill.toml`, and prints
`signoff/pending`, the one list of what is not met or not built yet. `.ci/run` installs what it uses
and runs `make setup test`.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace: it runs every bench at every corner
(tt; ss_hot: SS, 0.665 V, 125 °C, R and C ×1.2; ff_cold: FF, 0.735 V, −40 °C, R and C ×0.8) and both wire
loads, judges each row of the specification (`signoff/conrill.limits.toml`, an exact copy of the locked
file) and the project's own rows (`signoff/conrill.toml`), and plants the project's faults. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list; it is not a sign-off.

## Layout of the repository

- `analog/`: the leaf cells, one subcircuit a file, and their parents.
- `benches/`: the benches (plain ngspice decks written by short Python drivers; `benches/lib/ngrun.py`
  runs them and refuses any run that did not finish cleanly); `benches/behav/` and `benches/cosim/` hold
  the behavioural models and the d_cosim wrapper used by benches (not product).
- `rtl/`: the logic. `tests/`: unit tests of the logic, the behavioural loop, the planted faults.
- `signoff/`: the configuration, the locked limits and the pending list.
- `docs/`: `conventions.md` (forms and interfaces), `review.md` (the review table: each finding and its
  test), `notes/` (each design failure with its cause and fix, and the measured cost of each bench).
