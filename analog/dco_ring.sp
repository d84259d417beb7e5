* dco_ring: the DCO's three-stage inverter ring, fed from the header's virtual supply vv.
* Ports: vv n1 n2 n3 vss. Stage k drives n(k+1); n1 -> n2 -> n3 -> n1. The bank loads n1..n3, the tap n1.
* Budget (architecture, Blocks ports and budgets): three inverters, SLVT for headroom.
* The ring is current-fed: at a given header current its swing (vv, about 0.29 V) is set by the
* inverters' drive, and its frequency is I/(3*C*vv), so wide inverters keep vv low and leave the header's
* current sources and their cascode the headroom that holds them in saturation at ss_hot (0.665 V):
* 480 fins left vv at 0.37 V there and the cascode in triode (doc/notes/dco-supply-push.md).
.subckt dco_ring vv n1 n2 n3 vss
N1p n2 n1 vv vv pmos_slvt l=20n nfin=960   $ 960 fins: vv about 0.29 V at 2.7 mA, all corners
N1n n2 n1 vss vss nmos_slvt l=20n nfin=960 $ matched to the PMOS (equal drive in ASAP7)
N2p n3 n2 vv vv pmos_slvt l=20n nfin=960
N2n n3 n2 vss vss nmos_slvt l=20n nfin=960
N3p n1 n3 vv vv pmos_slvt l=20n nfin=960
N3n n1 n3 vss vss nmos_slvt l=20n nfin=960
* decoupling of vv: smooths the ring's 3f current pulses; with the ring's 20 mS it settles in 25 ps
Cd vv vss '500f*cscale'
.ends dco_ring
