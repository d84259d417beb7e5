* div: Conrill divider (parent; wires its leaves only).
* Ports: ckv (DCO clock), ref (250 MHz reference), r0..r4 (ratio 14..28, bit 0 first), mmd_rst (high
* holds the MMD; released on the first ckv edges after a rising ref), cnt_en (div_cnt gate from the
* logic, retimed on rising ref inside), div_rt (retimed divider edge, to the converter's stop),
* q0..q9 (div_cnt, bit 0 first), vdd, vss.
* Leaves: div_presc (2/3, TSPC), div_mmd (pulse-swallow counter, ratio capture, reset release),
* retime_ff (ckp, then a DCO edge), div_cnt (ripple counter of ckp). Nets between leaves carry
* 1 fF a wire unit (the project's allowance); ckv and ref are the parent's ports and get theirs above.
.include div_presc.sp
.include div_mmd.sp
.include retime_ff.sp
.include div_cnt.sp
.subckt div ckv ref r0 r1 r2 r3 r4 mmd_rst cnt_en div_rt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
xpresc ckv mc ckp vdd vss div_presc
xmmd ckp ckv ref r0 r1 r2 r3 r4 mmd_rst mc mout vdd vss div_mmd
xrt mout ckp ckv div_rt vdd vss retime_ff
xcnt ckp ref cnt_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss div_cnt
Cw1 ckp vss '1f*wire'
Cw2 mc vss '1f*wire'
Cw3 mout vss '1f*wire'
.ends div
