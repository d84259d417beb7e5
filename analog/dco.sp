* dco: the Conrill DCO. Wires the header, ring, bank and tap; only wiring here.
* Ports: en rel b0..b4 f0..f7 t0..t2 ckv vdd vss. en high = oscillating (low: no current); rel high = the
* header's bias filters released, low = bypassed (dco_header.sp). Band code b up = frequency up, fine
* code f up = frequency up (monotonic), trim t up = frequency up (the header's r0..r2). ckv = full-swing clock from the tap (n1 inverted).
* Each net between two leaves carries 1f*wire (architecture, Blocks ports and budgets).
.include dco_header.sp
.include dco_ring.sp
.include dco_bank.sp
.include dco_tap.sp
.subckt dco en rel b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd vss
Xhdr vdd vv en rel f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 vss dco_header
Xring vv n1 n2 n3 vss dco_ring
Xbank n1 n2 n3 b0 b1 b2 b3 b4 vdd vss dco_bank
Xtap n1 ckv vdd vss dco_tap
Cvv vv vss '1f*wire'
Cn1 n1 vss '1f*wire'
Cn2 n2 vss '1f*wire'
Cn3 n3 vss '1f*wire'
Cck ckv vss '1f*wire'
.ends dco
