* out_buf: Conrill output buffer into the clock-tree root.
* Ports: in (ckv, the full-swing DCO clock: 4 to 6 GHz in lock, up to about 13 GHz while the band search
* visits the top band), en (out_en from the logic, full swing, asynchronous to ckv; high = clock out),
* out (CLK_OUT, drives the clock-tree root, 0.5 pF, a project assumption), vdd, vss.
* Function: out = ckv AND en_l, with en_l = en retimed on ckv: two flip-flops on the rising edge of ckv
* (the second resolves a metastable first), then a latch transparent while ckv is low, as in a clock
* gate. en_l changes only while ckv is low, so an enable starts with a whole high phase and a disable ends
* after one: no runt pulse. out is low while en_l is low, from the third ckv cycle after en falls.
* Latency: en to out, 2 to 3 ckv cycles (the bench measured 2.8 to 3.0 at 6 GHz). Before ckv has run
* three cycles with en low, out is undefined.
* Budget (architecture, Blocks ports and budgets; review R10): slew 10-90 % <= 25 % of the period at
* 6 GHz (41.7 ps) at every corner; <= 4 mW at tt with the load at 6 GHz.
.subckt out_buf in en out vdd vss
* ---- clock input: small first stage, so the DCO tap sees 0.5 fF (small-signal at mid-rail, tt);
* ck drives the NAND and the retimers.
Nni1 ckb in vss vss nmos_lvt l=20n nfin=2
Npi1 ckb in vdd vdd pmos_lvt l=20n nfin=2
Nni2 ck ckb vss vss nmos_lvt l=20n nfin=6
Npi2 ck ckb vdd vdd pmos_lvt l=20n nfin=6
* ---- retimer 1: master-slave transmission-gate flip-flop on the rising edge of ck; minimum devices,
* keepers of one fin behind gates so the flop is static (ckv may stop while the DCO is off).
* master, transparent while ck is low
Nm1 en ckb x1 vss nmos_lvt l=20n nfin=1
Npm1 en ck x1 vdd pmos_lvt l=20n nfin=1
Nx1 y1 x1 vss vss nmos_lvt l=20n nfin=1
Npx1 y1 x1 vdd vdd pmos_lvt l=20n nfin=1
Nk1 k1 y1 vss vss nmos_lvt l=20n nfin=1
Npk1 k1 y1 vdd vdd pmos_lvt l=20n nfin=1
Nkg1 k1 ck x1 vss nmos_lvt l=20n nfin=1
Npkg1 k1 ckb x1 vdd pmos_lvt l=20n nfin=1
* slave, transparent while ck is high
Ns1 y1 ck z1 vss nmos_lvt l=20n nfin=1
Nps1 y1 ckb z1 vdd pmos_lvt l=20n nfin=1
Nz1 q1 z1 vss vss nmos_lvt l=20n nfin=1
Npz1 q1 z1 vdd vdd pmos_lvt l=20n nfin=1
Nj1 j1 q1 vss vss nmos_lvt l=20n nfin=1
Npj1 j1 q1 vdd vdd pmos_lvt l=20n nfin=1
Njg1 j1 ckb z1 vss nmos_lvt l=20n nfin=1
Npjg1 j1 ck z1 vdd pmos_lvt l=20n nfin=1
* ---- retimer 2: the same flip-flop; a metastable q1 has one whole ckv period to resolve.
Nm2 q1 ckb x2 vss nmos_lvt l=20n nfin=1
Npm2 q1 ck x2 vdd pmos_lvt l=20n nfin=1
Nx2 y2 x2 vss vss nmos_lvt l=20n nfin=1
Npx2 y2 x2 vdd vdd pmos_lvt l=20n nfin=1
Nk2 k2 y2 vss vss nmos_lvt l=20n nfin=1
Npk2 k2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nkg2 k2 ck x2 vss nmos_lvt l=20n nfin=1
Npkg2 k2 ckb x2 vdd pmos_lvt l=20n nfin=1
Ns2 y2 ck z2 vss nmos_lvt l=20n nfin=1
Nps2 y2 ckb z2 vdd pmos_lvt l=20n nfin=1
Nz2 q2 z2 vss vss nmos_lvt l=20n nfin=1
Npz2 q2 z2 vdd vdd pmos_lvt l=20n nfin=1
Nj2 j2 q2 vss vss nmos_lvt l=20n nfin=1
Npj2 j2 q2 vdd vdd pmos_lvt l=20n nfin=1
Njg2 j2 ckb z2 vss nmos_lvt l=20n nfin=1
Npjg2 j2 ck z2 vdd pmos_lvt l=20n nfin=1
* ---- gate latch, transparent while ck is low: q2 moves just after a rising ck, the latch passes it just
* after the next falling ck, so en_l settles while the NAND's ck input is already low.
Nm3 q2 ckb x3 vss nmos_lvt l=20n nfin=1
Npm3 q2 ck x3 vdd pmos_lvt l=20n nfin=1
Nx3 y3 x3 vss vss nmos_lvt l=20n nfin=1
Npx3 y3 x3 vdd vdd pmos_lvt l=20n nfin=1
Nk3 k3 y3 vss vss nmos_lvt l=20n nfin=1
Npk3 k3 y3 vdd vdd pmos_lvt l=20n nfin=1
Nkg3 k3 ck x3 vss nmos_lvt l=20n nfin=1
Npkg3 k3 ckb x3 vdd pmos_lvt l=20n nfin=1
* en_l driver into the NAND's enable input (2 fins: 8-fin NAND gate)
Nl en_l y3 vss vss nmos_lvt l=20n nfin=2
Npl en_l y3 vdd vdd pmos_lvt l=20n nfin=2
* ---- gate: g = NAND(ck, en_l); ck on the transistor next to the output (the timing input), en_l below.
Ng1 g ck m vss nmos_lvt l=20n nfin=8
Ng2 m en_l vss vss nmos_lvt l=20n nfin=8
Npg1 g ck vdd vdd pmos_lvt l=20n nfin=6
Npg2 g en_l vdd vdd pmos_lvt l=20n nfin=6
* ---- taper, about 4 a stage, three inversions so out = ck AND en_l. The last stage is SLVT and sized for
* the slow corner, 0.6 pF (0.5 pF x cscale 1.2) at 0.665 V, 125 C: a lone LVT inverter of 512 + 512 fins
* with an ideal input edge took 41 ps (10-90 %) there; this 384 + 512 SLVT stage behind its taper gives
* 37 ps (22.4 % of 166.7 ps) at ss_hot, 22 ps at tt (bench bufs). P wider than N for the weaker PMOS.
Nt1 t1 g vss vss nmos_lvt l=20n nfin=24
Npt1 t1 g vdd vdd pmos_lvt l=20n nfin=32
Nt2 t2 t1 vss vss nmos_slvt l=20n nfin=96
Npt2 t2 t1 vdd vdd pmos_slvt l=20n nfin=128
Nt3 out t2 vss vss nmos_slvt l=20n nfin=384
Npt3 out t2 vdd vdd pmos_slvt l=20n nfin=512
* local nets
Cw1 ckb vss '0.15f*wire'
Cw2 ck vss '0.15f*wire'
Cw3 x1 vss '0.15f*wire'
Cw4 y1 vss '0.15f*wire'
Cw5 k1 vss '0.15f*wire'
Cw6 z1 vss '0.15f*wire'
Cw7 q1 vss '0.15f*wire'
Cw8 j1 vss '0.15f*wire'
Cw9 x2 vss '0.15f*wire'
Cw10 y2 vss '0.15f*wire'
Cw11 k2 vss '0.15f*wire'
Cw12 z2 vss '0.15f*wire'
Cw13 q2 vss '0.15f*wire'
Cw14 j2 vss '0.15f*wire'
Cw15 x3 vss '0.15f*wire'
Cw16 y3 vss '0.15f*wire'
Cw17 k3 vss '0.15f*wire'
Cw18 en_l vss '0.15f*wire'
Cw19 g vss '0.15f*wire'
Cw20 m vss '0.15f*wire'
Cw21 t1 vss '0.15f*wire'
Cw22 t2 vss '0.15f*wire'
.ends out_buf
