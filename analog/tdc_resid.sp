*-------------------------------------------------------------------------------
* tdc_resid.sp  Residue extraction: stage 2's window
*-------------------------------------------------------------------------------
* en2 from stage 1's held ring. Not yet working as the MASH needs (doc/notes/tdc-residue.md): the decode
* uses stage 1 alone by default.
* Stage 1 quantizes its window in ring edges; its error is the time from the last ring edge before the
* ring stopped to the window's end. en2 is high from that last edge plus C1 to the window's end plus C2
* (C1 < C2), so stage 2 measures the residue plus a constant C2 - C1, which the MASH's (1 - z^-1) on
* stage 2 removes (reference: the thesis chapter on the 1-1 MASH gated-ring converter, residue
* extraction with constant delays C1 and C2).
* How the last edge is found without knowing it in advance: each phase phk is compared with its own copy
* delayed by C1 (three inverters, ck, dk, ek). While the ring runs some phase has switched within the
* last C1 (an edge every step, C1 > the step), so a mismatch always pulls node x low; once the ring is
* held, the last mismatch to clear is that of the last phase that switched, exactly C1 after its edge.
* x may only rise inside the window wp (from en1 falling to en1 falling plus C2); outside it x is held low.
*   branch for a phase that fell: ck (= not phk, 1 delay) and dk (2 delays) both high: clears when dk falls.
*   branch for a phase that rose: phk and ek (3 delays, not phk) both high: clears when ek falls.
* The two clearings are the two directions of one edge; they must come at the same delay or the held
* ring's rise/fall pattern leaks into the output: dk is slowed by its load (ideal C, the delay line
* itself) and ek is made fast, so that ck(rise)+dk(fall) = ck(fall)+dk(rise)+ek(fall); the bench measures
* what is left of the difference.
* Ports: ph0..ph4 (stage 1 ring state), en1 (stage 1 window), en2 (stage 2 window), vdd, vss.
* Budget (architecture, Blocks ports and budgets): residue through constant delays C1 < C2; words settle
* <= 1.4 ns after ref (stage 2's window ends about C2 after stage 1's).
.subckt tdc_resid ph0 ph1 ph2 ph3 ph4 en1 en2 vdd vss
* per phase k: ck = not phk (1 fin), dk = phk (1 fin, loaded: most of C1), ek = not phk (1 fin, loaded)
* then the two mismatch branches in series pairs to x (1 fin each)
Nc0p c0 ph0 vdd vdd pmos_rvt l=20n nfin=1
Nc0n c0 ph0 vss vss nmos_rvt l=20n nfin=1
Nd0p d0 c0 vdd vdd pmos_rvt l=20n nfin=1
Nd0n d0 c0 vss vss nmos_rvt l=20n nfin=1
Ne0p e0 d0 vdd vdd pmos_rvt l=20n nfin=1
Ne0n e0 d0 vss vss nmos_rvt l=20n nfin=1
Nf0a x c0 f0 vss nmos_rvt l=20n nfin=1
Nf0b f0 d0 vss vss nmos_rvt l=20n nfin=1
Nr0a x ph0 r0 vss nmos_rvt l=20n nfin=1
Nr0b r0 e0 vss vss nmos_rvt l=20n nfin=1
Nc1p c1 ph1 vdd vdd pmos_rvt l=20n nfin=1
Nc1n c1 ph1 vss vss nmos_rvt l=20n nfin=1
Nd1p d1 c1 vdd vdd pmos_rvt l=20n nfin=1
Nd1n d1 c1 vss vss nmos_rvt l=20n nfin=1
Ne1p e1 d1 vdd vdd pmos_rvt l=20n nfin=1
Ne1n e1 d1 vss vss nmos_rvt l=20n nfin=1
Nf1a x c1 f1 vss nmos_rvt l=20n nfin=1
Nf1b f1 d1 vss vss nmos_rvt l=20n nfin=1
Nr1a x ph1 r1 vss nmos_rvt l=20n nfin=1
Nr1b r1 e1 vss vss nmos_rvt l=20n nfin=1
Nc2p c2 ph2 vdd vdd pmos_rvt l=20n nfin=1
Nc2n c2 ph2 vss vss nmos_rvt l=20n nfin=1
Nd2p d2 c2 vdd vdd pmos_rvt l=20n nfin=1
Nd2n d2 c2 vss vss nmos_rvt l=20n nfin=1
Ne2p e2 d2 vdd vdd pmos_rvt l=20n nfin=1
Ne2n e2 d2 vss vss nmos_rvt l=20n nfin=1
Nf2a x c2 f2 vss nmos_rvt l=20n nfin=1
Nf2b f2 d2 vss vss nmos_rvt l=20n nfin=1
Nr2a x ph2 r2 vss nmos_rvt l=20n nfin=1
Nr2b r2 e2 vss vss nmos_rvt l=20n nfin=1
Nc3p c3 ph3 vdd vdd pmos_rvt l=20n nfin=1
Nc3n c3 ph3 vss vss nmos_rvt l=20n nfin=1
Nd3p d3 c3 vdd vdd pmos_rvt l=20n nfin=1
Nd3n d3 c3 vss vss nmos_rvt l=20n nfin=1
Ne3p e3 d3 vdd vdd pmos_rvt l=20n nfin=1
Ne3n e3 d3 vss vss nmos_rvt l=20n nfin=1
Nf3a x c3 f3 vss nmos_rvt l=20n nfin=1
Nf3b f3 d3 vss vss nmos_rvt l=20n nfin=1
Nr3a x ph3 r3 vss nmos_rvt l=20n nfin=1
Nr3b r3 e3 vss vss nmos_rvt l=20n nfin=1
Nc4p c4 ph4 vdd vdd pmos_rvt l=20n nfin=1
Nc4n c4 ph4 vss vss nmos_rvt l=20n nfin=1
Nd4p d4 c4 vdd vdd pmos_rvt l=20n nfin=1
Nd4n d4 c4 vss vss nmos_rvt l=20n nfin=1
Ne4p e4 d4 vdd vdd pmos_rvt l=20n nfin=1
Ne4n e4 d4 vss vss nmos_rvt l=20n nfin=1
Nf4a x c4 f4 vss nmos_rvt l=20n nfin=1
Nf4b f4 d4 vss vss nmos_rvt l=20n nfin=1
Nr4a x ph4 r4 vss nmos_rvt l=20n nfin=1
Nr4b r4 e4 vss vss nmos_rvt l=20n nfin=1
* dummy loads: ph0 also drives the counter's input inverter (4+4 fins); the same gate load on ph1..ph4
* keeps the five state buffers equally loaded, so the residue starts at the same delay after every edge
Ndm1 vss ph1 vss vss nmos_rvt l=20n nfin=8
Ndm2 vss ph2 vss vss nmos_rvt l=20n nfin=8
Ndm3 vss ph3 vss vss nmos_rvt l=20n nfin=8
Ndm4 vss ph4 vss vss nmos_rvt l=20n nfin=8
* delay line C1: load on each dk (with the branch and ek gates) so that ck+dk is longer than the
* slowest step (12.8 ps at ss_hot) with margin
Cd0 d0 vss '1f*cscale'
Cd1 d1 vss '1f*cscale'
Cd2 d2 vss '1f*cscale'
Cd3 d3 vss '1f*cscale'
Cd4 d4 vss '1f*cscale'
* ek loaded too: measured at tt with ek fast (2 fins, no load), an edge where the ring node rose
* (phk fell, cleared by dk) reached en2 80 ps after it, one where it fell (cleared by ek) 70 ps: the
* half-step difference alternates with the last edge's direction and leaks into the output
Ce0l e0 vss '1f*cscale'
Ce1l e1 vss '1f*cscale'
Ce2l e2 vss '1f*cscale'
Ce3l e3 vss '1f*cscale'
Ce4l e4 vss '1f*cscale'
* window: wd = en1 delayed (four inverters, loaded: C2), wb = not en1; wp = nand(wb, wd) is low from
* en1 falling to wd falling. x is pulled up (weak, 1 fin) only inside the window, held low outside.
Nw1p w1 en1 vdd vdd pmos_rvt l=20n nfin=1
Nw1n w1 en1 vss vss nmos_rvt l=20n nfin=1
Nw2p w2 w1 vdd vdd pmos_rvt l=20n nfin=1
Nw2n w2 w1 vss vss nmos_rvt l=20n nfin=1
Nw3p w3 w2 vdd vdd pmos_rvt l=20n nfin=1
Nw3n w3 w2 vss vss nmos_rvt l=20n nfin=1
Nw4p wd w3 vdd vdd pmos_rvt l=20n nfin=1
Nw4n wd w3 vss vss nmos_rvt l=20n nfin=1
Cw2 w2 vss '1.5f*cscale'                             $ C2: 2 fF wrapped stage 2 at tt, 1 fF
Cw3 w3 vss '1.5f*cscale'                             $ left no window at ss_hot, wire = 2
Nwpa wp w1 vdd vdd pmos_rvt l=20n nfin=1
Nwpb wp wd vdd vdd pmos_rvt l=20n nfin=1
Nwna wp w1 wpx vss nmos_rvt l=20n nfin=1
Nwnb wpx wd vss vss nmos_rvt l=20n nfin=1
Nxp x wp vdd vdd pmos_rvt l=20n nfin=1
Nxn x wp vss vss nmos_rvt l=20n nfin=1
* en2 driver: 3 then 8 fins from x (sharp edges for ring 2's enable inverter and gate, 4+4 fins each)
Nyp y x vdd vdd pmos_rvt l=20n nfin=3
Nyn y x vss vss nmos_rvt l=20n nfin=3
Nop en2 y vdd vdd pmos_rvt l=20n nfin=8
Non en2 y vss vss nmos_rvt l=20n nfin=8
* local nets
Cc0 c0 vss '0.15f*wire'
Cc1 c1 vss '0.15f*wire'
Cc2 c2 vss '0.15f*wire'
Cc3 c3 vss '0.15f*wire'
Cc4 c4 vss '0.15f*wire'
Cdw0 d0 vss '0.15f*wire'
Cdw1 d1 vss '0.15f*wire'
Cdw2 d2 vss '0.15f*wire'
Cdw3 d3 vss '0.15f*wire'
Cdw4 d4 vss '0.15f*wire'
Ce0 e0 vss '0.15f*wire'
Ce1 e1 vss '0.15f*wire'
Ce2 e2 vss '0.15f*wire'
Ce3 e3 vss '0.15f*wire'
Ce4 e4 vss '0.15f*wire'
Cf0 f0 vss '0.15f*wire'
Cf1 f1 vss '0.15f*wire'
Cf2 f2 vss '0.15f*wire'
Cf3 f3 vss '0.15f*wire'
Cf4 f4 vss '0.15f*wire'
Cr0 r0 vss '0.15f*wire'
Cr1 r1 vss '0.15f*wire'
Cr2 r2 vss '0.15f*wire'
Cr3 r3 vss '0.15f*wire'
Cr4 r4 vss '0.15f*wire'
Cx x vss '0.15f*wire'
Cw1 w1 vss '0.15f*wire'
Cww2 w2 vss '0.15f*wire'
Cww3 w3 vss '0.15f*wire'
Cwd wd vss '0.15f*wire'
Cwp wp vss '0.15f*wire'
Cwpx wpx vss '0.15f*wire'
Cy y vss '0.15f*wire'
.ends tdc_resid
