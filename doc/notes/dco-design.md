# DCO: first cut (header, ring, bank, tap)

What was built, why it has its sizes, and what was measured; the runs are named with their figures.

## Interface
`dco en b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss` (analog/dco.sp, unchanged). en high = running;
en low = no current (cell gates to vdd, reference off, vv pulled to vss). Band code b[4:0] up = frequency
up (a bank unit is switched in while its bit is low); fine code f[7:0] up = frequency up (current cells
steered into the ring). ckv = full-swing clock, in phase with ring node n1, from the tap (2 stages). Codes
are static logic levels (0 / vdd); a fine-code change settles in well under 1 ns (ring supply), the bias
sees almost nothing of it (steered cells). Leaves: `dco_header vdd vv en f0..f7 vss`,
`dco_ring vv n1 n2 n3 vss`, `dco_bank n1 n2 n3 b0..b4 vdd vss`, `dco_tap n1 out vdd vss`
(doc/notes/dco-ports.md: two ports beyond the architecture's table).

## Design
- Ring: three pmos/nmos_slvt inverters of 960 fins, current-fed, vv about 0.29 V at every corner. At a
  fixed current f = I/(3 C vv) and vv hardly depends on C, so f goes as 1/C and K_DCO as f.
- Header: a weak-inversion beta-multiplier (8:1 nmos_lvt pair, 1.75 kohm) sets about 36 uA; its PMOS
  diode is a replica of the cells (two-high pmos_slvt, l = 40 nm); cell gates and the cascode gate are
  held to vdd by 250 fF each. Base cell 1300 fins (two-high) under a 2600-fin cascode; fine cells bit k =
  2^k LSB, LSB about 0.9 uA (bit 0 a four-high single fin), steered between vv and vss. Ring current
  about 2.6 mA at code 128, nearly the same at every corner (doc/notes/dco-bias-spread.md).
- Bank: 280 fF fixed plus 31 x 12 fF binary units a node (ideal, *cscale), nmos_lvt switches of 24 fins a
  unit; bit inverters inside the bank.
- Tap: 40 fF coupling into a self-biased 24-fin inverter (20 kohm), then a 48-fin inverter.

## Measured (signoff sim, schematic, final design, power-up decks)
`signoff sim signoff/conrill.toml dco --corner C --at wire=W`:

| corner, wire | fmin GHz | fmax GHz | overlap % | lsb MHz | dnl LSB | kdco MHz/LSB | power mW | tap ps | M evals |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 3.206 | 6.542 | 60.9..76.5 | 1.664 | 0.36 | 1.793 | 1.855 | 8.9 | 26.8 |
| ss_hot, 1 | 3.030 | 6.268 | 53.8..70.6 | 1.433 | 0.28 | 1.579 | 1.949 | 12.6 | 25.5 |
| ff_cold, 1 | 3.713 | 7.289 | 69.0..79.9 | 1.783 | 0.48 | 1.922 | 1.953 | 5.5 | 28.2 |
| ss_hot, 2 | 3.026 | 6.246 | 54.5..71.0 | 1.427 | 0.24 | 1.574 | 1.951 | 13.1 | 25.4 |
| ff_cold, 2 | 3.706 | 7.255 | 68.3..81.2 | 1.773 | 0.73 | 1.918 | 1.956 | 5.9 | 28.2 |

dnl is nominal; at ff_cold the worst step is the MSB carry (127 -> 128, 0.27 LSB at wire = 2): bit 7 runs
short of 128 LSB there. `supply` (wire = 1): see doc/notes/dco-supply-push.md. Plot:
doc/plots/dco_tuning.png (benches/plot_dco.py on the tt, ss_hot and ff_cold wire = 1 runs above).

## Not done in this first cut
- Mismatch draws: dnl_lsb is nominal only.
- Phase noise (-86 dBc/Hz at 1 MHz) is not measured here (model bench); the ring's swing is small
  (0.29 V) and its current 2.6 mA, so its noise must be checked there.
- Enable edge: power-up (vdd and en together from 0 V) is run by every bench; en rising on a running
  supply was not simulated on its own.
- Temperature tracking after lock (R10) is left to band re-centring in the logic: the fine range is
  about 6 to 7.5 % of f.

## Second cut of the header's fine cells
The binary fine cells above were replaced by three unary units of 64 LSB over six binary cells, each a
degenerated pmos_lvt source on its own replica bias, to meet the DNL over mismatch draws; the base cell,
its cascode and the reference are unchanged. The design, its scaling and the failures met are in
doc/notes/dco-header-unary.md, the draws in doc/notes/dco-dnl-mismatch.md. The table above is the first
cut's.
