* div_cnt: Conrill divider counter, a 10-bit ripple counter of the prescaler output (review R2).
* Ports: ckp (prescaler output, up to about 7 GHz), ref (250 MHz reference), en (cnt_en from the logic,
* changes on ckl = ref falling), q0..q9 (the count, bit 0 first, full swing), vdd, vss.
* Function: en is retimed on rising ref (gate), so the counting gate spans whole reference periods.
* Bit 0 toggles on ckg = ckp AND gate (gate latched while ckp is low, so ckg carries whole pulses; a gate
* edge that meets a ckp edge counts it or not, one count either way). All ten bits are static
* master-slave transmission-gate toggle flops, each of bits 1..9 clocked by the previous bit falling:
* they keep the count while the gate is low for as long as the logic waits. The
* count is never reset: the logic reads it on ckl while the gate is low and subtracts readings
* modulo 1024. The ripple settles in about ten flop delays (well under the 2 ns from gate to ckl).
* Resolution: a window of W reference periods holds f W Tref / 2 counts (384 in 32 periods at 6 GHz:
* 0.26 % of f, architecture 0.3 %); the count is read to within one (quantisation).
* Budget (architecture, Blocks ports and budgets): divider <= 2 mW at tt.
.subckt div_cnt ckp ref en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
* ---- gate flop: TSPC on rising ref, gb = not en; gate = not gb (one fin: 250 MHz)
Npgd pg en vdd vdd pmos_lvt l=20n nfin=1
Npgc xg ref pg vdd pmos_lvt l=20n nfin=1
Nngd xg en vss vss nmos_lvt l=20n nfin=1
Npgp yg ref vdd vdd pmos_lvt l=20n nfin=1
Nngx yg xg mg vss nmos_lvt l=20n nfin=1
Nngc mg ref vss vss nmos_lvt l=20n nfin=1
Npgy gb yg vdd vdd pmos_lvt l=20n nfin=1
Nngc2 gb ref kg vss nmos_lvt l=20n nfin=1
Nngy kg yg vss vss nmos_lvt l=20n nfin=1
Npgi gate gb vdd vdd pmos_lvt l=20n nfin=1
Nngi gate gb vss vss nmos_lvt l=20n nfin=1
* ---- bit 0: ckp gated by a latch (transparent while ckp is low, C2MOS), so ckg = ckp AND gate has whole
* pulses only; a gate edge that meets a ckp edge gives a whole pulse or none (one count either way)
Npkb ckpb ckp vdd vdd pmos_lvt l=20n nfin=1
Nnkb ckpb ckp vss vss nmos_lvt l=20n nfin=1
Npla la gate vdd vdd pmos_lvt l=20n nfin=1
Nplb glb ckp la vdd pmos_lvt l=20n nfin=1
Nnlb glb ckpb lb vss nmos_lvt l=20n nfin=1
Nnla lb gate vss vss nmos_lvt l=20n nfin=1
* ckg = NOR(glb, ckpb) = gate_latched AND ckp; ckgb = not ckg (one fin: four clock gates of bit 0)
Npga ga glb vdd vdd pmos_lvt l=20n nfin=2
Npgb ckg ckpb ga vdd pmos_lvt l=20n nfin=2
Nnga ckg glb vss vss nmos_lvt l=20n nfin=1
Nngb ckg ckpb vss vss nmos_lvt l=20n nfin=1
Npci ckgb ckg vdd vdd pmos_lvt l=20n nfin=1
Nnci ckgb ckg vss vss nmos_lvt l=20n nfin=1
* bit 0 itself: static toggle flop on rising ckg (as bits 1..9), so it keeps its count while the gate
* is low. (A first cut was a TSPC flop with XOR(z0, gate) in stage 1: charge sharing in that AOI22's
* second stack lifted its floating stage-1 node and the count ran a third high; see the note
* div-cnt-charge-sharing.)
Nnm0 sn0 ckgb mn0 vss nmos_lvt l=20n nfin=1
Npm0 sn0 ckg mn0 vdd pmos_lvt l=20n nfin=1
Nni0 mo0 mn0 vss vss nmos_lvt l=20n nfin=1
Npi0 mo0 mn0 vdd vdd pmos_lvt l=20n nfin=1
Npka0 ka0 mo0 vdd vdd pmos_lvt l=20n nfin=1
Npkb0 mn0 ckgb ka0 vdd pmos_lvt l=20n nfin=1
Nnkb0 mn0 ckg kb0 vss nmos_lvt l=20n nfin=1
Nnka0 kb0 mo0 vss vss nmos_lvt l=20n nfin=1
Nns0 mo0 ckg sn0 vss nmos_lvt l=20n nfin=1
Nps0 mo0 ckgb sn0 vdd pmos_lvt l=20n nfin=1
Nno0 q0 sn0 vss vss nmos_lvt l=20n nfin=1
Npo0 q0 sn0 vdd vdd pmos_lvt l=20n nfin=1
Npja0 ja0 q0 vdd vdd pmos_lvt l=20n nfin=1
Npjb0 sn0 ckg ja0 vdd pmos_lvt l=20n nfin=1
Nnjb0 sn0 ckgb jb0 vss nmos_lvt l=20n nfin=1
Nnja0 jb0 q0 vss vss nmos_lvt l=20n nfin=1
* ---- bit 1: static toggle flop on rising sn0 (= falling q0); D = sn1 (= not q1); one fin
* master, transparent while sn0 is low
Nnm1 sn1 q0 mn1 vss nmos_lvt l=20n nfin=1
Npm1 sn1 sn0 mn1 vdd pmos_lvt l=20n nfin=1
Nni1 mo1 mn1 vss vss nmos_lvt l=20n nfin=1
Npi1 mo1 mn1 vdd vdd pmos_lvt l=20n nfin=1
Npka1 ka1 mo1 vdd vdd pmos_lvt l=20n nfin=1
Npkb1 mn1 q0 ka1 vdd pmos_lvt l=20n nfin=1
Nnkb1 mn1 sn0 kb1 vss nmos_lvt l=20n nfin=1
Nnka1 kb1 mo1 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn0 is high
Nns1 mo1 sn0 sn1 vss nmos_lvt l=20n nfin=1
Nps1 mo1 q0 sn1 vdd pmos_lvt l=20n nfin=1
Nno1 q1 sn1 vss vss nmos_lvt l=20n nfin=1
Npo1 q1 sn1 vdd vdd pmos_lvt l=20n nfin=1
Npja1 ja1 q1 vdd vdd pmos_lvt l=20n nfin=1
Npjb1 sn1 sn0 ja1 vdd pmos_lvt l=20n nfin=1
Nnjb1 sn1 q0 jb1 vss nmos_lvt l=20n nfin=1
Nnja1 jb1 q1 vss vss nmos_lvt l=20n nfin=1
* ---- bit 2: static toggle flop on rising sn1 (= falling q1); D = sn2 (= not q2); one fin
* master, transparent while sn1 is low
Nnm2 sn2 q1 mn2 vss nmos_lvt l=20n nfin=1
Npm2 sn2 sn1 mn2 vdd pmos_lvt l=20n nfin=1
Nni2 mo2 mn2 vss vss nmos_lvt l=20n nfin=1
Npi2 mo2 mn2 vdd vdd pmos_lvt l=20n nfin=1
Npka2 ka2 mo2 vdd vdd pmos_lvt l=20n nfin=1
Npkb2 mn2 q1 ka2 vdd pmos_lvt l=20n nfin=1
Nnkb2 mn2 sn1 kb2 vss nmos_lvt l=20n nfin=1
Nnka2 kb2 mo2 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn1 is high
Nns2 mo2 sn1 sn2 vss nmos_lvt l=20n nfin=1
Nps2 mo2 q1 sn2 vdd pmos_lvt l=20n nfin=1
Nno2 q2 sn2 vss vss nmos_lvt l=20n nfin=1
Npo2 q2 sn2 vdd vdd pmos_lvt l=20n nfin=1
Npja2 ja2 q2 vdd vdd pmos_lvt l=20n nfin=1
Npjb2 sn2 sn1 ja2 vdd pmos_lvt l=20n nfin=1
Nnjb2 sn2 q1 jb2 vss nmos_lvt l=20n nfin=1
Nnja2 jb2 q2 vss vss nmos_lvt l=20n nfin=1
* ---- bit 3: static toggle flop on rising sn2 (= falling q2); D = sn3 (= not q3); one fin
* master, transparent while sn2 is low
Nnm3 sn3 q2 mn3 vss nmos_lvt l=20n nfin=1
Npm3 sn3 sn2 mn3 vdd pmos_lvt l=20n nfin=1
Nni3 mo3 mn3 vss vss nmos_lvt l=20n nfin=1
Npi3 mo3 mn3 vdd vdd pmos_lvt l=20n nfin=1
Npka3 ka3 mo3 vdd vdd pmos_lvt l=20n nfin=1
Npkb3 mn3 q2 ka3 vdd pmos_lvt l=20n nfin=1
Nnkb3 mn3 sn2 kb3 vss nmos_lvt l=20n nfin=1
Nnka3 kb3 mo3 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn2 is high
Nns3 mo3 sn2 sn3 vss nmos_lvt l=20n nfin=1
Nps3 mo3 q2 sn3 vdd pmos_lvt l=20n nfin=1
Nno3 q3 sn3 vss vss nmos_lvt l=20n nfin=1
Npo3 q3 sn3 vdd vdd pmos_lvt l=20n nfin=1
Npja3 ja3 q3 vdd vdd pmos_lvt l=20n nfin=1
Npjb3 sn3 sn2 ja3 vdd pmos_lvt l=20n nfin=1
Nnjb3 sn3 q2 jb3 vss nmos_lvt l=20n nfin=1
Nnja3 jb3 q3 vss vss nmos_lvt l=20n nfin=1
* ---- bit 4: static toggle flop on rising sn3 (= falling q3); D = sn4 (= not q4); one fin
* master, transparent while sn3 is low
Nnm4 sn4 q3 mn4 vss nmos_lvt l=20n nfin=1
Npm4 sn4 sn3 mn4 vdd pmos_lvt l=20n nfin=1
Nni4 mo4 mn4 vss vss nmos_lvt l=20n nfin=1
Npi4 mo4 mn4 vdd vdd pmos_lvt l=20n nfin=1
Npka4 ka4 mo4 vdd vdd pmos_lvt l=20n nfin=1
Npkb4 mn4 q3 ka4 vdd pmos_lvt l=20n nfin=1
Nnkb4 mn4 sn3 kb4 vss nmos_lvt l=20n nfin=1
Nnka4 kb4 mo4 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn3 is high
Nns4 mo4 sn3 sn4 vss nmos_lvt l=20n nfin=1
Nps4 mo4 q3 sn4 vdd pmos_lvt l=20n nfin=1
Nno4 q4 sn4 vss vss nmos_lvt l=20n nfin=1
Npo4 q4 sn4 vdd vdd pmos_lvt l=20n nfin=1
Npja4 ja4 q4 vdd vdd pmos_lvt l=20n nfin=1
Npjb4 sn4 sn3 ja4 vdd pmos_lvt l=20n nfin=1
Nnjb4 sn4 q3 jb4 vss nmos_lvt l=20n nfin=1
Nnja4 jb4 q4 vss vss nmos_lvt l=20n nfin=1
* ---- bit 5: static toggle flop on rising sn4 (= falling q4); D = sn5 (= not q5); one fin
* master, transparent while sn4 is low
Nnm5 sn5 q4 mn5 vss nmos_lvt l=20n nfin=1
Npm5 sn5 sn4 mn5 vdd pmos_lvt l=20n nfin=1
Nni5 mo5 mn5 vss vss nmos_lvt l=20n nfin=1
Npi5 mo5 mn5 vdd vdd pmos_lvt l=20n nfin=1
Npka5 ka5 mo5 vdd vdd pmos_lvt l=20n nfin=1
Npkb5 mn5 q4 ka5 vdd pmos_lvt l=20n nfin=1
Nnkb5 mn5 sn4 kb5 vss nmos_lvt l=20n nfin=1
Nnka5 kb5 mo5 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn4 is high
Nns5 mo5 sn4 sn5 vss nmos_lvt l=20n nfin=1
Nps5 mo5 q4 sn5 vdd pmos_lvt l=20n nfin=1
Nno5 q5 sn5 vss vss nmos_lvt l=20n nfin=1
Npo5 q5 sn5 vdd vdd pmos_lvt l=20n nfin=1
Npja5 ja5 q5 vdd vdd pmos_lvt l=20n nfin=1
Npjb5 sn5 sn4 ja5 vdd pmos_lvt l=20n nfin=1
Nnjb5 sn5 q4 jb5 vss nmos_lvt l=20n nfin=1
Nnja5 jb5 q5 vss vss nmos_lvt l=20n nfin=1
* ---- bit 6: static toggle flop on rising sn5 (= falling q5); D = sn6 (= not q6); one fin
* master, transparent while sn5 is low
Nnm6 sn6 q5 mn6 vss nmos_lvt l=20n nfin=1
Npm6 sn6 sn5 mn6 vdd pmos_lvt l=20n nfin=1
Nni6 mo6 mn6 vss vss nmos_lvt l=20n nfin=1
Npi6 mo6 mn6 vdd vdd pmos_lvt l=20n nfin=1
Npka6 ka6 mo6 vdd vdd pmos_lvt l=20n nfin=1
Npkb6 mn6 q5 ka6 vdd pmos_lvt l=20n nfin=1
Nnkb6 mn6 sn5 kb6 vss nmos_lvt l=20n nfin=1
Nnka6 kb6 mo6 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn5 is high
Nns6 mo6 sn5 sn6 vss nmos_lvt l=20n nfin=1
Nps6 mo6 q5 sn6 vdd pmos_lvt l=20n nfin=1
Nno6 q6 sn6 vss vss nmos_lvt l=20n nfin=1
Npo6 q6 sn6 vdd vdd pmos_lvt l=20n nfin=1
Npja6 ja6 q6 vdd vdd pmos_lvt l=20n nfin=1
Npjb6 sn6 sn5 ja6 vdd pmos_lvt l=20n nfin=1
Nnjb6 sn6 q5 jb6 vss nmos_lvt l=20n nfin=1
Nnja6 jb6 q6 vss vss nmos_lvt l=20n nfin=1
* ---- bit 7: static toggle flop on rising sn6 (= falling q6); D = sn7 (= not q7); one fin
* master, transparent while sn6 is low
Nnm7 sn7 q6 mn7 vss nmos_lvt l=20n nfin=1
Npm7 sn7 sn6 mn7 vdd pmos_lvt l=20n nfin=1
Nni7 mo7 mn7 vss vss nmos_lvt l=20n nfin=1
Npi7 mo7 mn7 vdd vdd pmos_lvt l=20n nfin=1
Npka7 ka7 mo7 vdd vdd pmos_lvt l=20n nfin=1
Npkb7 mn7 q6 ka7 vdd pmos_lvt l=20n nfin=1
Nnkb7 mn7 sn6 kb7 vss nmos_lvt l=20n nfin=1
Nnka7 kb7 mo7 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn6 is high
Nns7 mo7 sn6 sn7 vss nmos_lvt l=20n nfin=1
Nps7 mo7 q6 sn7 vdd pmos_lvt l=20n nfin=1
Nno7 q7 sn7 vss vss nmos_lvt l=20n nfin=1
Npo7 q7 sn7 vdd vdd pmos_lvt l=20n nfin=1
Npja7 ja7 q7 vdd vdd pmos_lvt l=20n nfin=1
Npjb7 sn7 sn6 ja7 vdd pmos_lvt l=20n nfin=1
Nnjb7 sn7 q6 jb7 vss nmos_lvt l=20n nfin=1
Nnja7 jb7 q7 vss vss nmos_lvt l=20n nfin=1
* ---- bit 8: static toggle flop on rising sn7 (= falling q7); D = sn8 (= not q8); one fin
* master, transparent while sn7 is low
Nnm8 sn8 q7 mn8 vss nmos_lvt l=20n nfin=1
Npm8 sn8 sn7 mn8 vdd pmos_lvt l=20n nfin=1
Nni8 mo8 mn8 vss vss nmos_lvt l=20n nfin=1
Npi8 mo8 mn8 vdd vdd pmos_lvt l=20n nfin=1
Npka8 ka8 mo8 vdd vdd pmos_lvt l=20n nfin=1
Npkb8 mn8 q7 ka8 vdd pmos_lvt l=20n nfin=1
Nnkb8 mn8 sn7 kb8 vss nmos_lvt l=20n nfin=1
Nnka8 kb8 mo8 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn7 is high
Nns8 mo8 sn7 sn8 vss nmos_lvt l=20n nfin=1
Nps8 mo8 q7 sn8 vdd pmos_lvt l=20n nfin=1
Nno8 q8 sn8 vss vss nmos_lvt l=20n nfin=1
Npo8 q8 sn8 vdd vdd pmos_lvt l=20n nfin=1
Npja8 ja8 q8 vdd vdd pmos_lvt l=20n nfin=1
Npjb8 sn8 sn7 ja8 vdd pmos_lvt l=20n nfin=1
Nnjb8 sn8 q7 jb8 vss nmos_lvt l=20n nfin=1
Nnja8 jb8 q8 vss vss nmos_lvt l=20n nfin=1
* ---- bit 9: static toggle flop on rising sn8 (= falling q8); D = sn9 (= not q9); one fin
* master, transparent while sn8 is low
Nnm9 sn9 q8 mn9 vss nmos_lvt l=20n nfin=1
Npm9 sn9 sn8 mn9 vdd pmos_lvt l=20n nfin=1
Nni9 mo9 mn9 vss vss nmos_lvt l=20n nfin=1
Npi9 mo9 mn9 vdd vdd pmos_lvt l=20n nfin=1
Npka9 ka9 mo9 vdd vdd pmos_lvt l=20n nfin=1
Npkb9 mn9 q8 ka9 vdd pmos_lvt l=20n nfin=1
Nnkb9 mn9 sn8 kb9 vss nmos_lvt l=20n nfin=1
Nnka9 kb9 mo9 vss vss nmos_lvt l=20n nfin=1
* slave, transparent while sn8 is high
Nns9 mo9 sn8 sn9 vss nmos_lvt l=20n nfin=1
Nps9 mo9 q8 sn9 vdd pmos_lvt l=20n nfin=1
Nno9 q9 sn9 vss vss nmos_lvt l=20n nfin=1
Npo9 q9 sn9 vdd vdd pmos_lvt l=20n nfin=1
Npja9 ja9 q9 vdd vdd pmos_lvt l=20n nfin=1
Npjb9 sn9 sn8 ja9 vdd pmos_lvt l=20n nfin=1
Nnjb9 sn9 q8 jb9 vss nmos_lvt l=20n nfin=1
Nnja9 jb9 q9 vss vss nmos_lvt l=20n nfin=1
* ---- local wiring, 0.15 fF a net
C1 pg vss '0.15f*wire'
C2 xg vss '0.15f*wire'
C3 yg vss '0.15f*wire'
C4 mg vss '0.15f*wire'
C5 gb vss '0.15f*wire'
C6 kg vss '0.15f*wire'
C7 gate vss '0.15f*wire'
C8 ckpb vss '0.15f*wire'
C9 la vss '0.15f*wire'
C10 glb vss '0.15f*wire'
C11 lb vss '0.15f*wire'
C12 ga vss '0.15f*wire'
C13 ckg vss '0.15f*wire'
C14 ckgb vss '0.15f*wire'
C15 sn0 vss '0.15f*wire'
C16 mn0 vss '0.15f*wire'
C17 mo0 vss '0.15f*wire'
C18 ka0 vss '0.15f*wire'
C19 kb0 vss '0.15f*wire'
C20 ja0 vss '0.15f*wire'
C21 jb0 vss '0.15f*wire'
C22 sn1 vss '0.15f*wire'
C23 mn1 vss '0.15f*wire'
C24 mo1 vss '0.15f*wire'
C25 ka1 vss '0.15f*wire'
C26 kb1 vss '0.15f*wire'
C27 ja1 vss '0.15f*wire'
C28 jb1 vss '0.15f*wire'
C29 sn2 vss '0.15f*wire'
C30 mn2 vss '0.15f*wire'
C31 mo2 vss '0.15f*wire'
C32 ka2 vss '0.15f*wire'
C33 kb2 vss '0.15f*wire'
C34 ja2 vss '0.15f*wire'
C35 jb2 vss '0.15f*wire'
C36 sn3 vss '0.15f*wire'
C37 mn3 vss '0.15f*wire'
C38 mo3 vss '0.15f*wire'
C39 ka3 vss '0.15f*wire'
C40 kb3 vss '0.15f*wire'
C41 ja3 vss '0.15f*wire'
C42 jb3 vss '0.15f*wire'
C43 sn4 vss '0.15f*wire'
C44 mn4 vss '0.15f*wire'
C45 mo4 vss '0.15f*wire'
C46 ka4 vss '0.15f*wire'
C47 kb4 vss '0.15f*wire'
C48 ja4 vss '0.15f*wire'
C49 jb4 vss '0.15f*wire'
C50 sn5 vss '0.15f*wire'
C51 mn5 vss '0.15f*wire'
C52 mo5 vss '0.15f*wire'
C53 ka5 vss '0.15f*wire'
C54 kb5 vss '0.15f*wire'
C55 ja5 vss '0.15f*wire'
C56 jb5 vss '0.15f*wire'
C57 sn6 vss '0.15f*wire'
C58 mn6 vss '0.15f*wire'
C59 mo6 vss '0.15f*wire'
C60 ka6 vss '0.15f*wire'
C61 kb6 vss '0.15f*wire'
C62 ja6 vss '0.15f*wire'
C63 jb6 vss '0.15f*wire'
C64 sn7 vss '0.15f*wire'
C65 mn7 vss '0.15f*wire'
C66 mo7 vss '0.15f*wire'
C67 ka7 vss '0.15f*wire'
C68 kb7 vss '0.15f*wire'
C69 ja7 vss '0.15f*wire'
C70 jb7 vss '0.15f*wire'
C71 sn8 vss '0.15f*wire'
C72 mn8 vss '0.15f*wire'
C73 mo8 vss '0.15f*wire'
C74 ka8 vss '0.15f*wire'
C75 kb8 vss '0.15f*wire'
C76 ja8 vss '0.15f*wire'
C77 jb8 vss '0.15f*wire'
C78 sn9 vss '0.15f*wire'
C79 mn9 vss '0.15f*wire'
C80 mo9 vss '0.15f*wire'
C81 ka9 vss '0.15f*wire'
C82 kb9 vss '0.15f*wire'
C83 ja9 vss '0.15f*wire'
C84 jb9 vss '0.15f*wire'
.ends div_cnt
