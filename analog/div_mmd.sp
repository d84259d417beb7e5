*-------------------------------------------------------------------------------
* div_mmd.sp  Pulse-swallow counter 14 to 28, ratio capture, release
*-------------------------------------------------------------------------------
* r = 2 M + S (M = r[4:1] ckp periods, S = r0 stretches the last); TSPC flops (doc/notes/div-design.md).
* The ratio is copied one ckp edge after ref is first seen low: the ratio registered on ckl k shapes
* divider edge k+2 (doc/notes/div-ratio-latency.md). Devices are one fin unless marked: ckp load.
.subckt div_mmd in ckv ref r0 r1 r2 r3 r4 rst mc out vdd vss
* ======== ref sampled on ckp: u1 = not ref, u2 = ref one edge later
Npu1d pu1 ref vdd vdd pmos_lvt l=20n nfin=1          $ min: ref sampler
Npu1c xu1 in pu1 vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu1d xu1 ref vss vss nmos_lvt l=20n nfin=1          $ min: ref sampler
Npu1p yu1 in vdd vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu1x yu1 xu1 mu1 vss nmos_lvt l=20n nfin=1          $ min: ref sampler
Nnu1c mu1 in vss vss nmos_lvt l=20n nfin=1           $ min: ref sampler
Npu1y u1 yu1 vdd vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu1c2 u1 in ku1 vss nmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu1y ku1 yu1 vss vss nmos_lvt l=20n nfin=1          $ min: ref sampler
Npu2d pu2 u1 vdd vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Npu2c xu2 in pu2 vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu2d xu2 u1 vss vss nmos_lvt l=20n nfin=1           $ min: ref sampler
Npu2p yu2 in vdd vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu2x yu2 xu2 mu2 vss nmos_lvt l=20n nfin=1          $ min: ref sampler
Nnu2c mu2 in vss vss nmos_lvt l=20n nfin=1           $ min: ref sampler
Npu2y u2 yu2 vdd vdd pmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu2c2 u2 in ku2 vss nmos_lvt l=20n nfin=1           $ min: ref sampler
Nnu2y ku2 yu2 vss vss nmos_lvt l=20n nfin=1          $ min: ref sampler
* enb = NAND(u1, u2): ref low at the last sample, high at the one before; en = not enb
Npen1 enb u1 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy window
Npen2 enb u2 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy window
Nnen1 enb u1 nen vss nmos_lvt l=20n nfin=1           $ min: copy window
Nnen2 nen u2 vss vss nmos_lvt l=20n nfin=1           $ min: copy window
Npenb en enb vdd vdd pmos_lvt l=20n nfin=1           $ min: copy window
Nnenb en enb vss vss nmos_lvt l=20n nfin=1           $ min: copy window
* ======== ratio copy: k0 = s (r0), k1..k4 = m0..m3 (r1..r4). wJ = en ? rJ : kJ (transmission gates fed
* by static drivers only), flop kbJ = not wJ, kJ = not kbJ (static, feeds the counter and the hold path)
Nnw0a w0 en r0 vss nmos_lvt l=20n nfin=1             $ min: copy
Npw0a w0 enb r0 vdd pmos_lvt l=20n nfin=1            $ min: copy
Nnw0b w0 enb k0 vss nmos_lvt l=20n nfin=1            $ min: copy
Npw0b w0 en k0 vdd pmos_lvt l=20n nfin=1             $ min: copy
Npk0d pk0 w0 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Npk0c xk0 in pk0 vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk0d xk0 w0 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk0p yk0 in vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk0x yk0 xk0 mk0 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk0c mk0 in vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk0y kb0 yk0 vdd vdd pmos_lvt l=20n nfin=1          $ min: copy
Nnk0c2 kb0 in kk0 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk0y kk0 yk0 vss vss nmos_lvt l=20n nfin=1          $ min: copy
Npk0i k0 kb0 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk0i k0 kb0 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Nnw1a w1 en r1 vss nmos_lvt l=20n nfin=1             $ min: copy
Npw1a w1 enb r1 vdd pmos_lvt l=20n nfin=1            $ min: copy
Nnw1b w1 enb k1 vss nmos_lvt l=20n nfin=1            $ min: copy
Npw1b w1 en k1 vdd pmos_lvt l=20n nfin=1             $ min: copy
Npk1d pk1 w1 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Npk1c xk1 in pk1 vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk1d xk1 w1 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk1p yk1 in vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk1x yk1 xk1 mk1 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk1c mk1 in vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk1y kb1 yk1 vdd vdd pmos_lvt l=20n nfin=1          $ min: copy
Nnk1c2 kb1 in kk1 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk1y kk1 yk1 vss vss nmos_lvt l=20n nfin=1          $ min: copy
Npk1i k1 kb1 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk1i k1 kb1 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Nnw2a w2 en r2 vss nmos_lvt l=20n nfin=1             $ min: copy
Npw2a w2 enb r2 vdd pmos_lvt l=20n nfin=1            $ min: copy
Nnw2b w2 enb k2 vss nmos_lvt l=20n nfin=1            $ min: copy
Npw2b w2 en k2 vdd pmos_lvt l=20n nfin=1             $ min: copy
Npk2d pk2 w2 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Npk2c xk2 in pk2 vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk2d xk2 w2 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk2p yk2 in vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk2x yk2 xk2 mk2 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk2c mk2 in vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk2y kb2 yk2 vdd vdd pmos_lvt l=20n nfin=1          $ min: copy
Nnk2c2 kb2 in kk2 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk2y kk2 yk2 vss vss nmos_lvt l=20n nfin=1          $ min: copy
Npk2i k2 kb2 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk2i k2 kb2 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Nnw3a w3 en r3 vss nmos_lvt l=20n nfin=1             $ min: copy
Npw3a w3 enb r3 vdd pmos_lvt l=20n nfin=1            $ min: copy
Nnw3b w3 enb k3 vss nmos_lvt l=20n nfin=1            $ min: copy
Npw3b w3 en k3 vdd pmos_lvt l=20n nfin=1             $ min: copy
Npk3d pk3 w3 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Npk3c xk3 in pk3 vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk3d xk3 w3 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk3p yk3 in vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk3x yk3 xk3 mk3 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk3c mk3 in vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk3y kb3 yk3 vdd vdd pmos_lvt l=20n nfin=1          $ min: copy
Nnk3c2 kb3 in kk3 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk3y kk3 yk3 vss vss nmos_lvt l=20n nfin=1          $ min: copy
Npk3i k3 kb3 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk3i k3 kb3 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Nnw4a w4 en r4 vss nmos_lvt l=20n nfin=1             $ min: copy
Npw4a w4 enb r4 vdd pmos_lvt l=20n nfin=1            $ min: copy
Nnw4b w4 enb k4 vss nmos_lvt l=20n nfin=1            $ min: copy
Npw4b w4 en k4 vdd pmos_lvt l=20n nfin=1             $ min: copy
Npk4d pk4 w4 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Npk4c xk4 in pk4 vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk4d xk4 w4 vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk4p yk4 in vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk4x yk4 xk4 mk4 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk4c mk4 in vss vss nmos_lvt l=20n nfin=1           $ min: copy
Npk4y kb4 yk4 vdd vdd pmos_lvt l=20n nfin=1          $ min: copy
Nnk4c2 kb4 in kk4 vss nmos_lvt l=20n nfin=1          $ min: copy
Nnk4y kk4 yk4 vss vss nmos_lvt l=20n nfin=1          $ min: copy
Npk4i k4 kb4 vdd vdd pmos_lvt l=20n nfin=1           $ min: copy
Nnk4i k4 kb4 vss vss nmos_lvt l=20n nfin=1           $ min: copy
* ======== reset: A on rising ref (ab = not rst), ckn = not ckv, B on rising ckn = falling ckv
* (rq = rst, half a DCO period away from every ckp edge); rqb = not rq
Npad pa rst vdd vdd pmos_lvt l=20n nfin=1            $ min: release
Npac xa ref pa vdd pmos_lvt l=20n nfin=1             $ min: release
Nnad xa rst vss vss nmos_lvt l=20n nfin=1            $ min: release
Npap ya ref vdd vdd pmos_lvt l=20n nfin=1            $ min: release
Nnax ya xa ma vss nmos_lvt l=20n nfin=1              $ min: release
Nnac ma ref vss vss nmos_lvt l=20n nfin=1            $ min: release
Npay ab ya vdd vdd pmos_lvt l=20n nfin=1             $ min: release
Nnac2 ab ref ka vss nmos_lvt l=20n nfin=1            $ min: release
Nnay ka ya vss vss nmos_lvt l=20n nfin=1             $ min: release
Npckn ckn ckv vdd vdd pmos_lvt l=20n nfin=1          $ min: release
Nnckn ckn ckv vss vss nmos_lvt l=20n nfin=1          $ min: release
Npbd pb ab vdd vdd pmos_lvt l=20n nfin=1             $ min: release
Npbc xb ckn pb vdd pmos_lvt l=20n nfin=1             $ min: release
Nnbd xb ab vss vss nmos_lvt l=20n nfin=1             $ min: release
Npbp yb ckn vdd vdd pmos_lvt l=20n nfin=1            $ min: release
Nnbx yb xb mb vss nmos_lvt l=20n nfin=1              $ min: release
Nnbc mb ckn vss vss nmos_lvt l=20n nfin=1            $ min: release
Npby rq yb vdd vdd pmos_lvt l=20n nfin=1             $ min: release
Nnbc2 rq ckn kb vss nmos_lvt l=20n nfin=1            $ min: release
Nnby kb yb vss vss nmos_lvt l=20n nfin=1             $ min: release
Nprqb rqb rq vdd vdd pmos_lvt l=20n nfin=1           $ min: release
Nnrqb rqb rq vss vss nmos_lvt l=20n nfin=1           $ min: release
* ======== counter c3..c0 (flops hold cbI = not cI; cI = not cbI, static)
* decrement: d0 = not c0; d1 = XNOR(c1, c0); b1 = NOR(c0, c1); d2 = XOR(c2, b1);
* b2 = NOR(c0, c1, c2); d3 = XOR(c3, b2) (AOI22 gates, both polarities at hand)
Npd0 d0 c0 vdd vdd pmos_lvt l=20n nfin=1             $ min: counter
Nnd0 d0 c0 vss vss nmos_lvt l=20n nfin=1             $ min: counter
Npd1a pd1 c1 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd1b pd1 cb0 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npd1c d1 cb1 pd1 vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd1d d1 c0 pd1 vdd pmos_lvt l=20n nfin=1            $ min: counter
Nnd1a d1 c1 sd1a vss nmos_lvt l=20n nfin=1           $ min: counter
Nnd1b sd1a cb0 vss vss nmos_lvt l=20n nfin=1         $ min: counter
Nnd1c d1 cb1 sd1c vss nmos_lvt l=20n nfin=1          $ min: counter
Nnd1d sd1c c0 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Npb1a pb1 c0 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npb1b b1 c1 pb1 vdd pmos_lvt l=20n nfin=1            $ min: counter
Nnb1a b1 c0 vss vss nmos_lvt l=20n nfin=1            $ min: counter
Nnb1b b1 c1 vss vss nmos_lvt l=20n nfin=1            $ min: counter
Npb1i b1b b1 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnb1i b1b b1 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npd2a pd2 c2 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd2b pd2 b1 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd2c d2 cb2 pd2 vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd2d d2 b1b pd2 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnd2a d2 c2 sd2a vss nmos_lvt l=20n nfin=1           $ min: counter
Nnd2b sd2a b1 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Nnd2c d2 cb2 sd2c vss nmos_lvt l=20n nfin=1          $ min: counter
Nnd2d sd2c b1b vss vss nmos_lvt l=20n nfin=1         $ min: counter
Npb2a pb2a c0 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npb2b pb2b c1 pb2a vdd pmos_lvt l=20n nfin=1         $ min: counter
Npb2c b2 c2 pb2b vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnb2a b2 c0 vss vss nmos_lvt l=20n nfin=1            $ min: counter
Nnb2b b2 c1 vss vss nmos_lvt l=20n nfin=1            $ min: counter
Nnb2c b2 c2 vss vss nmos_lvt l=20n nfin=1            $ min: counter
Npb2i b2b b2 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnb2i b2b b2 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npd3a pd3 c3 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd3b pd3 b2 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd3c d3 cb3 pd3 vdd pmos_lvt l=20n nfin=1           $ min: counter
Npd3d d3 b2b pd3 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnd3a d3 c3 sd3a vss nmos_lvt l=20n nfin=1           $ min: counter
Nnd3b sd3a b2 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Nnd3c d3 cb3 sd3c vss nmos_lvt l=20n nfin=1          $ min: counter
Nnd3d sd3c b2b vss vss nmos_lvt l=20n nfin=1         $ min: counter
* next count nI = t ? mI : dI (mI = k(I+1), static), transmission gates
Nnn0a n0 t k1 vss nmos_lvt l=20n nfin=1              $ min: reload mux
Npn0a n0 tb k1 vdd pmos_lvt l=20n nfin=1             $ min: reload mux
Nnn0b n0 tb d0 vss nmos_lvt l=20n nfin=1             $ min: reload mux
Npn0b n0 t d0 vdd pmos_lvt l=20n nfin=1              $ min: reload mux
Nnn1a n1 t k2 vss nmos_lvt l=20n nfin=1              $ min: reload mux
Npn1a n1 tb k2 vdd pmos_lvt l=20n nfin=1             $ min: reload mux
Nnn1b n1 tb d1 vss nmos_lvt l=20n nfin=1             $ min: reload mux
Npn1b n1 t d1 vdd pmos_lvt l=20n nfin=1              $ min: reload mux
Nnn2a n2 t k3 vss nmos_lvt l=20n nfin=1              $ min: reload mux
Npn2a n2 tb k3 vdd pmos_lvt l=20n nfin=1             $ min: reload mux
Nnn2b n2 tb d2 vss nmos_lvt l=20n nfin=1             $ min: reload mux
Npn2b n2 t d2 vdd pmos_lvt l=20n nfin=1              $ min: reload mux
Nnn3a n3 t k4 vss nmos_lvt l=20n nfin=1              $ min: reload mux
Npn3a n3 tb k4 vdd pmos_lvt l=20n nfin=1             $ min: reload mux
Nnn3b n3 tb d3 vss nmos_lvt l=20n nfin=1             $ min: reload mux
Npn3b n3 t d3 vdd pmos_lvt l=20n nfin=1              $ min: reload mux
* flop cb0 = NAND(rqb, n0): c0+ = n0, forced 0 in reset
Npc0a pc0 rqb vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npc0b pc0 n0 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npc0c xc0 in pc0 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc0a xc0 rqb sc0 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc0b sc0 n0 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc0p yc0 in vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc0x yc0 xc0 mc0 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc0c mc0 in vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc0y cb0 yc0 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Nnc0c2 cb0 in kc0 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc0y kc0 yc0 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Npc0i c0 cb0 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc0i c0 cb0 vss vss nmos_lvt l=20n nfin=1           $ min: counter
* flop cb1 = NOR(rq, n1): c1+ = n1, forced 1 in reset
Npc1a pc1a rq vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npc1b pc1 n1 pc1a vdd pmos_lvt l=20n nfin=1          $ min: counter
Npc1c xc1 in pc1 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc1a xc1 rq vss vss nmos_lvt l=20n nfin=1           $ min: counter
Nnc1b xc1 n1 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc1p yc1 in vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc1x yc1 xc1 mc1 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc1c mc1 in vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc1y cb1 yc1 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Nnc1c2 cb1 in kc1 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc1y kc1 yc1 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Npc1i c1 cb1 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc1i c1 cb1 vss vss nmos_lvt l=20n nfin=1           $ min: counter
* flop cb2 = NAND(rqb, n2)
Npc2a pc2 rqb vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npc2b pc2 n2 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npc2c xc2 in pc2 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc2a xc2 rqb sc2 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc2b sc2 n2 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc2p yc2 in vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc2x yc2 xc2 mc2 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc2c mc2 in vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc2y cb2 yc2 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Nnc2c2 cb2 in kc2 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc2y kc2 yc2 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Npc2i c2 cb2 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc2i c2 cb2 vss vss nmos_lvt l=20n nfin=1           $ min: counter
* flop cb3 = NAND(rqb, n3)
Npc3a pc3 rqb vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Npc3b pc3 n3 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Npc3c xc3 in pc3 vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc3a xc3 rqb sc3 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc3b sc3 n3 vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc3p yc3 in vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc3x yc3 xc3 mc3 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc3c mc3 in vss vss nmos_lvt l=20n nfin=1           $ min: counter
Npc3y cb3 yc3 vdd vdd pmos_lvt l=20n nfin=1          $ min: counter
Nnc3c2 cb3 in kc3 vss nmos_lvt l=20n nfin=1          $ min: counter
Nnc3y kc3 yc3 vss vss nmos_lvt l=20n nfin=1          $ min: counter
Npc3i c3 cb3 vdd vdd pmos_lvt l=20n nfin=1           $ min: counter
Nnc3i c3 cb3 vss vss nmos_lvt l=20n nfin=1           $ min: counter
* flop tb = NAND(rqb, c1, cb0, cb2, cb3): t+ = (c = 2) and not reset; t = not tb = out
Npt1 pt rqb vdd vdd pmos_lvt l=20n nfin=1            $ min: terminal count
Npt2 pt c1 vdd vdd pmos_lvt l=20n nfin=1             $ min: terminal count
Npt3 pt cb0 vdd vdd pmos_lvt l=20n nfin=1            $ min: terminal count
Npt4 pt cb2 vdd vdd pmos_lvt l=20n nfin=1            $ min: terminal count
Npt5 pt cb3 vdd vdd pmos_lvt l=20n nfin=1            $ min: terminal count
Npt6 xt in pt vdd pmos_lvt l=20n nfin=1              $ min: terminal count
Nnt1 xt rqb st1 vss nmos_lvt l=20n nfin=1            $ min: terminal count
Nnt2 st1 c1 st2 vss nmos_lvt l=20n nfin=1            $ min: terminal count
Nnt3 st2 cb0 st3 vss nmos_lvt l=20n nfin=1           $ min: terminal count
Nnt4 st3 cb2 st4 vss nmos_lvt l=20n nfin=1           $ min: terminal count
Nnt5 st4 cb3 vss vss nmos_lvt l=20n nfin=1           $ min: terminal count
Nptp yt in vdd vdd pmos_lvt l=20n nfin=1             $ min: terminal count
Nntx yt xt mt vss nmos_lvt l=20n nfin=1              $ min: terminal count
Nntc mt in vss vss nmos_lvt l=20n nfin=1             $ min: terminal count
Npty tb yt vdd vdd pmos_lvt l=20n nfin=1             $ min: terminal count
Nntc2 tb in kt vss nmos_lvt l=20n nfin=1             $ min: terminal count
Nnty kt yt vss vss nmos_lvt l=20n nfin=1             $ min: terminal count
* t drives the five reload gates: two fins; out (= t) has its own inverter for the retimer
Npti t tb vdd vdd pmos_lvt l=20n nfin=2              $ 2 fins: five reload gates
Nnti t tb vss vss nmos_lvt l=20n nfin=2              $ 2 fins: five reload gates
Npto out tb vdd vdd pmos_lvt l=20n nfin=1            $ min: retimer input
Nnto out tb vss vss nmos_lvt l=20n nfin=1            $ min: retimer input
* ======== swallow bit sw, loaded with s together with M: w5 = t ? s : sw, swb = not w5, sw = not swb
Nnw5a w5 t k0 vss nmos_lvt l=20n nfin=1              $ min: swallow
Npw5a w5 tb k0 vdd pmos_lvt l=20n nfin=1             $ min: swallow
Nnw5b w5 tb sw vss nmos_lvt l=20n nfin=1             $ min: swallow
Npw5b w5 t sw vdd pmos_lvt l=20n nfin=1              $ min: swallow
Npswd psw w5 vdd vdd pmos_lvt l=20n nfin=1           $ min: swallow
Npswc xsw in psw vdd pmos_lvt l=20n nfin=1           $ min: swallow
Nnswd xsw w5 vss vss nmos_lvt l=20n nfin=1           $ min: swallow
Npswp ysw in vdd vdd pmos_lvt l=20n nfin=1           $ min: swallow
Nnswx ysw xsw msw vss nmos_lvt l=20n nfin=1          $ min: swallow
Nnswc msw in vss vss nmos_lvt l=20n nfin=1           $ min: swallow
Npswy swb ysw vdd vdd pmos_lvt l=20n nfin=1          $ min: swallow
Nnswc2 swb in ksw vss nmos_lvt l=20n nfin=1          $ min: swallow
Nnswy ksw ysw vss vss nmos_lvt l=20n nfin=1          $ min: swallow
Npswi sw swb vdd vdd pmos_lvt l=20n nfin=1           $ min: swallow
Nnswi sw swb vss vss nmos_lvt l=20n nfin=1           $ min: swallow
* ======== modulus control: mcb = NAND(c0, c1, cb2, cb3, sw), so mc = sw while c = 2 (registered,
* glitch-free); never in reset (c is held at 2, so c = 3 never occurs)
Npq1 pq c0 vdd vdd pmos_lvt l=20n nfin=1             $ min: modulus
Npq2 pq c1 vdd vdd pmos_lvt l=20n nfin=1             $ min: modulus
Npq3 pq cb2 vdd vdd pmos_lvt l=20n nfin=1            $ min: modulus
Npq4 pq cb3 vdd vdd pmos_lvt l=20n nfin=1            $ min: modulus
Npq5 pq sw vdd vdd pmos_lvt l=20n nfin=1             $ min: modulus
Npq6 xq in pq vdd pmos_lvt l=20n nfin=1              $ min: modulus
Nnq1 xq c0 sq1 vss nmos_lvt l=20n nfin=1             $ min: modulus
Nnq2 sq1 c1 sq2 vss nmos_lvt l=20n nfin=1            $ min: modulus
Nnq3 sq2 cb2 sq3 vss nmos_lvt l=20n nfin=1           $ min: modulus
Nnq4 sq3 cb3 sq4 vss nmos_lvt l=20n nfin=1           $ min: modulus
Nnq5 sq4 sw vss vss nmos_lvt l=20n nfin=1            $ min: modulus
Npqp yq in vdd vdd pmos_lvt l=20n nfin=1             $ min: modulus
Nnqx yq xq mq vss nmos_lvt l=20n nfin=1              $ min: modulus
Nnqc mq in vss vss nmos_lvt l=20n nfin=1             $ min: modulus
Npqy mcb yq vdd vdd pmos_lvt l=20n nfin=1            $ min: modulus
Nnqc2 mcb in kq vss nmos_lvt l=20n nfin=1            $ min: modulus
Nnqy kq yq vss vss nmos_lvt l=20n nfin=1             $ min: modulus
Npqi mc mcb vdd vdd pmos_lvt l=20n nfin=1            $ min: modulus
Nnqi mc mcb vss vss nmos_lvt l=20n nfin=1            $ min: modulus
* ======== local wiring, 0.15 fF a net
C1 pu1 vss '0.15f*wire'
C2 xu1 vss '0.15f*wire'
C3 yu1 vss '0.15f*wire'
C4 mu1 vss '0.15f*wire'
C5 u1 vss '0.15f*wire'
C6 ku1 vss '0.15f*wire'
C7 pu2 vss '0.15f*wire'
C8 xu2 vss '0.15f*wire'
C9 yu2 vss '0.15f*wire'
C10 mu2 vss '0.15f*wire'
C11 u2 vss '0.15f*wire'
C12 ku2 vss '0.15f*wire'
C19 nen vss '0.15f*wire'
C20 en vss '0.15f*wire'
C21 enb vss '0.15f*wire'
C22 w0 vss '0.15f*wire'
C23 k0 vss '0.15f*wire'
C24 pk0 vss '0.15f*wire'
C25 xk0 vss '0.15f*wire'
C26 yk0 vss '0.15f*wire'
C27 mk0 vss '0.15f*wire'
C28 kb0 vss '0.15f*wire'
C29 kk0 vss '0.15f*wire'
C30 w1 vss '0.15f*wire'
C31 k1 vss '0.15f*wire'
C32 pk1 vss '0.15f*wire'
C33 xk1 vss '0.15f*wire'
C34 yk1 vss '0.15f*wire'
C35 mk1 vss '0.15f*wire'
C36 kb1 vss '0.15f*wire'
C37 kk1 vss '0.15f*wire'
C38 w2 vss '0.15f*wire'
C39 k2 vss '0.15f*wire'
C40 pk2 vss '0.15f*wire'
C41 xk2 vss '0.15f*wire'
C42 yk2 vss '0.15f*wire'
C43 mk2 vss '0.15f*wire'
C44 kb2 vss '0.15f*wire'
C45 kk2 vss '0.15f*wire'
C46 w3 vss '0.15f*wire'
C47 k3 vss '0.15f*wire'
C48 pk3 vss '0.15f*wire'
C49 xk3 vss '0.15f*wire'
C50 yk3 vss '0.15f*wire'
C51 mk3 vss '0.15f*wire'
C52 kb3 vss '0.15f*wire'
C53 kk3 vss '0.15f*wire'
C54 w4 vss '0.15f*wire'
C55 k4 vss '0.15f*wire'
C56 pk4 vss '0.15f*wire'
C57 xk4 vss '0.15f*wire'
C58 yk4 vss '0.15f*wire'
C59 mk4 vss '0.15f*wire'
C60 kb4 vss '0.15f*wire'
C61 kk4 vss '0.15f*wire'
C62 pa vss '0.15f*wire'
C63 xa vss '0.15f*wire'
C64 ya vss '0.15f*wire'
C65 ma vss '0.15f*wire'
C66 ab vss '0.15f*wire'
C67 ka vss '0.15f*wire'
C68 ckn vss '0.15f*wire'
C69 pb vss '0.15f*wire'
C70 xb vss '0.15f*wire'
C71 yb vss '0.15f*wire'
C72 mb vss '0.15f*wire'
C73 rq vss '0.15f*wire'
C74 kb vss '0.15f*wire'
C75 rqb vss '0.15f*wire'
C76 d0 vss '0.15f*wire'
C77 c0 vss '0.15f*wire'
C78 pd1 vss '0.15f*wire'
C79 c1 vss '0.15f*wire'
C80 cb0 vss '0.15f*wire'
C81 d1 vss '0.15f*wire'
C82 cb1 vss '0.15f*wire'
C83 sd1a vss '0.15f*wire'
C84 sd1c vss '0.15f*wire'
C85 pb1 vss '0.15f*wire'
C86 b1 vss '0.15f*wire'
C87 b1b vss '0.15f*wire'
C88 pd2 vss '0.15f*wire'
C89 c2 vss '0.15f*wire'
C90 d2 vss '0.15f*wire'
C91 cb2 vss '0.15f*wire'
C92 sd2a vss '0.15f*wire'
C93 sd2c vss '0.15f*wire'
C94 pb2a vss '0.15f*wire'
C95 pb2b vss '0.15f*wire'
C96 b2 vss '0.15f*wire'
C97 b2b vss '0.15f*wire'
C98 pd3 vss '0.15f*wire'
C99 c3 vss '0.15f*wire'
C100 d3 vss '0.15f*wire'
C101 cb3 vss '0.15f*wire'
C102 sd3a vss '0.15f*wire'
C103 sd3c vss '0.15f*wire'
C104 n0 vss '0.15f*wire'
C105 t vss '0.15f*wire'
C106 tb vss '0.15f*wire'
C107 n1 vss '0.15f*wire'
C108 n2 vss '0.15f*wire'
C109 n3 vss '0.15f*wire'
C110 pc0 vss '0.15f*wire'
C111 xc0 vss '0.15f*wire'
C112 sc0 vss '0.15f*wire'
C113 yc0 vss '0.15f*wire'
C114 mc0 vss '0.15f*wire'
C115 kc0 vss '0.15f*wire'
C116 pc1a vss '0.15f*wire'
C117 pc1 vss '0.15f*wire'
C118 xc1 vss '0.15f*wire'
C119 yc1 vss '0.15f*wire'
C120 mc1 vss '0.15f*wire'
C121 kc1 vss '0.15f*wire'
C122 pc2 vss '0.15f*wire'
C123 xc2 vss '0.15f*wire'
C124 sc2 vss '0.15f*wire'
C125 yc2 vss '0.15f*wire'
C126 mc2 vss '0.15f*wire'
C127 kc2 vss '0.15f*wire'
C128 pc3 vss '0.15f*wire'
C129 xc3 vss '0.15f*wire'
C130 sc3 vss '0.15f*wire'
C131 yc3 vss '0.15f*wire'
C132 mc3 vss '0.15f*wire'
C133 kc3 vss '0.15f*wire'
C134 pt vss '0.15f*wire'
C135 xt vss '0.15f*wire'
C136 st1 vss '0.15f*wire'
C137 st2 vss '0.15f*wire'
C138 st3 vss '0.15f*wire'
C139 st4 vss '0.15f*wire'
C140 yt vss '0.15f*wire'
C141 mt vss '0.15f*wire'
C142 kt vss '0.15f*wire'
C143 w5 vss '0.15f*wire'
C144 sw vss '0.15f*wire'
C145 psw vss '0.15f*wire'
C146 xsw vss '0.15f*wire'
C147 ysw vss '0.15f*wire'
C148 msw vss '0.15f*wire'
C149 swb vss '0.15f*wire'
C150 ksw vss '0.15f*wire'
C151 pq vss '0.15f*wire'
C152 xq vss '0.15f*wire'
C153 sq1 vss '0.15f*wire'
C154 sq2 vss '0.15f*wire'
C155 sq3 vss '0.15f*wire'
C156 sq4 vss '0.15f*wire'
C157 yq vss '0.15f*wire'
C158 mq vss '0.15f*wire'
C159 mcb vss '0.15f*wire'
C160 kq vss '0.15f*wire'
.ends div_mmd
