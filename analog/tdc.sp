*-------------------------------------------------------------------------------
* tdc.sp  Time-to-digital converter: 1-1 MASH of gated rings
*-------------------------------------------------------------------------------
* Parent: wires the leaves only (tdc_front, tdc_gro twice, tdc_cnt, tdc_resid); 1f*wire on each net
* between two leaves. Decks .include this file after $SIGNOFF_NETLIST (the same leaves: ngspice keeps
* the first definition and warns on the second).
*   front: start = ref, stop = div_rt -> en1 (stage 1 window, from the first rising edge to the second)
*          and sgn (1 when div_rt came first); cal high: en1 runs one whole reference period.
*   gro1:  stage 1 ring, held between windows; p1 = its five state bits (p1k = ring node k, buffered);
*          phase 0 (g1_0) goes to the counter, which regenerates it and returns it as p1_0.
*   cnt:   6-bit ripple counter of g1_0's rising edges, free running, never reset (c1, modulo 64).
*   resid: en2 from the last ring-1 edge plus C1 to en1's end plus C2 (stage 1's residue plus C2 - C1).
*   gro2:  stage 2 ring, held between windows; p2 = its state bits. Its window is shorter than one ring
*          period (C2 - C1 plus at most one step: 1 to 7 steps measured), so its position modulo 10
*          (the state) is all the decode needs: stage 2 has no counter.
* Ports: ref div_rt cal sgn c1_0..c1_5 p1_0..p1_4 p2_0..p2_4 vdd vss. The words go to the logic, which
* registers them on ckl (ref falling); their nets carry 1f*wire here.
* Status: stage 1 counts every edge at the six points (first-order shaped); the residue path does not
* yet measure stage 1's error, so the decode reads stage 1 alone by default (SECOND_ORDER = 0 in
* rtl/conrill_tdc_decode.sv; doc/notes/tdc-residue.md).
* Decode: rtl/conrill_tdc_decode.sv, raw = {p2[4:0], 4'b0, p1[4:0], c1[5:0], sgn}.
* Changed from the proposed interface: no ckl port (the front times its own reset from ref) and no c2
* (stage 2 needs no counter); the decode keeps its ports, raw's c2 field is ignored.
.include tdc_front.sp
.include tdc_gro.sp
.include tdc_cnt.sp
.include tdc_resid.sp
.subckt tdc ref div_rt cal sgn c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 p1_0 p1_1 p1_2 p1_3 p1_4
+ p2_0 p2_1 p2_2 p2_3 p2_4 vdd vss
Xfront ref div_rt cal en1 sgn vdd vss tdc_front
Xgro1 en1 g1_0 p1_1 p1_2 p1_3 p1_4 vdd vss tdc_gro
Xcnt g1_0 p1_0 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 vdd vss tdc_cnt
Xresid g1_0 p1_1 p1_2 p1_3 p1_4 en1 en2 vdd vss tdc_resid
Xgro2 en2 p2_0 p2_1 p2_2 p2_3 p2_4 vdd vss tdc_gro
* nets between leaves, and the words' nets to the logic (one 1f*wire each: p1 runs from gro1 to the
* counter, the residue block and the logic as one net)
Cen1 en1 vss '1f*wire'
Cen2 en2 vss '1f*wire'
Cg10 g1_0 vss '1f*wire'
Cp10 p1_0 vss '1f*wire'
Cp11 p1_1 vss '1f*wire'
Cp12 p1_2 vss '1f*wire'
Cp13 p1_3 vss '1f*wire'
Cp14 p1_4 vss '1f*wire'
Cp20 p2_0 vss '1f*wire'
Cp21 p2_1 vss '1f*wire'
Cp22 p2_2 vss '1f*wire'
Cp23 p2_3 vss '1f*wire'
Cp24 p2_4 vss '1f*wire'
Cc10 c1_0 vss '1f*wire'
Cc11 c1_1 vss '1f*wire'
Cc12 c1_2 vss '1f*wire'
Cc13 c1_3 vss '1f*wire'
Cc14 c1_4 vss '1f*wire'
Cc15 c1_5 vss '1f*wire'
Csgn sgn vss '1f*wire'
.ends tdc
