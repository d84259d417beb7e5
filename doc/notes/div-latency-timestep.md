# div bench: "timestep too small" in a latency deck at ff_cold

**Seen.** The div bench's latency runs at first used ngspice's default chgtol, as the 1.1 × top runs do
(it cut Newton iterations by about 28 % on the 3.9375 GHz release deck at tt). They ran at tt, wire = 1,
at ss_hot, wire = 2 and at ff_cold, wire = 2. At ff_cold, wire = 1, ngspice exited 1 on the 3.9375 GHz
release deck (lat4ghz_cal) 20 s into the bench. The log was overwritten by the next run before it was
read, so the message itself was not kept.

**Cause.** Most likely the failure of div-lowfreq-timestep: at a largest step of T/50 (5.1 ps here),
the prescaler's floating stack node p1 drives the step down at the default chgtol.

**Fix.** The latency decks (release and MASH runs, 3.9375 and 5.9375 GHz) set chgtol = 1e-16, as the
lowest-band and counter decks do. Only the 1.1 × top ratio walk and the power run keep the default.
