# DCO tap: 20 ps at ss_hot against a 15 ps budget

**Seen.** dco bench, ss_hot, wire = 1: tap_delay_ps = 20.3 (tt 14.4) with the first tap (AC-coupled
self-biased inverter of 3 fins, then 6 and 12 fins, ckv inverted).

**Cause.** The ring's swing is only vv (0.29 to 0.37 V), so the first inverter's input moves slowly
through its trip point and a small first stage turns its output slowly; three stages added their delays.

**Fix.** Two stages, both wide (24 and 48 fins), a 40 fF coupling capacitor and 20 kohm self-bias; ckv is
now n1 in phase. Scratch runs at the band nearest 6 GHz, code 128: 12.7 ps at ss_hot with the 0.29 V ring
swing (16/40 fins gave 15.0 ps; 8/24 fins 15.3 ps). The first stage's crowbar current is about 0.15 mA.
The dco bench's tap measure was changed to pair n1 rising with ckv rising and folds the reading into one
period.
