# ref_buf: delay push of the first cut near the limit

**Seen.** The first cut of ref_buf (coupling 100 fF, self-bias resistor 200 kohm, LVT stages 1 and 2 of
16 and 4 fins) gave `ref_push_ps_per_mv = 0.184` for the 0.3 Vpp sine in at tt (bench `bufs`,
`signoff sim signoff/conrill.toml bufs --corner tt --at wire=1`), against a budget of 0.3 ps/mV; the
square in gave 0.031.

**Cause.** Measured stage by stage on a scratch deck (two copies at vdd - 10 mV and + 10 mV, crossings of
each internal node against the source's), two parts:
- the coupling network led the source by about 80 ps (7 degrees) at 250 MHz: the bias resistor returns
  the inverting output, so node a sees R/(1+A) (Miller) and the coupling corner sits near 40 MHz, not
  8 MHz; the lead follows the gain A, which moves with vdd: 0.06 to 0.07 ps/mV;
- stage 1, an LVT inverter biased at its trip point (near 0.33 V, subthreshold for LVT), has a delay of
  gm over its own drain load, and its gm moves exponentially with the trip point, hence with vdd:
  0.09 ps/mV on the rising input edge.

**Fix.** Bias resistor 1 Mohm (the lead falls to about 1.5 degrees, 17 ps: 0.006 to 0.012 ps/mV), and SLVT stages 1 and 2
(nearer strong inversion at mid-rail, so gm moves less with vdd: 0.02 ps/mV from stage 1). Stage 2 keeps
the same flavour and ratio as stage 1 so that its trip point still follows stage 1's output bias. Then
stage 1 went to 32 fins for noise (see the cell's comments). The scratch deck's total: 0.037 (rising)
and 0.046 ps/mV (falling) at tt, 0.052 / 0.044 at ss_hot, 0.016 / 0.055 at ff_cold, sine in.
