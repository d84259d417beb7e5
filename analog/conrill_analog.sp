*-------------------------------------------------------------------------------
* conrill_analog.sp  Analog top: wires the blocks
*-------------------------------------------------------------------------------
* ref_buf -> ref (converter start, divider gate and release, logic clock ckl = ref inverted in the logic)
* dco -> ckv -> divider (prescaler, MMD, retiming, div_cnt) -> div_rt -> converter stop, and out to the
* logic's reference monitor (a port beside ref)
* dco -> ckv -> out_buf (enable retimed on ckv) -> ckout (the clock-tree root, 0.5 pF in the benches)
* The logic (rtl/, through d_cosim in the decks) drives en_dco, rel_dco (the DCO's bias filters), band
* b[4:0], fine f[7:0], range trim t[2:0], ratio r[4:0], mmd_rst, cnt_en, cal and out_en, and reads q[9:0] (div_cnt) and the
* converter's words (sgn, c1, p1, p2).
* Each net between two blocks carries 1f*wire (the project's allowance, architecture "Blocks, ports and
* budgets"); the blocks' own parents carry theirs on the nets between their leaves.
.include ref_buf.sp
.include dco.sp
.include div.sp
.include tdc.sp
.include out_buf.sp
.subckt conrill_analog ref_in ckout en_dco rel_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2
+ r0 r1 r2 r3 r4 mmd_rst cnt_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ cal sgn c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 p1_0 p1_1 p1_2 p1_3 p1_4 p2_0 p2_1 p2_2 p2_3 p2_4
+ out_en ref div_rt vdd vss
Xref ref_in ref vdd vss ref_buf
Xdco en_dco rel_dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 ckv vdd vss dco
Xdiv ckv ref r0 r1 r2 r3 r4 mmd_rst cnt_en div_rt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss div
Xtdc ref div_rt cal sgn c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 p1_0 p1_1 p1_2 p1_3 p1_4
+ p2_0 p2_1 p2_2 p2_3 p2_4 vdd vss tdc
Xout ckv out_en ckout vdd vss out_buf
Cref ref vss '1f*wire'
Cckv ckv vss '1f*wire'
Cdrt div_rt vss '1f*wire'
.ends conrill_analog
