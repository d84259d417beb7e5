* div_mmd: Conrill multi-modulus counter, with the 2/3 prescaler a pulse-swallow divider by r = 14..28.
* Ports: in (ckp, the prescaler output), ckv (DCO clock, for the reset release), ref (250 MHz reference),
* r0..r4 (ratio from the logic, bit 0 first, binary 14..28, changing shortly after a ref falling edge),
* rst (mmd_rst, high holds the counter; from the logic, changes on ckl), mc (modulus control to
* div_presc), out (one ckp period high per divider period; its rising edge is the divider edge), vdd, vss.
* Function: r = 2 M + S with M = r[4:1] (7..14) and S = r0. A 4-bit down counter c on rising ckp runs
* M, M-1, .., 1; t is high while c = 1 and reloads c with M (and the swallow bit sw with S) on the next
* edge, so each divider period is M ckp periods. mc = sw while c = 2 stretches the last ckp period before
* t rises to three DCO periods: 2 M + S DCO periods in all. The period that starts as t rises is always
* two DCO periods, so the retimer sees the same delay whatever S (a stretch there would move div_rt).
* Ratio capture (a change at any instant gives one whole period of the old or the new ratio): r is copied
* into a ckp-timed register (m, s) on the second or third ckp edge after ref falls (ref is sampled on
* ckp by u1, u2, u3; en = ref fell two samples ago; u1 has a whole ckp period to resolve), when r has
* been still for two ckp periods; M and S are taken from the copy on one edge together, so a copy that
* changes on that edge gives the old pair. Latency (arithmetic, not simulated): a ratio registered on
* ckl k reaches the copy 2 to 3 ckp periods later (4 if u1 resolves late), at most 2 ns after ckl at
* 4 GHz; the reload that starts the period ending on divider edge k+2 comes one ckp period after t rises,
* about T/2 + 60 ps before div_rt k+1, i.e. near ref + 0.28 ns in lock (ref to div_rt 400 ps): at least
* 0.48 ns after the copy at 4 to 6 GHz, and well after the reload for edge k+1, so the ratio registered
* on ckl k shapes divider edge k+2 (architecture, Frequency plan).
* Reset: rst is sampled on ref rising (flop A) and then on a falling ckv (flop B, half a DCO period
* from any ckp edge). While B is high the counter holds c = 2, t = 0, mc = 0 (the prescaler divides by
* 2, so div_cnt counts the DCO during the band search). The first ckp edge after B falls raises t: the
* first divider edge is taken within three DCO periods of the first DCO edge after the ref rising edge
* that saw rst low, and the periods from it are whole ratios (review R1).
* Flops are true single-phase-clock (TSPC, dynamic; ckp, ckv and ref never stop while the loop runs):
* stage 1 is an inverting gate G of the inputs while the clock is low, and the output is G at the
* rising edge. Names: xNAME stage 1, yNAME stage 2 (precharged while the clock is low), NAME output.
* All devices are one fin: ckp is at most 7 GHz (1.1 x the top at ff_cold), the slowest loop (c to d to
* n to stage 1) is about six gates, and one fin keeps the ckp load small.
* Budget (architecture, Blocks ports and budgets): correct up to 1.1 x the DCO's top frequency at every
* corner; divider <= 2 mW at tt.
.subckt div_mmd in ckv ref r0 r1 r2 r3 r4 rst mc out vdd vss
* ======== ref sampled on ckp: u1 = not ref, u2 = ref (one edge later), u3 = not u2 (one edge later)
Npu1d pu1 ref vdd vdd pmos_lvt l=20n nfin=1
Npu1c xu1 in pu1 vdd pmos_lvt l=20n nfin=1
Nnu1d xu1 ref vss vss nmos_lvt l=20n nfin=1
Npu1p yu1 in vdd vdd pmos_lvt l=20n nfin=1
Nnu1x yu1 xu1 mu1 vss nmos_lvt l=20n nfin=1
Nnu1c mu1 in vss vss nmos_lvt l=20n nfin=1
Npu1y u1 yu1 vdd vdd pmos_lvt l=20n nfin=1
Nnu1c2 u1 in ku1 vss nmos_lvt l=20n nfin=1
Nnu1y ku1 yu1 vss vss nmos_lvt l=20n nfin=1
Npu2d pu2 u1 vdd vdd pmos_lvt l=20n nfin=1
Npu2c xu2 in pu2 vdd pmos_lvt l=20n nfin=1
Nnu2d xu2 u1 vss vss nmos_lvt l=20n nfin=1
Npu2p yu2 in vdd vdd pmos_lvt l=20n nfin=1
Nnu2x yu2 xu2 mu2 vss nmos_lvt l=20n nfin=1
Nnu2c mu2 in vss vss nmos_lvt l=20n nfin=1
Npu2y u2 yu2 vdd vdd pmos_lvt l=20n nfin=1
Nnu2c2 u2 in ku2 vss nmos_lvt l=20n nfin=1
Nnu2y ku2 yu2 vss vss nmos_lvt l=20n nfin=1
Npu3d pu3 u2 vdd vdd pmos_lvt l=20n nfin=1
Npu3c xu3 in pu3 vdd pmos_lvt l=20n nfin=1
Nnu3d xu3 u2 vss vss nmos_lvt l=20n nfin=1
Npu3p yu3 in vdd vdd pmos_lvt l=20n nfin=1
Nnu3x yu3 xu3 mu3 vss nmos_lvt l=20n nfin=1
Nnu3c mu3 in vss vss nmos_lvt l=20n nfin=1
Npu3y u3 yu3 vdd vdd pmos_lvt l=20n nfin=1
Nnu3c2 u3 in ku3 vss nmos_lvt l=20n nfin=1
Nnu3y ku3 yu3 vss vss nmos_lvt l=20n nfin=1
* en = NOR(u2, u3): ref was high two samples back and low one sample back; enb = not en
Npen1 pen u2 vdd vdd pmos_lvt l=20n nfin=1
Npen2 en u3 pen vdd pmos_lvt l=20n nfin=1
Nnen1 en u2 vss vss nmos_lvt l=20n nfin=1
Nnen2 en u3 vss vss nmos_lvt l=20n nfin=1
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1
Nnenb enb en vss vss nmos_lvt l=20n nfin=1
* ======== ratio copy: k0 = s (r0), k1..k4 = m0..m3 (r1..r4). wJ = en ? rJ : kJ (transmission gates fed
* by static drivers only), flop kbJ = not wJ, kJ = not kbJ (static, feeds the counter and the hold path)
Nnw0a w0 en r0 vss nmos_lvt l=20n nfin=1
Npw0a w0 enb r0 vdd pmos_lvt l=20n nfin=1
Nnw0b w0 enb k0 vss nmos_lvt l=20n nfin=1
Npw0b w0 en k0 vdd pmos_lvt l=20n nfin=1
Npk0d pk0 w0 vdd vdd pmos_lvt l=20n nfin=1
Npk0c xk0 in pk0 vdd pmos_lvt l=20n nfin=1
Nnk0d xk0 w0 vss vss nmos_lvt l=20n nfin=1
Npk0p yk0 in vdd vdd pmos_lvt l=20n nfin=1
Nnk0x yk0 xk0 mk0 vss nmos_lvt l=20n nfin=1
Nnk0c mk0 in vss vss nmos_lvt l=20n nfin=1
Npk0y kb0 yk0 vdd vdd pmos_lvt l=20n nfin=1
Nnk0c2 kb0 in kk0 vss nmos_lvt l=20n nfin=1
Nnk0y kk0 yk0 vss vss nmos_lvt l=20n nfin=1
Npk0i k0 kb0 vdd vdd pmos_lvt l=20n nfin=1
Nnk0i k0 kb0 vss vss nmos_lvt l=20n nfin=1
Nnw1a w1 en r1 vss nmos_lvt l=20n nfin=1
Npw1a w1 enb r1 vdd pmos_lvt l=20n nfin=1
Nnw1b w1 enb k1 vss nmos_lvt l=20n nfin=1
Npw1b w1 en k1 vdd pmos_lvt l=20n nfin=1
Npk1d pk1 w1 vdd vdd pmos_lvt l=20n nfin=1
Npk1c xk1 in pk1 vdd pmos_lvt l=20n nfin=1
Nnk1d xk1 w1 vss vss nmos_lvt l=20n nfin=1
Npk1p yk1 in vdd vdd pmos_lvt l=20n nfin=1
Nnk1x yk1 xk1 mk1 vss nmos_lvt l=20n nfin=1
Nnk1c mk1 in vss vss nmos_lvt l=20n nfin=1
Npk1y kb1 yk1 vdd vdd pmos_lvt l=20n nfin=1
Nnk1c2 kb1 in kk1 vss nmos_lvt l=20n nfin=1
Nnk1y kk1 yk1 vss vss nmos_lvt l=20n nfin=1
Npk1i k1 kb1 vdd vdd pmos_lvt l=20n nfin=1
Nnk1i k1 kb1 vss vss nmos_lvt l=20n nfin=1
Nnw2a w2 en r2 vss nmos_lvt l=20n nfin=1
Npw2a w2 enb r2 vdd pmos_lvt l=20n nfin=1
Nnw2b w2 enb k2 vss nmos_lvt l=20n nfin=1
Npw2b w2 en k2 vdd pmos_lvt l=20n nfin=1
Npk2d pk2 w2 vdd vdd pmos_lvt l=20n nfin=1
Npk2c xk2 in pk2 vdd pmos_lvt l=20n nfin=1
Nnk2d xk2 w2 vss vss nmos_lvt l=20n nfin=1
Npk2p yk2 in vdd vdd pmos_lvt l=20n nfin=1
Nnk2x yk2 xk2 mk2 vss nmos_lvt l=20n nfin=1
Nnk2c mk2 in vss vss nmos_lvt l=20n nfin=1
Npk2y kb2 yk2 vdd vdd pmos_lvt l=20n nfin=1
Nnk2c2 kb2 in kk2 vss nmos_lvt l=20n nfin=1
Nnk2y kk2 yk2 vss vss nmos_lvt l=20n nfin=1
Npk2i k2 kb2 vdd vdd pmos_lvt l=20n nfin=1
Nnk2i k2 kb2 vss vss nmos_lvt l=20n nfin=1
Nnw3a w3 en r3 vss nmos_lvt l=20n nfin=1
Npw3a w3 enb r3 vdd pmos_lvt l=20n nfin=1
Nnw3b w3 enb k3 vss nmos_lvt l=20n nfin=1
Npw3b w3 en k3 vdd pmos_lvt l=20n nfin=1
Npk3d pk3 w3 vdd vdd pmos_lvt l=20n nfin=1
Npk3c xk3 in pk3 vdd pmos_lvt l=20n nfin=1
Nnk3d xk3 w3 vss vss nmos_lvt l=20n nfin=1
Npk3p yk3 in vdd vdd pmos_lvt l=20n nfin=1
Nnk3x yk3 xk3 mk3 vss nmos_lvt l=20n nfin=1
Nnk3c mk3 in vss vss nmos_lvt l=20n nfin=1
Npk3y kb3 yk3 vdd vdd pmos_lvt l=20n nfin=1
Nnk3c2 kb3 in kk3 vss nmos_lvt l=20n nfin=1
Nnk3y kk3 yk3 vss vss nmos_lvt l=20n nfin=1
Npk3i k3 kb3 vdd vdd pmos_lvt l=20n nfin=1
Nnk3i k3 kb3 vss vss nmos_lvt l=20n nfin=1
Nnw4a w4 en r4 vss nmos_lvt l=20n nfin=1
Npw4a w4 enb r4 vdd pmos_lvt l=20n nfin=1
Nnw4b w4 enb k4 vss nmos_lvt l=20n nfin=1
Npw4b w4 en k4 vdd pmos_lvt l=20n nfin=1
Npk4d pk4 w4 vdd vdd pmos_lvt l=20n nfin=1
Npk4c xk4 in pk4 vdd pmos_lvt l=20n nfin=1
Nnk4d xk4 w4 vss vss nmos_lvt l=20n nfin=1
Npk4p yk4 in vdd vdd pmos_lvt l=20n nfin=1
Nnk4x yk4 xk4 mk4 vss nmos_lvt l=20n nfin=1
Nnk4c mk4 in vss vss nmos_lvt l=20n nfin=1
Npk4y kb4 yk4 vdd vdd pmos_lvt l=20n nfin=1
Nnk4c2 kb4 in kk4 vss nmos_lvt l=20n nfin=1
Nnk4y kk4 yk4 vss vss nmos_lvt l=20n nfin=1
Npk4i k4 kb4 vdd vdd pmos_lvt l=20n nfin=1
Nnk4i k4 kb4 vss vss nmos_lvt l=20n nfin=1
* ======== reset: A on rising ref (ab = not rst), ckn = not ckv, B on rising ckn = falling ckv
* (rq = rst, half a DCO period away from every ckp edge); rqb = not rq
Npad pa rst vdd vdd pmos_lvt l=20n nfin=1
Npac xa ref pa vdd pmos_lvt l=20n nfin=1
Nnad xa rst vss vss nmos_lvt l=20n nfin=1
Npap ya ref vdd vdd pmos_lvt l=20n nfin=1
Nnax ya xa ma vss nmos_lvt l=20n nfin=1
Nnac ma ref vss vss nmos_lvt l=20n nfin=1
Npay ab ya vdd vdd pmos_lvt l=20n nfin=1
Nnac2 ab ref ka vss nmos_lvt l=20n nfin=1
Nnay ka ya vss vss nmos_lvt l=20n nfin=1
Npckn ckn ckv vdd vdd pmos_lvt l=20n nfin=1
Nnckn ckn ckv vss vss nmos_lvt l=20n nfin=1
Npbd pb ab vdd vdd pmos_lvt l=20n nfin=1
Npbc xb ckn pb vdd pmos_lvt l=20n nfin=1
Nnbd xb ab vss vss nmos_lvt l=20n nfin=1
Npbp yb ckn vdd vdd pmos_lvt l=20n nfin=1
Nnbx yb xb mb vss nmos_lvt l=20n nfin=1
Nnbc mb ckn vss vss nmos_lvt l=20n nfin=1
Npby rq yb vdd vdd pmos_lvt l=20n nfin=1
Nnbc2 rq ckn kb vss nmos_lvt l=20n nfin=1
Nnby kb yb vss vss nmos_lvt l=20n nfin=1
Nprqb rqb rq vdd vdd pmos_lvt l=20n nfin=1
Nnrqb rqb rq vss vss nmos_lvt l=20n nfin=1
* ======== counter c3..c0 (flops hold cbI = not cI; cI = not cbI, static)
* decrement: d0 = not c0; d1 = XNOR(c1, c0); b1 = NOR(c0, c1); d2 = XOR(c2, b1);
* b2 = NOR(c0, c1, c2); d3 = XOR(c3, b2) (AOI22 gates, both polarities at hand)
Npd0 d0 c0 vdd vdd pmos_lvt l=20n nfin=1
Nnd0 d0 c0 vss vss nmos_lvt l=20n nfin=1
Npd1a pd1 c1 vdd vdd pmos_lvt l=20n nfin=1
Npd1b pd1 cb0 vdd vdd pmos_lvt l=20n nfin=1
Npd1c d1 cb1 pd1 vdd pmos_lvt l=20n nfin=1
Npd1d d1 c0 pd1 vdd pmos_lvt l=20n nfin=1
Nnd1a d1 c1 sd1a vss nmos_lvt l=20n nfin=1
Nnd1b sd1a cb0 vss vss nmos_lvt l=20n nfin=1
Nnd1c d1 cb1 sd1c vss nmos_lvt l=20n nfin=1
Nnd1d sd1c c0 vss vss nmos_lvt l=20n nfin=1
Npb1a pb1 c0 vdd vdd pmos_lvt l=20n nfin=1
Npb1b b1 c1 pb1 vdd pmos_lvt l=20n nfin=1
Nnb1a b1 c0 vss vss nmos_lvt l=20n nfin=1
Nnb1b b1 c1 vss vss nmos_lvt l=20n nfin=1
Npb1i b1b b1 vdd vdd pmos_lvt l=20n nfin=1
Nnb1i b1b b1 vss vss nmos_lvt l=20n nfin=1
Npd2a pd2 c2 vdd vdd pmos_lvt l=20n nfin=1
Npd2b pd2 b1 vdd vdd pmos_lvt l=20n nfin=1
Npd2c d2 cb2 pd2 vdd pmos_lvt l=20n nfin=1
Npd2d d2 b1b pd2 vdd pmos_lvt l=20n nfin=1
Nnd2a d2 c2 sd2a vss nmos_lvt l=20n nfin=1
Nnd2b sd2a b1 vss vss nmos_lvt l=20n nfin=1
Nnd2c d2 cb2 sd2c vss nmos_lvt l=20n nfin=1
Nnd2d sd2c b1b vss vss nmos_lvt l=20n nfin=1
Npb2a pb2a c0 vdd vdd pmos_lvt l=20n nfin=1
Npb2b pb2b c1 pb2a vdd pmos_lvt l=20n nfin=1
Npb2c b2 c2 pb2b vdd pmos_lvt l=20n nfin=1
Nnb2a b2 c0 vss vss nmos_lvt l=20n nfin=1
Nnb2b b2 c1 vss vss nmos_lvt l=20n nfin=1
Nnb2c b2 c2 vss vss nmos_lvt l=20n nfin=1
Npb2i b2b b2 vdd vdd pmos_lvt l=20n nfin=1
Nnb2i b2b b2 vss vss nmos_lvt l=20n nfin=1
Npd3a pd3 c3 vdd vdd pmos_lvt l=20n nfin=1
Npd3b pd3 b2 vdd vdd pmos_lvt l=20n nfin=1
Npd3c d3 cb3 pd3 vdd pmos_lvt l=20n nfin=1
Npd3d d3 b2b pd3 vdd pmos_lvt l=20n nfin=1
Nnd3a d3 c3 sd3a vss nmos_lvt l=20n nfin=1
Nnd3b sd3a b2 vss vss nmos_lvt l=20n nfin=1
Nnd3c d3 cb3 sd3c vss nmos_lvt l=20n nfin=1
Nnd3d sd3c b2b vss vss nmos_lvt l=20n nfin=1
* next count nI = t ? mI : dI (mI = k(I+1), static), transmission gates
Nnn0a n0 t k1 vss nmos_lvt l=20n nfin=1
Npn0a n0 tb k1 vdd pmos_lvt l=20n nfin=1
Nnn0b n0 tb d0 vss nmos_lvt l=20n nfin=1
Npn0b n0 t d0 vdd pmos_lvt l=20n nfin=1
Nnn1a n1 t k2 vss nmos_lvt l=20n nfin=1
Npn1a n1 tb k2 vdd pmos_lvt l=20n nfin=1
Nnn1b n1 tb d1 vss nmos_lvt l=20n nfin=1
Npn1b n1 t d1 vdd pmos_lvt l=20n nfin=1
Nnn2a n2 t k3 vss nmos_lvt l=20n nfin=1
Npn2a n2 tb k3 vdd pmos_lvt l=20n nfin=1
Nnn2b n2 tb d2 vss nmos_lvt l=20n nfin=1
Npn2b n2 t d2 vdd pmos_lvt l=20n nfin=1
Nnn3a n3 t k4 vss nmos_lvt l=20n nfin=1
Npn3a n3 tb k4 vdd pmos_lvt l=20n nfin=1
Nnn3b n3 tb d3 vss nmos_lvt l=20n nfin=1
Npn3b n3 t d3 vdd pmos_lvt l=20n nfin=1
* flop cb0 = NAND(rqb, n0): c0+ = n0, forced 0 in reset
Npc0a pc0 rqb vdd vdd pmos_lvt l=20n nfin=1
Npc0b pc0 n0 vdd vdd pmos_lvt l=20n nfin=1
Npc0c xc0 in pc0 vdd pmos_lvt l=20n nfin=1
Nnc0a xc0 rqb sc0 vss nmos_lvt l=20n nfin=1
Nnc0b sc0 n0 vss vss nmos_lvt l=20n nfin=1
Npc0p yc0 in vdd vdd pmos_lvt l=20n nfin=1
Nnc0x yc0 xc0 mc0 vss nmos_lvt l=20n nfin=1
Nnc0c mc0 in vss vss nmos_lvt l=20n nfin=1
Npc0y cb0 yc0 vdd vdd pmos_lvt l=20n nfin=1
Nnc0c2 cb0 in kc0 vss nmos_lvt l=20n nfin=1
Nnc0y kc0 yc0 vss vss nmos_lvt l=20n nfin=1
Npc0i c0 cb0 vdd vdd pmos_lvt l=20n nfin=1
Nnc0i c0 cb0 vss vss nmos_lvt l=20n nfin=1
* flop cb1 = NOR(rq, n1): c1+ = n1, forced 1 in reset
Npc1a pc1a rq vdd vdd pmos_lvt l=20n nfin=1
Npc1b pc1 n1 pc1a vdd pmos_lvt l=20n nfin=1
Npc1c xc1 in pc1 vdd pmos_lvt l=20n nfin=1
Nnc1a xc1 rq vss vss nmos_lvt l=20n nfin=1
Nnc1b xc1 n1 vss vss nmos_lvt l=20n nfin=1
Npc1p yc1 in vdd vdd pmos_lvt l=20n nfin=1
Nnc1x yc1 xc1 mc1 vss nmos_lvt l=20n nfin=1
Nnc1c mc1 in vss vss nmos_lvt l=20n nfin=1
Npc1y cb1 yc1 vdd vdd pmos_lvt l=20n nfin=1
Nnc1c2 cb1 in kc1 vss nmos_lvt l=20n nfin=1
Nnc1y kc1 yc1 vss vss nmos_lvt l=20n nfin=1
Npc1i c1 cb1 vdd vdd pmos_lvt l=20n nfin=1
Nnc1i c1 cb1 vss vss nmos_lvt l=20n nfin=1
* flop cb2 = NAND(rqb, n2)
Npc2a pc2 rqb vdd vdd pmos_lvt l=20n nfin=1
Npc2b pc2 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc2c xc2 in pc2 vdd pmos_lvt l=20n nfin=1
Nnc2a xc2 rqb sc2 vss nmos_lvt l=20n nfin=1
Nnc2b sc2 n2 vss vss nmos_lvt l=20n nfin=1
Npc2p yc2 in vdd vdd pmos_lvt l=20n nfin=1
Nnc2x yc2 xc2 mc2 vss nmos_lvt l=20n nfin=1
Nnc2c mc2 in vss vss nmos_lvt l=20n nfin=1
Npc2y cb2 yc2 vdd vdd pmos_lvt l=20n nfin=1
Nnc2c2 cb2 in kc2 vss nmos_lvt l=20n nfin=1
Nnc2y kc2 yc2 vss vss nmos_lvt l=20n nfin=1
Npc2i c2 cb2 vdd vdd pmos_lvt l=20n nfin=1
Nnc2i c2 cb2 vss vss nmos_lvt l=20n nfin=1
* flop cb3 = NAND(rqb, n3)
Npc3a pc3 rqb vdd vdd pmos_lvt l=20n nfin=1
Npc3b pc3 n3 vdd vdd pmos_lvt l=20n nfin=1
Npc3c xc3 in pc3 vdd pmos_lvt l=20n nfin=1
Nnc3a xc3 rqb sc3 vss nmos_lvt l=20n nfin=1
Nnc3b sc3 n3 vss vss nmos_lvt l=20n nfin=1
Npc3p yc3 in vdd vdd pmos_lvt l=20n nfin=1
Nnc3x yc3 xc3 mc3 vss nmos_lvt l=20n nfin=1
Nnc3c mc3 in vss vss nmos_lvt l=20n nfin=1
Npc3y cb3 yc3 vdd vdd pmos_lvt l=20n nfin=1
Nnc3c2 cb3 in kc3 vss nmos_lvt l=20n nfin=1
Nnc3y kc3 yc3 vss vss nmos_lvt l=20n nfin=1
Npc3i c3 cb3 vdd vdd pmos_lvt l=20n nfin=1
Nnc3i c3 cb3 vss vss nmos_lvt l=20n nfin=1
* flop tb = NAND(rqb, c1, cb0, cb2, cb3): t+ = (c = 2) and not reset; t = not tb = out
Npt1 pt rqb vdd vdd pmos_lvt l=20n nfin=1
Npt2 pt c1 vdd vdd pmos_lvt l=20n nfin=1
Npt3 pt cb0 vdd vdd pmos_lvt l=20n nfin=1
Npt4 pt cb2 vdd vdd pmos_lvt l=20n nfin=1
Npt5 pt cb3 vdd vdd pmos_lvt l=20n nfin=1
Npt6 xt in pt vdd pmos_lvt l=20n nfin=1
Nnt1 xt rqb st1 vss nmos_lvt l=20n nfin=1
Nnt2 st1 c1 st2 vss nmos_lvt l=20n nfin=1
Nnt3 st2 cb0 st3 vss nmos_lvt l=20n nfin=1
Nnt4 st3 cb2 st4 vss nmos_lvt l=20n nfin=1
Nnt5 st4 cb3 vss vss nmos_lvt l=20n nfin=1
Nptp yt in vdd vdd pmos_lvt l=20n nfin=1
Nntx yt xt mt vss nmos_lvt l=20n nfin=1
Nntc mt in vss vss nmos_lvt l=20n nfin=1
Npty tb yt vdd vdd pmos_lvt l=20n nfin=1
Nntc2 tb in kt vss nmos_lvt l=20n nfin=1
Nnty kt yt vss vss nmos_lvt l=20n nfin=1
* t drives the five reload gates: two fins; out (= t) has its own inverter for the retimer
Npti t tb vdd vdd pmos_lvt l=20n nfin=2
Nnti t tb vss vss nmos_lvt l=20n nfin=2
Npto out tb vdd vdd pmos_lvt l=20n nfin=1
Nnto out tb vss vss nmos_lvt l=20n nfin=1
* ======== swallow bit sw, loaded with s together with M: w5 = t ? s : sw, swb = not w5, sw = not swb
Nnw5a w5 t k0 vss nmos_lvt l=20n nfin=1
Npw5a w5 tb k0 vdd pmos_lvt l=20n nfin=1
Nnw5b w5 tb sw vss nmos_lvt l=20n nfin=1
Npw5b w5 t sw vdd pmos_lvt l=20n nfin=1
Npswd psw w5 vdd vdd pmos_lvt l=20n nfin=1
Npswc xsw in psw vdd pmos_lvt l=20n nfin=1
Nnswd xsw w5 vss vss nmos_lvt l=20n nfin=1
Npswp ysw in vdd vdd pmos_lvt l=20n nfin=1
Nnswx ysw xsw msw vss nmos_lvt l=20n nfin=1
Nnswc msw in vss vss nmos_lvt l=20n nfin=1
Npswy swb ysw vdd vdd pmos_lvt l=20n nfin=1
Nnswc2 swb in ksw vss nmos_lvt l=20n nfin=1
Nnswy ksw ysw vss vss nmos_lvt l=20n nfin=1
Npswi sw swb vdd vdd pmos_lvt l=20n nfin=1
Nnswi sw swb vss vss nmos_lvt l=20n nfin=1
* ======== modulus control: mcb = NAND(c0, c1, cb2, cb3, sw), so mc = sw while c = 2 (registered,
* glitch-free); never in reset (c is held at 2, so c = 3 never occurs)
Npq1 pq c0 vdd vdd pmos_lvt l=20n nfin=1
Npq2 pq c1 vdd vdd pmos_lvt l=20n nfin=1
Npq3 pq cb2 vdd vdd pmos_lvt l=20n nfin=1
Npq4 pq cb3 vdd vdd pmos_lvt l=20n nfin=1
Npq5 pq sw vdd vdd pmos_lvt l=20n nfin=1
Npq6 xq in pq vdd pmos_lvt l=20n nfin=1
Nnq1 xq c0 sq1 vss nmos_lvt l=20n nfin=1
Nnq2 sq1 c1 sq2 vss nmos_lvt l=20n nfin=1
Nnq3 sq2 cb2 sq3 vss nmos_lvt l=20n nfin=1
Nnq4 sq3 cb3 sq4 vss nmos_lvt l=20n nfin=1
Nnq5 sq4 sw vss vss nmos_lvt l=20n nfin=1
Npqp yq in vdd vdd pmos_lvt l=20n nfin=1
Nnqx yq xq mq vss nmos_lvt l=20n nfin=1
Nnqc mq in vss vss nmos_lvt l=20n nfin=1
Npqy mcb yq vdd vdd pmos_lvt l=20n nfin=1
Nnqc2 mcb in kq vss nmos_lvt l=20n nfin=1
Nnqy kq yq vss vss nmos_lvt l=20n nfin=1
Npqi mc mcb vdd vdd pmos_lvt l=20n nfin=1
Nnqi mc mcb vss vss nmos_lvt l=20n nfin=1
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
C13 pu3 vss '0.15f*wire'
C14 xu3 vss '0.15f*wire'
C15 yu3 vss '0.15f*wire'
C16 mu3 vss '0.15f*wire'
C17 u3 vss '0.15f*wire'
C18 ku3 vss '0.15f*wire'
C19 pen vss '0.15f*wire'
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
