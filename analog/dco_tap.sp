* dco_tap: buffer from ring node n1 to the full-swing DCO clock out (ckv).
* Ports: n1 out vdd vss. The ring's swing (0 to vv, about 0.29 V) is too small for a vdd inverter, so
* the tap AC-couples it into a self-biased inverter (biased at its own trip point by rb) and squares it in one more inverter.
* out is in phase with n1. Budget (architecture, Blocks ports and budgets): adds <= 15 ps; drives the
* divider's prescaler and out_buf, about 3 fF, plus the 1f*wire net.
* Loading of n1: cc in series with the first inverter's gate, about 4 fF (the ring nodes carry 280 fF+).
* Sizes from scratch runs at the band nearest 6 GHz, fine code 128 (n1 rising through vv/2 to out rising
* through vdd/2), ring swing 0.29 V: 12.7 ps at ss_hot with 24/48 fins; 16/40 fins gave 15.0 ps, and
* three stages (3/6/12 fins, 0.35 V swing) 20.3 ps. The dco bench prints tap_delay_ps.
.subckt dco_tap n1 out vdd vss
Cc n1 a '40f*cscale'          $ coupling: about 9x the first gate, so the swing reaches it nearly whole
Rb a y1 '20k*rscale'          $ self-bias; rb*cc = 0.8 ns, corner 0.2 GHz, far below the 3 GHz lowest band
N1p y1 a vdd vdd pmos_slvt l=20n nfin=24   $ self-biased, sits at its trip point (crowbar about 0.15 mA);
N1n y1 a vss vss nmos_slvt l=20n nfin=24   $ wide, because its small input swing is the slow edge
N2p out y1 vdd vdd pmos_slvt l=20n nfin=48 $ drives about 5 fF (3 fF load + 1f*wire + its own drains)
N2n out y1 vss vss nmos_slvt l=20n nfin=48
Cw1 a vss '0.15f*wire'
Cw2 y1 vss '0.15f*wire'
.ends dco_tap
