# Divider decks: no operating point, then a time step too small at start-up

**Seen.** The first divider deck (whole `div`, ideal 9.9 GHz clock, tt) stopped in ngspice with
"Transient op failed, timestep too small" and "The operating point could not be simulated successfully".
With `tran ... uic` and the supply at 0.7 V from t = 0 it stopped again ("Timestep too small; time =
1.33e-11 ... trouble with node xdiv.xpresc.p1").

**Cause.** The divider is mostly TSPC flip-flops: their storage nodes float while the clock is low, so the
DC operating point has no unique solution. Under `uic` every node starts at 0 V while vdd steps to 0.7 V
in no time, and the first few picoseconds of charge sharing through the stacked PMOS of the prescaler's
stage 1 drove the step down to 4e-24 s.

**Fix.** Every divider deck starts with `uic` from a supply ramped from 0 to vdd in 100 ps
(`vdd vdd 0 pwl(0 0 100p {vdd})`): a power-up. The bench judges nothing before the MMD has been held and
released (6 ns), and div_cnt only by differences of readings, so the power-up state does not enter any
figure. Seen in scratch runs at tt, then in every bench run since.
