*-------------------------------------------------------------------------------
* tdc_front.sp  Window and sign of the converter
*-------------------------------------------------------------------------------
* start = ref (rising edge starts a window), stop = div_rt (rising edge), cal (high: calibration mode).
* Normal mode: en1 is high from the first of the two rising edges to the second: from start to stop when
* the divider is late (sgn = 0), from stop to start when it is early (sgn = 1, R1 of the design review).
* The stop edge sets the latch dn through a short pulse (so a long-high div_rt can neither hold dn set nor
* set it twice); the falling edge of start resets dn through a short pulse r. The window is closed at the
* latest by start falling (2 ns): intervals beyond about +-1.5 ns read as saturated, and an edge more than
* 2 ns late is an edge less than 2 ns early of the next reference (the detector is periodic in 4 ns).
*   en1 = dn ? r5 : a, with a = r2 (start delayed 2 inverters) and r5 = not start delayed 5 inverters.
*   At start falling, a falls at 2 inverter delays, dn at about 3, r5 rises at 5: en1 stays low (no
*   glitch that would move the held ring). The window opens 2 inverter delays after start (late divider)
*   and closes 5 after start (early divider): the two sides have offsets 3 inverter delays apart (a step
*   of about 12 ps in the transfer at zero, outside the lock range of 150 to 650 ps).
* Sign: latch sgn is set when dn is high while start is low (early divider), reset when start rises with
* dn low (late divider); it changes only just after start rises or when an early stop arrives (at least
* 0.5 ns after start falls), so it is steady from 1.4 ns to past the logic's capture on ckl (2 ns).
* Cal mode: stop's pulse is blocked (dn stays low) and en1 follows a toggle flop of start: stage 1 runs
* for one whole reference period, from one rising start to the next, every other period.
* Ports: start stop cal en1 sgn vdd vss.
* Budget (architecture, Blocks ports and budgets): linear +-1.5 ns, saturating with the right sign; cal
* mode runs stage 1 for one whole reference period; converter <= 2 mW tt.
.subckt tdc_front start stop cal en1 sgn vdd vss
* start chain: r1 = not start, r2 = start, ... r6 = start, each one inverter later (1 fin: light loads)
Nr1p r1 start vdd vdd pmos_rvt l=20n nfin=1
Nr1n r1 start vss vss nmos_rvt l=20n nfin=1
Nr2p r2 r1 vdd vdd pmos_rvt l=20n nfin=1
Nr2n r2 r1 vss vss nmos_rvt l=20n nfin=1
Nr3p r3 r2 vdd vdd pmos_rvt l=20n nfin=1
Nr3n r3 r2 vss vss nmos_rvt l=20n nfin=1
Nr4p r4 r3 vdd vdd pmos_rvt l=20n nfin=1
Nr4n r4 r3 vss vss nmos_rvt l=20n nfin=1
Nr5p r5 r4 vdd vdd pmos_rvt l=20n nfin=1
Nr5n r5 r4 vss vss nmos_rvt l=20n nfin=1
Nr6p r6 r5 vdd vdd pmos_rvt l=20n nfin=1
Nr6n r6 r5 vss vss nmos_rvt l=20n nfin=1
* r = nor(start, r5): a pulse of about 5 inverter delays after start falls (resets dn).
* r5, not r3: two inverter delays more pulse (with r3 and 1 fin r peaked at 0.58 V at ss_hot, wire 2 and dn
* came back high: doc/notes/tdc-front-reset.md); dn still falls well before r5 rises: no en1 glitch.
* 2 fins on the r5 side only: 2 on the start side left the model bench's front .noise with no op.
Nrpa ra start vdd vdd pmos_rvt l=20n nfin=1
Nrpb r r5 ra vdd pmos_rvt l=20n nfin=2
Nrna r start vss vss nmos_rvt l=20n nfin=1
Nrnb r r5 vss vss nmos_rvt l=20n nfin=1
* stop chain: s1 = nand(stop, calb) = not stop (held high in cal mode), s2 ... s6 one inverter each
Ns1pa s1 stop vdd vdd pmos_rvt l=20n nfin=1
Ns1pb s1 calb vdd vdd pmos_rvt l=20n nfin=1
Ns1na s1 stop s1x vss nmos_rvt l=20n nfin=2
Ns1nb s1x calb vss vss nmos_rvt l=20n nfin=2
Ns2p s2 s1 vdd vdd pmos_rvt l=20n nfin=1
Ns2n s2 s1 vss vss nmos_rvt l=20n nfin=1
Ns3p s3 s2 vdd vdd pmos_rvt l=20n nfin=1
Ns3n s3 s2 vss vss nmos_rvt l=20n nfin=1
Ns4p s4 s3 vdd vdd pmos_rvt l=20n nfin=1
Ns4n s4 s3 vss vss nmos_rvt l=20n nfin=1
Ns5p s5 s4 vdd vdd pmos_rvt l=20n nfin=1
Ns5n s5 s4 vss vss nmos_rvt l=20n nfin=1
Ns6p s6 s5 vdd vdd pmos_rvt l=20n nfin=1
Ns6n s6 s5 vss vss nmos_rvt l=20n nfin=1
* s = nor(s1, s6): a pulse of about 5 inverter delays after stop rises (none in cal mode: s1 stays high).
* 2-fin PMOS: two in series must set the latch within the pulse.
Nspa sa s1 vdd vdd pmos_rvt l=20n nfin=2
Nspb s s6 sa vdd pmos_rvt l=20n nfin=2
Nsna s s1 vss vss nmos_rvt l=20n nfin=1
Nsnb s s6 vss vss nmos_rvt l=20n nfin=1
* latch dn (NOR pair): set by s, reset by r. dn high = the stop edge has come in this window.
Ndpa da r vdd vdd pmos_rvt l=20n nfin=1
Ndpb dn dnb da vdd pmos_rvt l=20n nfin=1
Ndna dn r vss vss nmos_rvt l=20n nfin=1
Ndnb dn dnb vss vss nmos_rvt l=20n nfin=1
Ndbpa dba s vdd vdd pmos_rvt l=20n nfin=1
Ndbpb dnb dn dba vdd pmos_rvt l=20n nfin=1
Ndbna dnb s vss vss nmos_rvt l=20n nfin=1
Ndbnb dnb dn vss vss nmos_rvt l=20n nfin=1
* sign: set sn = nor(dnb, r6) = dn and not start (6 delays late, clear of dn's reset at start falling);
* reset rn = nor(dn, r1) = start and not dn.
Nsnpa sna dnb vdd vdd pmos_rvt l=20n nfin=1
Nsnpb sn r6 sna vdd pmos_rvt l=20n nfin=1
Nsnna sn dnb vss vss nmos_rvt l=20n nfin=1
Nsnnb sn r6 vss vss nmos_rvt l=20n nfin=1
Nrnpa rna dn vdd vdd pmos_rvt l=20n nfin=1
Nrnpb rn r1 rna vdd pmos_rvt l=20n nfin=1
Nrnna rn dn vss vss nmos_rvt l=20n nfin=1
Nrnnb rn r1 vss vss nmos_rvt l=20n nfin=1
Ngpa ga rn vdd vdd pmos_rvt l=20n nfin=1
Ngpb sgn sgnb ga vdd pmos_rvt l=20n nfin=1
Ngna sgn rn vss vss nmos_rvt l=20n nfin=1
Ngnb sgn sgnb vss vss nmos_rvt l=20n nfin=1
Ngbpa gba sn vdd vdd pmos_rvt l=20n nfin=1
Ngbpb sgnb sgn gba vdd pmos_rvt l=20n nfin=1
Ngbna sgnb sn vss vss nmos_rvt l=20n nfin=1
Ngbnb sgnb sgn vss vss nmos_rvt l=20n nfin=1
* cal toggle flop: static master-slave of transmission gates (as one counter bit), clock r2 / r1, so tq
* toggles on each rising start. Master takes tqb while r2 low, slave takes tmb while r2 high.
Ntmgn tm r1 tqb vss nmos_rvt l=20n nfin=1
Ntmgp tm r2 tqb vdd pmos_rvt l=20n nfin=1
Ntmip tmb tm vdd vdd pmos_rvt l=20n nfin=1
Ntmin tmb tm vss vss nmos_rvt l=20n nfin=1
Ntmfp tmf tmb vdd vdd pmos_rvt l=20n nfin=1
Ntmfn tmf tmb vss vss nmos_rvt l=20n nfin=1
Ntmhn tm r2 tmf vss nmos_rvt l=20n nfin=1
Ntmhp tm r1 tmf vdd pmos_rvt l=20n nfin=1
Ntsgn ts r2 tmb vss nmos_rvt l=20n nfin=1
Ntsgp ts r1 tmb vdd pmos_rvt l=20n nfin=1
Ntsip tq ts vdd vdd pmos_rvt l=20n nfin=1
Ntsin tq ts vss vss nmos_rvt l=20n nfin=1
Ntsfp tqb tq vdd vdd pmos_rvt l=20n nfin=1
Ntsfn tqb tq vss vss nmos_rvt l=20n nfin=1
Ntshn ts r1 tqb vss nmos_rvt l=20n nfin=1
Ntshp ts r2 tqb vdd pmos_rvt l=20n nfin=1
* a = cal ? tq : r2 (transmission gates; calb from one inverter)
Ncip calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncin calb cal vss vss nmos_rvt l=20n nfin=1
Na0n a calb r2 vss nmos_rvt l=20n nfin=1
Na0p a cal r2 vdd pmos_rvt l=20n nfin=1
Na1n a cal tq vss nmos_rvt l=20n nfin=1
Na1p a calb tq vdd pmos_rvt l=20n nfin=1
* w = dn ? r5 : a (transmission gates steered by the latch's two outputs)
Nw0n w dnb a vss nmos_rvt l=20n nfin=1
Nw0p w dn a vdd pmos_rvt l=20n nfin=1
Nw1n w dn r5 vss nmos_rvt l=20n nfin=1
Nw1p w dnb r5 vdd pmos_rvt l=20n nfin=1
* en1 driver: 3 then 8 fins (a sharp edge: ring 1's enable inverter and gate, 4+4 fins each, and the
* residue block's window)
Nwbp wb w vdd vdd pmos_rvt l=20n nfin=3
Nwbn wb w vss vss nmos_rvt l=20n nfin=3
Nenp en1 wb vdd vdd pmos_rvt l=20n nfin=8
Nenn en1 wb vss vss nmos_rvt l=20n nfin=8
* local nets
Cr1 r1 vss '0.15f*wire'
Cr2 r2 vss '0.15f*wire'
Cr3 r3 vss '0.15f*wire'
Cr4 r4 vss '0.15f*wire'
Cr5 r5 vss '0.15f*wire'
Cr6 r6 vss '0.15f*wire'
Cra ra vss '0.15f*wire'
Cr r vss '0.15f*wire'
Cs1 s1 vss '0.15f*wire'
Cs2 s2 vss '0.15f*wire'
Cs3 s3 vss '0.15f*wire'
Cs4 s4 vss '0.15f*wire'
Cs5 s5 vss '0.15f*wire'
Cs6 s6 vss '0.15f*wire'
Cs1x s1x vss '0.15f*wire'
Csa sa vss '0.15f*wire'
Cs s vss '0.15f*wire'
Cda da vss '0.15f*wire'
Cdn dn vss '0.15f*wire'
Cdba dba vss '0.15f*wire'
Cdnb dnb vss '0.15f*wire'
Csna sna vss '0.15f*wire'
Csn sn vss '0.15f*wire'
Crna rna vss '0.15f*wire'
Crn rn vss '0.15f*wire'
Cga ga vss '0.15f*wire'
Cgba gba vss '0.15f*wire'
Csgnb sgnb vss '0.15f*wire'
Ctm tm vss '0.15f*wire'
Ctmb tmb vss '0.15f*wire'
Ctmf tmf vss '0.15f*wire'
Cts ts vss '0.15f*wire'
Ctq tq vss '0.15f*wire'
Ctqb tqb vss '0.15f*wire'
Ccalb calb vss '0.15f*wire'
Ca a vss '0.15f*wire'
Cw w vss '0.15f*wire'
Cwb wb vss '0.15f*wire'
.ends tdc_front
