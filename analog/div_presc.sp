* div_presc: Conrill dual-modulus prescaler, divide by 2 (mc low) or 3 (mc high), TSPC.
* Ports: in (ckv, the full-swing DCO clock, 2.3 to ~13 GHz over corners and bands; 1.1 x the top at
* ff_cold is about 13.9 GHz), mc (modulus control from div_mmd, full swing, changes just after a rising
* out; sampled on the rising in that ends the out cycle it stretches), out (ckp, full swing), vdd, vss.
* P = 2 was chosen over 4/5: div_cnt counts ckp, and 2/3 gives the band search 0.26 % of f in a
* 32-cycle window at 6 GHz (architecture: 0.3 %); the multi-modulus counter then counts ckp by 7 to 14.
* Function: two true-single-phase-clock flip-flops on the rising edge of in. Each TSPC flop's output is
* the complement of its stage-1 gate at the edge. With a = not Q1, b = Q2:
*   a+ = NAND(a, g), g = NAND(b, mc);   b+ = not a
* mc = 0: a toggles, out = ckp divides by 2; mc = 1: (Q1,Q2) runs 10 -> 01 -> 00 -> 10, divide by 3.
* out = not a (three inverters), so ckp rises on the rising in that sets Q1; ckp is high one in period.
* The flops are dynamic: in never stops while the DCO runs (a node leaks about 6 mV/ns at ss_hot).
* Budget (architecture, Blocks ports and budgets): correct up to 1.1 x the DCO's top frequency at every
* corner; divider <= 2 mW at tt.
.subckt div_presc in mc out vdd vss
* ---- flop 1, stage 1: NAND(a, g) while in is low (p-type precharge stage). Two fins: the whole loop
* a -> stage 1 -> a must close in one period (72 ps at ff_cold).
Np1a p1 a vdd vdd pmos_lvt l=20n nfin=2
Np1g p1 g vdd vdd pmos_lvt l=20n nfin=2
Np1c x1 in p1 vdd pmos_lvt l=20n nfin=3
Nn1a x1 a s1 vss nmos_lvt l=20n nfin=2
Nn1g s1 g vss vss nmos_lvt l=20n nfin=2
* stage 2: y1 precharged while in is low, evaluates not x1 on the rising in
Np2c y1 in vdd vdd pmos_lvt l=20n nfin=2
Nn2x y1 x1 m1 vss nmos_lvt l=20n nfin=2
Nn2c m1 in vss vss nmos_lvt l=20n nfin=2
* stage 3: a = not y1 while in is high, held while in is low
Np3y a y1 vdd vdd pmos_lvt l=20n nfin=2
Nn3c a in k1 vss nmos_lvt l=20n nfin=2
Nn3y k1 y1 vss vss nmos_lvt l=20n nfin=2
* ---- g = NAND(b, mc): static, one fin is enough (it has a whole in period minus a clock-to-q)
Npgb g b vdd vdd pmos_lvt l=20n nfin=1
Npgm g mc vdd vdd pmos_lvt l=20n nfin=1
Nngb g b sg vss nmos_lvt l=20n nfin=2
Nngm sg mc vss vss nmos_lvt l=20n nfin=2
* ---- flop 2: b+ = not a (plain TSPC, D = a)
Np4a p2 a vdd vdd pmos_lvt l=20n nfin=2
Np4c x2 in p2 vdd pmos_lvt l=20n nfin=2
Nn4a x2 a vss vss nmos_lvt l=20n nfin=2
Np5c y2 in vdd vdd pmos_lvt l=20n nfin=2
Nn5x y2 x2 m2 vss nmos_lvt l=20n nfin=2
Nn5c m2 in vss vss nmos_lvt l=20n nfin=2
Np6y b y2 vdd vdd pmos_lvt l=20n nfin=1
Nn6c b in k2 vss nmos_lvt l=20n nfin=1
Nn6y k2 y2 vss vss nmos_lvt l=20n nfin=1
* ---- output: a -> three inverters (1, 2, 6 fins) -> out = ckp, which clocks the MMD, the retimer's
* first stage and div_cnt (about 3 fF with wires); a itself sees only a small first inverter.
Nno1 o1 a vss vss nmos_lvt l=20n nfin=1
Npo1 o1 a vdd vdd pmos_lvt l=20n nfin=1
Nno2 o2 o1 vss vss nmos_lvt l=20n nfin=2
Npo2 o2 o1 vdd vdd pmos_lvt l=20n nfin=2
Nno3 out o2 vss vss nmos_lvt l=20n nfin=6
Npo3 out o2 vdd vdd pmos_lvt l=20n nfin=6
* ---- local wiring, 0.15 fF a net
C1 p1 vss '0.15f*wire'
C2 x1 vss '0.15f*wire'
C3 s1 vss '0.15f*wire'
C4 y1 vss '0.15f*wire'
C5 m1 vss '0.15f*wire'
C6 a vss '0.15f*wire'
C7 k1 vss '0.15f*wire'
C8 g vss '0.15f*wire'
C9 sg vss '0.15f*wire'
C10 p2 vss '0.15f*wire'
C11 x2 vss '0.15f*wire'
C12 y2 vss '0.15f*wire'
C13 m2 vss '0.15f*wire'
C14 b vss '0.15f*wire'
C15 k2 vss '0.15f*wire'
C16 o1 vss '0.15f*wire'
C17 o2 vss '0.15f*wire'
.ends div_presc
