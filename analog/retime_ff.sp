* retime_ff: Conrill divider retiming flop, two stages (review R12).
* Ports: d (div_mmd out: its rising edge is the divider edge, one ckp period high), ckp (prescaler
* output), ckv (DCO clock), q (div_rt, to the converter's stop input), vdd, vss.
* Stage 1 samples d on rising ckp (d has a whole ckp period less the counter's clock-to-q to settle,
* whatever the MMD's spread over corners). Its output q1b moves a fixed delay D after a rising ckv:
* the prescaler's clock-to-out and buffer plus stage 1's clock-to-q. Stage 2 samples q1b on a DCO
* edge: the falling ckv delayed by a replica chain of about D (ckd), so q1b moves about half a DCO
* period from every sampling edge at every frequency. With a plain rising or falling ckv the margin
* would be D or T/2 - D; D is about 40 ps at tt, more than a quarter of the fastest period (101 ps at
* 9.9 GHz tt) yet under a quarter of the slowest (about 430 ps at 2.3 GHz): no fixed edge gives 25 %
* over the DCO's range. Output: q = d two stages later (rising edge = divider edge).
* Margin: the divider bench measures, at the corner, the distance from each q1b transition to the
* nearest rising ckd as a share of T_DCO, at 1.1 x the top frequency and at the lowest band's.
* Budget (architecture, Blocks ports and budgets): >= 25 % of T_DCO at every corner and band.
.subckt retime_ff d ckp ckv q vdd vss
* ---- stage 1: TSPC on rising ckp, q1b = not d (one fin: ckp load, and a whole ckp period of setup)
Np1d p1 d vdd vdd pmos_lvt l=20n nfin=1
Np1c x1 ckp p1 vdd pmos_lvt l=20n nfin=1
Nn1d x1 d vss vss nmos_lvt l=20n nfin=1
Np1p y1 ckp vdd vdd pmos_lvt l=20n nfin=1
Nn1x y1 x1 m1 vss nmos_lvt l=20n nfin=1
Nn1c m1 ckp vss vss nmos_lvt l=20n nfin=1
Np1y q1b y1 vdd vdd pmos_lvt l=20n nfin=1
Nn1c2 q1b ckp k1 vss nmos_lvt l=20n nfin=1
Nn1y k1 y1 vss vss nmos_lvt l=20n nfin=1
* ---- replica chain: ckv through seven inverters (odd: ckd rises on falling ckv), one fin each with a
* two-fin last stage; about D at tt, and made of the same kind of gates, so it tracks D over corners
Nnr1 r1 ckv vss vss nmos_lvt l=20n nfin=1
Npr1 r1 ckv vdd vdd pmos_lvt l=20n nfin=1
Nnr2 r2 r1 vss vss nmos_lvt l=20n nfin=1
Npr2 r2 r1 vdd vdd pmos_lvt l=20n nfin=1
Nnr3 r3 r2 vss vss nmos_lvt l=20n nfin=1
Npr3 r3 r2 vdd vdd pmos_lvt l=20n nfin=1
Nnr4 r4 r3 vss vss nmos_lvt l=20n nfin=1
Npr4 r4 r3 vdd vdd pmos_lvt l=20n nfin=1
Nnr5 r5 r4 vss vss nmos_lvt l=20n nfin=1
Npr5 r5 r4 vdd vdd pmos_lvt l=20n nfin=1
Nnr6 r6 r5 vss vss nmos_lvt l=20n nfin=1
Npr6 r6 r5 vdd vdd pmos_lvt l=20n nfin=1
Nnr7 ckd r6 vss vss nmos_lvt l=20n nfin=2
Npr7 ckd r6 vdd vdd pmos_lvt l=20n nfin=2
* ---- stage 2: TSPC on rising ckd, q2 = not q1b = d (two fins: it sets the edge's delay and noise)
Np2d p2 q1b vdd vdd pmos_lvt l=20n nfin=2
Np2c x2 ckd p2 vdd pmos_lvt l=20n nfin=2
Nn2d x2 q1b vss vss nmos_lvt l=20n nfin=2
Np2p y2 ckd vdd vdd pmos_lvt l=20n nfin=2
Nn2x y2 x2 m2 vss nmos_lvt l=20n nfin=2
Nn2c m2 ckd vss vss nmos_lvt l=20n nfin=2
Np2y q2 y2 vdd vdd pmos_lvt l=20n nfin=2
Nn2c2 q2 ckd k2 vss nmos_lvt l=20n nfin=2
Nn2y k2 y2 vss vss nmos_lvt l=20n nfin=2
* ---- output buffer: two inverters (2, 4 fins) drive the stop line (1 fF wire and the converter's input)
Nno1 o1 q2 vss vss nmos_lvt l=20n nfin=2
Npo1 o1 q2 vdd vdd pmos_lvt l=20n nfin=2
Nno2 q o1 vss vss nmos_lvt l=20n nfin=4
Npo2 q o1 vdd vdd pmos_lvt l=20n nfin=4
* ---- local wiring, 0.15 fF a net
C1 p1 vss '0.15f*wire'
C2 x1 vss '0.15f*wire'
C3 y1 vss '0.15f*wire'
C4 m1 vss '0.15f*wire'
C5 q1b vss '0.15f*wire'
C6 k1 vss '0.15f*wire'
C7 r1 vss '0.15f*wire'
C8 r2 vss '0.15f*wire'
C9 r3 vss '0.15f*wire'
C10 r4 vss '0.15f*wire'
C19 r5 vss '0.15f*wire'
C20 r6 vss '0.15f*wire'
C11 ckd vss '0.15f*wire'
C12 p2 vss '0.15f*wire'
C13 x2 vss '0.15f*wire'
C14 y2 vss '0.15f*wire'
C15 m2 vss '0.15f*wire'
C16 q2 vss '0.15f*wire'
C17 k2 vss '0.15f*wire'
C18 o1 vss '0.15f*wire'
.ends retime_ff
