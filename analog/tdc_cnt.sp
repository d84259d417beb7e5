*-------------------------------------------------------------------------------
* tdc_cnt.sp  Edge counter of the converter's stage 1
*-------------------------------------------------------------------------------
* 6-bit ripple counter of transistors: counts rising edges of ck (ph0 of ring 1) modulo 64, free running,
* never reset; the decode takes differences modulo 64 (times the ring's 10 states: 640 steps, enough for
* cal mode's whole 4 ns period at >= 6.25 ps a step).
* Each bit: static master-slave toggle flop of transmission gates with clocked feedback (no ratioed
* keepers: the held count survives any idle time). Bit k+1 is clocked by qb(k): an up counter.
* Ports: ck (ph0 of the ring; rising = count), p0 (ph0 regenerated, out through its own buffer: the
* state bit p1_0 for the logic), q0..q5 (count, q0 = LSB), vdd, vss.
.subckt tdc_cnt ck p0 q0 q1 q2 q3 q4 q5 vdd vss
* input stage: ckb = not ck (4 fins: it drives pc, the p0 buffer and bit 0), pc = not ckb (2 fins, bit
* 0's clock), a weak keeper from pc back to ckb (1 fin, 150 nm) that regenerates a mid-level ck to a rail
* (doc/notes/tdc-counter.md), and p0 = not ckb through its own 4-fin buffer, so the outgoing net's
* 1f*wire + logic load stays off bit 0's clock (review L4). ck sees 4+4 fins of gate; tdc_resid puts
* the same load on ph1..ph4.
Nckp ckb ck vdd vdd pmos_rvt l=20n nfin=4
Nckn ckb ck vss vss nmos_rvt l=20n nfin=4
Ncip pc ckb vdd vdd pmos_rvt l=20n nfin=2
Ncin pc ckb vss vss nmos_rvt l=20n nfin=2
* p0 out through its own 4-fin buffer: the outgoing net's load stays off bit 0's clock
Nobp p0 ckb vdd vdd pmos_rvt l=20n nfin=4
Nobn p0 ckb vss vss nmos_rvt l=20n nfin=4
Nkp ckb pc vdd vdd pmos_rvt l=150n nfin=1
Nkn ckb pc vss vss nmos_rvt l=150n nfin=1
Cckb ckb vss '0.15f*wire'
Cpc pc vss '0.15f*wire'
* bit 0: clock pc, inverse ckb. 3 fins (2 fins lost counts at ss_hot), output 3: toggles at the ring's
* rate (to 15 GHz, ff_cold) with the port's load
* master: gate in from qb0 while p0 low; mb0 = not m0; mf0 fed back while p0 high
N0mgn m0 ckb qb0 vss nmos_rvt l=20n nfin=3
N0mgp m0 pc qb0 vdd pmos_rvt l=20n nfin=3
N0mip mb0 m0 vdd vdd pmos_rvt l=20n nfin=3
N0min mb0 m0 vss vss nmos_rvt l=20n nfin=3
N0mfp mf0 mb0 vdd vdd pmos_rvt l=20n nfin=1
N0mfn mf0 mb0 vss vss nmos_rvt l=20n nfin=1
N0mhn m0 pc mf0 vss nmos_rvt l=20n nfin=1
N0mhp m0 ckb mf0 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb0 while p0 high; q0 = not s0; qb0 = not q0 fed back while p0 low
N0sgn s0 pc mb0 vss nmos_rvt l=20n nfin=3
N0sgp s0 ckb mb0 vdd pmos_rvt l=20n nfin=3
N0sip q0 s0 vdd vdd pmos_rvt l=20n nfin=3
N0sin q0 s0 vss vss nmos_rvt l=20n nfin=3
N0sfp qb0 q0 vdd vdd pmos_rvt l=20n nfin=3
N0sfn qb0 q0 vss vss nmos_rvt l=20n nfin=3
N0shn s0 ckb qb0 vss nmos_rvt l=20n nfin=1
N0shp s0 pc qb0 vdd pmos_rvt l=20n nfin=1
Cm0 m0 vss '0.15f*wire'
Cmb0 mb0 vss '0.15f*wire'
Cmf0 mf0 vss '0.15f*wire'
Cs0 s0 vss '0.15f*wire'
Cqb0 qb0 vss '0.15f*wire'
* bit 1: clock qb0, inverse q0. 2 fins: half the ring's rate with the port's load
* master: gate in from qb1 while qb0 low; mb1 = not m1; mf1 fed back while qb0 high
N1mgn m1 q0 qb1 vss nmos_rvt l=20n nfin=2
N1mgp m1 qb0 qb1 vdd pmos_rvt l=20n nfin=2
N1mip mb1 m1 vdd vdd pmos_rvt l=20n nfin=2
N1min mb1 m1 vss vss nmos_rvt l=20n nfin=2
N1mfp mf1 mb1 vdd vdd pmos_rvt l=20n nfin=1
N1mfn mf1 mb1 vss vss nmos_rvt l=20n nfin=1
N1mhn m1 qb0 mf1 vss nmos_rvt l=20n nfin=1
N1mhp m1 q0 mf1 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb1 while qb0 high; q1 = not s1; qb1 = not q1 fed back while qb0 low
N1sgn s1 qb0 mb1 vss nmos_rvt l=20n nfin=2
N1sgp s1 q0 mb1 vdd pmos_rvt l=20n nfin=2
N1sip q1 s1 vdd vdd pmos_rvt l=20n nfin=2
N1sin q1 s1 vss vss nmos_rvt l=20n nfin=2
N1sfp qb1 q1 vdd vdd pmos_rvt l=20n nfin=2
N1sfn qb1 q1 vss vss nmos_rvt l=20n nfin=2
N1shn s1 q0 qb1 vss nmos_rvt l=20n nfin=1
N1shp s1 qb0 qb1 vdd pmos_rvt l=20n nfin=1
Cm1 m1 vss '0.15f*wire'
Cmb1 mb1 vss '0.15f*wire'
Cmf1 mf1 vss '0.15f*wire'
Cs1 s1 vss '0.15f*wire'
Cqb1 qb1 vss '0.15f*wire'
* bit 2: clock qb1, inverse q1. 1 fin: a quarter of the ring's rate or less
* master: gate in from qb2 while qb1 low; mb2 = not m2; mf2 fed back while qb1 high
N2mgn m2 q1 qb2 vss nmos_rvt l=20n nfin=1
N2mgp m2 qb1 qb2 vdd pmos_rvt l=20n nfin=1
N2mip mb2 m2 vdd vdd pmos_rvt l=20n nfin=1
N2min mb2 m2 vss vss nmos_rvt l=20n nfin=1
N2mfp mf2 mb2 vdd vdd pmos_rvt l=20n nfin=1
N2mfn mf2 mb2 vss vss nmos_rvt l=20n nfin=1
N2mhn m2 qb1 mf2 vss nmos_rvt l=20n nfin=1
N2mhp m2 q1 mf2 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb2 while qb1 high; q2 = not s2; qb2 = not q2 fed back while qb1 low
N2sgn s2 qb1 mb2 vss nmos_rvt l=20n nfin=1
N2sgp s2 q1 mb2 vdd pmos_rvt l=20n nfin=1
N2sip q2 s2 vdd vdd pmos_rvt l=20n nfin=1
N2sin q2 s2 vss vss nmos_rvt l=20n nfin=1
N2sfp qb2 q2 vdd vdd pmos_rvt l=20n nfin=1
N2sfn qb2 q2 vss vss nmos_rvt l=20n nfin=1
N2shn s2 q1 qb2 vss nmos_rvt l=20n nfin=1
N2shp s2 qb1 qb2 vdd pmos_rvt l=20n nfin=1
Cm2 m2 vss '0.15f*wire'
Cmb2 mb2 vss '0.15f*wire'
Cmf2 mf2 vss '0.15f*wire'
Cs2 s2 vss '0.15f*wire'
Cqb2 qb2 vss '0.15f*wire'
* bit 3: clock qb2, inverse q2. 1 fin: a quarter of the ring's rate or less
* master: gate in from qb3 while qb2 low; mb3 = not m3; mf3 fed back while qb2 high
N3mgn m3 q2 qb3 vss nmos_rvt l=20n nfin=1
N3mgp m3 qb2 qb3 vdd pmos_rvt l=20n nfin=1
N3mip mb3 m3 vdd vdd pmos_rvt l=20n nfin=1
N3min mb3 m3 vss vss nmos_rvt l=20n nfin=1
N3mfp mf3 mb3 vdd vdd pmos_rvt l=20n nfin=1
N3mfn mf3 mb3 vss vss nmos_rvt l=20n nfin=1
N3mhn m3 qb2 mf3 vss nmos_rvt l=20n nfin=1
N3mhp m3 q2 mf3 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb3 while qb2 high; q3 = not s3; qb3 = not q3 fed back while qb2 low
N3sgn s3 qb2 mb3 vss nmos_rvt l=20n nfin=1
N3sgp s3 q2 mb3 vdd pmos_rvt l=20n nfin=1
N3sip q3 s3 vdd vdd pmos_rvt l=20n nfin=1
N3sin q3 s3 vss vss nmos_rvt l=20n nfin=1
N3sfp qb3 q3 vdd vdd pmos_rvt l=20n nfin=1
N3sfn qb3 q3 vss vss nmos_rvt l=20n nfin=1
N3shn s3 q2 qb3 vss nmos_rvt l=20n nfin=1
N3shp s3 qb2 qb3 vdd pmos_rvt l=20n nfin=1
Cm3 m3 vss '0.15f*wire'
Cmb3 mb3 vss '0.15f*wire'
Cmf3 mf3 vss '0.15f*wire'
Cs3 s3 vss '0.15f*wire'
Cqb3 qb3 vss '0.15f*wire'
* bit 4: clock qb3, inverse q3. 1 fin: a quarter of the ring's rate or less
* master: gate in from qb4 while qb3 low; mb4 = not m4; mf4 fed back while qb3 high
N4mgn m4 q3 qb4 vss nmos_rvt l=20n nfin=1
N4mgp m4 qb3 qb4 vdd pmos_rvt l=20n nfin=1
N4mip mb4 m4 vdd vdd pmos_rvt l=20n nfin=1
N4min mb4 m4 vss vss nmos_rvt l=20n nfin=1
N4mfp mf4 mb4 vdd vdd pmos_rvt l=20n nfin=1
N4mfn mf4 mb4 vss vss nmos_rvt l=20n nfin=1
N4mhn m4 qb3 mf4 vss nmos_rvt l=20n nfin=1
N4mhp m4 q3 mf4 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb4 while qb3 high; q4 = not s4; qb4 = not q4 fed back while qb3 low
N4sgn s4 qb3 mb4 vss nmos_rvt l=20n nfin=1
N4sgp s4 q3 mb4 vdd pmos_rvt l=20n nfin=1
N4sip q4 s4 vdd vdd pmos_rvt l=20n nfin=1
N4sin q4 s4 vss vss nmos_rvt l=20n nfin=1
N4sfp qb4 q4 vdd vdd pmos_rvt l=20n nfin=1
N4sfn qb4 q4 vss vss nmos_rvt l=20n nfin=1
N4shn s4 q3 qb4 vss nmos_rvt l=20n nfin=1
N4shp s4 qb3 qb4 vdd pmos_rvt l=20n nfin=1
Cm4 m4 vss '0.15f*wire'
Cmb4 mb4 vss '0.15f*wire'
Cmf4 mf4 vss '0.15f*wire'
Cs4 s4 vss '0.15f*wire'
Cqb4 qb4 vss '0.15f*wire'
* bit 5: clock qb4, inverse q4. 1 fin: a quarter of the ring's rate or less
* master: gate in from qb5 while qb4 low; mb5 = not m5; mf5 fed back while qb4 high
N5mgn m5 q4 qb5 vss nmos_rvt l=20n nfin=1
N5mgp m5 qb4 qb5 vdd pmos_rvt l=20n nfin=1
N5mip mb5 m5 vdd vdd pmos_rvt l=20n nfin=1
N5min mb5 m5 vss vss nmos_rvt l=20n nfin=1
N5mfp mf5 mb5 vdd vdd pmos_rvt l=20n nfin=1
N5mfn mf5 mb5 vss vss nmos_rvt l=20n nfin=1
N5mhn m5 qb4 mf5 vss nmos_rvt l=20n nfin=1
N5mhp m5 q4 mf5 vdd pmos_rvt l=20n nfin=1
* slave: gate in from mb5 while qb4 high; q5 = not s5; qb5 = not q5 fed back while qb4 low
N5sgn s5 qb4 mb5 vss nmos_rvt l=20n nfin=1
N5sgp s5 q4 mb5 vdd pmos_rvt l=20n nfin=1
N5sip q5 s5 vdd vdd pmos_rvt l=20n nfin=1
N5sin q5 s5 vss vss nmos_rvt l=20n nfin=1
N5sfp qb5 q5 vdd vdd pmos_rvt l=20n nfin=1
N5sfn qb5 q5 vss vss nmos_rvt l=20n nfin=1
N5shn s5 q4 qb5 vss nmos_rvt l=20n nfin=1
N5shp s5 qb4 qb5 vdd pmos_rvt l=20n nfin=1
Cm5 m5 vss '0.15f*wire'
Cmb5 mb5 vss '0.15f*wire'
Cmf5 mf5 vss '0.15f*wire'
Cs5 s5 vss '0.15f*wire'
Cqb5 qb5 vss '0.15f*wire'
.ends tdc_cnt
