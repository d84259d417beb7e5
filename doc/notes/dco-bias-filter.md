# DCO header: the bias reference's noise, and the filters that remove it

**Seen.** Read at each offset (doc/notes/model-dco-pn-reading.md), the header of commit 11ea32f gave
L(1 MHz) = -66 dBc/Hz at tt, wire = 1, and the loop's jitter about 10 ps against 4 ps. The split of the
same `.noise` runs at 1 MHz (`python3 benches/model_measure.py tt 1 --blocks`): bias reference -65.0
(Rr, nr1a, nn1 most), the 1 kohm between vr and vb -79.5, cascode bias -85.0, ring -93.6, base cell
-93.0, fine cells -96.3 dBc/Hz. The reference's thermal noise reached the ring through three gates: the
base cell's (vb), the cascode's (vc, through nn3 from vn) and the fine cells' (vf, through nn4 from vn).

**Fix.** Each path is filtered or fed from a filtered node (analog/dco_header.sp):

- vb: Rfl = 200 kohm from a bias replica vp, Cfl = 200 pF to vdd, corner 4 kHz. The resistor's own noise
  above the corner is 4kT/(Rfl (2 pi f Cfl)^2): at 50 pF it read -92.1 dBc/Hz at 1 MHz at tt; at 100 pF it
  was still a quarter of the DCO's noise at ff_cold, wire = 2, where the total read -85.99 dBc/Hz (the
  rehearsal of commit 47369d8). Cfl goes to vdd, so vb rides on vdd's ripple and the base cell's V_sg
  holds.
- vp is a 32x copy of the reference's vr branch behind its own copy of vn (doc/notes/dco-bias-replica-push.md),
  so Cfl never loads vr and charges within 512 ns through the bypass switch (a 16x copy left 164 uV at
  ss_hot with 200 pF).
- vc: Rcf = 500 kohm, Ccf = 20 pF (16 kHz) behind the cascode's diode, whose current is 4x the first
  cut's for a quicker precharge. Without it the reference's noise through nn3 read -77 dBc/Hz and the
  diode's own -85 (first filtered run, tt).
- vf: the fine replica's current comes from a 20-cell copy of the base cell on vb, mirrored by its own
  NMOS diode, instead of from vn; through nn4 the reference read -90 dBc/Hz at 1 MHz after the two other
  paths were filtered.
- A bypass switch across each resistor, closed while rel is low, lets the logic precharge both
  capacitors during the band search (rtl/conrill_seq.sv, dco_rel) and release them at its end.

**Result.** Clean-clone rehearsal of `.ci/run` on commit 61d5781 (model bench, L at 1 MHz from 6 GHz):
-88.23 / -88.09 dBc/Hz at tt, -88.80 / -88.84 at ss_hot, -86.42 / -86.90 at ff_cold (wire = 1 / 2), against
the architecture's -86 (row `dco_pn`). On the final commit (`signoff sim`, clean clone) ff_cold read -87.01 and
-87.34: the filters' start levels in the kick deck moved by about 30 uV between the two, and the reading
moved by up to 0.6 dB with them, which is its spread. At tt, wire = 1 the split is ring -93.2, base cell -92.6, fine bias and
cells -93.8, filter -97.5, cascode -102.6, bias reference -110.2 dBc/Hz: the ring's and the base cell's own
device noise is now the floor, and the filters' resistors sit 4 to 9 dB under it. The loop's jitter is 1.01
to 1.27 ps over the points, the DCO's share 0.77 ps at tt (`doc/plots/dco_pn_by_source_tt.png`,
`phase_noise_tt.png`). The supply push fell to 0.02 to 0.11 /V (dco_push), and supply_ripple to 8.7 to
16.9 ps, because both filtered gates now ride on vdd through their capacitors.

**Cost of the fix.** Cfl and Ccf, about 0.022 mm2 of gate oxide; 1.15 mA for the replica and 0.11 mA
more in the cascode bias; a step of -0.14 to -0.64 % in the header's current at the release
(doc/notes/dco-bias-filter-leakage.md).
