# DCO decks with the bias filters: starting state, time-step stops, the detail read

**Starting state.** The filters settle in 10 to 30 us, and a deck that precharged them itself would spend
500 ns of ring oscillation doing it. Decks therefore start with the filters released and settled, the state
the band search leaves: rel is held high and `.ic` puts vb and vc at minus their released source-gate
voltages at t = 0, while vdd is still 0 V, so that Cfl and Ccf hold them through the power-up ramp
(benches/lib/dcobias.py). The levels come from an operating point of the header alone; a transient of the
header alone with the deck's own power-up measured that the starting reference pulls each capacitor by
0.14 to 0.15 mV (vb) and up to 2.2 mV (vc) before it runs, and the starting charge is corrected by that
shift once. A full DCO deck at tt then held vdd - vb at 0.323212 V to within 1 uV from 5 to 59 ns. The
dnl bench applies its draw's alter lines to the header-alone runs too, so each draw starts at its own
levels. The product's bypass and precharge are checked apart, on the header alone (`precharge`).

**Time-step stops.** Transients of the header alone from power-up stopped on ngspice's time step at node
enb (the enable inverter) at ff_cold: with a 20 ps largest step on a 100 ps ramp, and in the 512 ns
precharge check with 0.5, 0.2 and 0.1 ns steps and with en after vdd. The start transient runs at a 10 ps
step (25 ns); the precharge check starts powered, from an operating point with both capacitors held
discharged (vb and vc at vdd), and runs at a 0.5 ns step. It leaves out the reference's own start (about
15 ns at ss_hot), against the 512 ns it checks.

**Operating point.** gmin stepping met a singular matrix at ss_hot on the idle decode's nodes, and source
stepping failed at ff_cold. A 1 Tohm shunt on every node gave clean operating points at all three corners
and vdd -+ 5 mV with nominal devices, but under two of the dnl bench's draws at ff_cold (draw501, wire = 1;
draw603, wire = 2) gmin and source stepping both failed (rehearsal of commit 61d5781). A 10 Gohm shunt
converges there; it moves the released level of vb by about 30 uV (0.03 % of f), which the decks, having
no shunt, then carry as a fixed offset that drifts over Rfl Cfl.

**The dco bench's detail read.** With the filtered header, dnl_lsb read 3.64, 1.12 (tt) and 1.67 LSB
(ss_hot) in three runs. In each, one code's first edge after its code step came 2.9 to 8.3 ps early while
its other 16 edges lay on their line within 0.2 ps; the first header's runs showed at most 0.1 ps there.
The node voltages of the header (vn, vb, vc, vf, vg, vp) stayed within microvolts over the segments, and
a weaker rel inverter (2 fins) made the scatter of the 1-LSB steps twice as large in scratch runs, so the
run-to-run spread points at the time-step sequence rather than the bias. The detail read now fits the
last 16 of its 17 edges: from the same runs, 0.29 LSB at tt and 0.18 LSB at ss_hot. The dnl bench, which
reads 0.6 to 1.5 ns after each step at 100 time points a period, was not changed.
