# DCO header: the bias loop's start-up device stayed on

**Seen.** First run of the header with the ring (scratch deck, tt, fine code 128): 5.9 mA of ring current
against about 2.3 mA planned, vv 0.48 V, and the start-up node vx at 0.54 V while the reference ran.

**Cause.** The start-up sense device (nmos_lvt, 2 fins at its 0.26 V gate) was weaker than its pull-up, so
vx stayed high, and the start-up device kept pulling the replica's gate down on top of the reference
current: the cells mirrored the sum.

**Fix.** The sense device is nmos_slvt with 4 fins; vx now sits at 0.04 to 0.13 V (ss_hot to ff_cold),
where the rvt start-up device passes nothing measurable, and the ring current returned to plan (scratch
runs at tt, ss_hot, ff_cold).
