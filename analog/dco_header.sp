*-------------------------------------------------------------------------------
* dco_header.sp  DCO supply header: base source and fine current cells
*-------------------------------------------------------------------------------
* Ports: vdd vv en rel f0..f7 r0..r2 vss. en high = on; en low = every source off, vv pulled to vss.
* rel high = the bias filters (base cell's and cascode's gates) released; rel low = bypassed (fast start,
* the filter capacitors precharged), as the logic holds it through the band search.
* r2..r0 = range trim k, 0 to 7: the base and fine currents together scale by about 1.2 a step (f by
* about 1.15), so the fine LSB and the unit carries hold as a share of f.
* f up = more current into vv = frequency up. The fine word is split inside the cell: f0..f5 steer six
* binary cells (1 to 32 LSB) and f6, f7 steer three unary units of 64 LSB through a small decode (unit j
* on while the code is at least 64*(j+1)), so that no carry swaps more than one unit against the binary
* part (127 -> 128 swaps 64 LSB against 63, where the binary header swapped 128 against 127).
*
* Fine cells are degenerated lvt sources at 64 fins an LSB: a draw's threshold error moves a cell's
* current by gm/(1 + gm*R) instead of gm, and the fins bring the threshold sigma down as one over their
* square root. DC draws of a 64-LSB unit (60 cells a corner): 0.21 to 0.23 LSB rms at 8 fins an LSB,
* against 0.95 to 1.8 LSB for the same unit of the binary header's two-high one-fin cells at vb. At 8 fins
* the cells' own draws moved a unit carry by up to 0.67 LSB at ff_cold (cold: highest gm/I): a unit's
* current 0.39 LSB a sigma of its threshold, 0.16 at 32 fins. The fine replica is scaled with the fins
* (8x the current, 8x cq), so vf carries the 8x gate-drain charge with the same time constant and the
* same divider against vdd.
* Every fine cell and its replica drop 0.11 V across R (R*I the same for all), so the cells track the
* replica at every corner and R's spread (rscale) cancels.
.subckt dco_header vdd vv en rel f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 vss

*---- enable --------------------------------------------------------------------
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1    $ logic inverter, minimum
Nenn enb en vss vss nmos_rvt l=20n nfin=1

*---- reference -----------------------------------------------------------------
* I = V_gs(nm1)/Rr, about 48 uA at tt. The ring runs at I/(3*C*vv), and nm1's V_gs falls with temperature
* and moves with process as the ring's swing vv does, so f at fixed codes holds within about 8 % over
* -40 to 125 C at every process and supply; a beta multiplier's n*(kT/q)*ln(8)/R moved f by +0.33 %/C.
* The ring's own drift grows as its current falls, so nm1's fins set the balance between the trim's ends:
* at tt, 24 fins gave +16.7 % at trim 0 and +0.2 % at trim 7, 48 fins +7.5 % and -6.8 %.
Nr1  vr vr vdd vdd pmos_slvt l=40n nfin=20    $ diode end of the mirror
Nr2  vn vr vdd vdd pmos_slvt l=40n nfin=20
Nm1  vn vs vss vss nmos_slvt l=20n nfin=48    $ its V_gs sets the current
Nm2  vr vn vs vss nmos_slvt l=40n nfin=64     $ follower: holds V_gs(nm1) across Rr
Rr   vs vss '4k*rscale'

*---- cascode bias --------------------------------------------------------------
* vcd = vdd - V_sg of a narrow diode, about 0.1 V deeper than the cascode's own V_sg. The cascode passes its
* gate's noise to the ring current only about 9 dB below the base cell's gate, so vc is filtered at 16 kHz as
* vb is (the reference's noise through nn3 read -77 dBc/Hz at 1 MHz unfiltered) and bypassed with it.
Nn3   vcd vg vss vss nmos_lvt l=40n nfin=256   $ as the fine-bias diode: follows the trim
Npc   vcd vcd vdd vdd pmos_slvt l=40n nfin=24  $ 24 fins against the cascode's 2600: enough for ss_hot
Rcf   vcd vc '500k*rscale'                   $ leakage drop 1.6 mV at ss_hot
Ccf   vc vdd '20p*cscale'
Ncbp  vc rel vcd vdd pmos_slvt l=20n nfin=32   $ bypass: vc sits 0.26 V above vss at ss_hot
Ncbn  vc relb vcd vss nmos_slvt l=20n nfin=32
Noffc vc en vdd vdd pmos_rvt l=20n nfin=1      $ en low: cascode gate to vdd; rvt: its leakage flows in Rcf

*---- start-up ------------------------------------------------------------------
* While vn is low, nsen is off, vx is high and nst pulls vr down; once running, nsen holds vx low.
Npu1 pu enb vdd vdd pmos_rvt l=40n nfin=1    $ weak pull-up of vx (two-high, 40 nm)
Npu2 vx enb pu vdd pmos_rvt l=40n nfin=1
Nsen vx vn vss vss nmos_slvt l=20n nfin=4    $ beats the weak pull-up once vn is up
Nst  vr vx vss vss nmos_rvt l=20n nfin=1     $ start-up kick, off in operation

*---- off state -----------------------------------------------------------------
Noffr vr en vdd vdd pmos_slvt l=20n nfin=2   $ replica gate to vdd
Noffb vb en vdd vdd pmos_rvt l=20n nfin=1    $ base cell gate to vdd; rvt: its leakage flows in Rfl
Noffn vn enb vss vss nmos_lvt l=20n nfin=1   $ follower off
Noffx vx enb vss vss nmos_lvt l=20n nfin=1   $ start-up off
Noffv vv enb vss vss nmos_lvt l=20n nfin=8   $ ring supply to vss: the ring stops

*---- base bias replica and range trim -------------------------------------------
* vq copies the reference's current; the sinks into vp's diode are 20-fin units of vq's device, 30 always
* on and 84 switched by the trim: units = 30 + 8 r0 + 16 r1 + 33 r2 + 9 r0 r2 + 18 r1 r2, that is 30, 38,
* 46, 54, 63, 80, 97, 114 (the upper four 2.1 times the lower, so the steps stay near 1.2 throughout).
* Each sink's switch sits at its source, sized to the same current a fin as vq's own, so the drops match
* (a 20 mV drop alone takes 40 % off a weak-inversion sink).
Nqb vq vr vdd vdd pmos_slvt l=40n nfin=20     $ copy of nr2
Nqd vq vq sq0 vss nmos_lvt l=40n nfin=64      $ 3.2 units
Nwq sq0 vdd vss vss nmos_slvt l=20n nfin=4
Npa pa vp vdd vdd pmos_slvt l=40n nfin=640    $ two-high diode, half the base cell
Npb vp vp pa vdd pmos_slvt l=40n nfin=640
Nsa vp vq sa vss nmos_lvt l=40n nfin=600      $ 30 units, always on
Nwa sa vdd vss vss nmos_slvt l=20n nfin=38
Nsb vp vq sb vss nmos_lvt l=40n nfin=160      $ 8 units: r0
Nwb sb r0 vss vss nmos_slvt l=20n nfin=10
Nsc vp vq sc vss nmos_lvt l=40n nfin=320      $ 16 units: r1
Nwc sc r1 vss vss nmos_slvt l=20n nfin=20
Nsd vp vq sd vss nmos_lvt l=40n nfin=660      $ 33 units: r2
Nwd sd r2 vss vss nmos_slvt l=20n nfin=41
Nse vp vq se vss nmos_lvt l=40n nfin=180      $ 9 units: r0 and r2
Nwe se r2 sy vss nmos_slvt l=20n nfin=22
Nwy sy r0 vss vss nmos_slvt l=20n nfin=22
Nsf vp vq sf vss nmos_lvt l=40n nfin=360      $ 18 units: r1 and r2
Nwf sf r2 sz vss nmos_slvt l=20n nfin=45
Nwz sz r1 vss vss nmos_slvt l=20n nfin=45
* No off devices: with en low vr sits at vdd, so the copy carries nothing; Noffb holds vb at vdd.

*---- base filter ---------------------------------------------------------------
* Corner 4 kHz: the reference's noise is down 48 dB at 1 MHz, and the resistor's own noise above the
* corner falls as 4kT/(R (2 pi f Cfl)^2), which sets Cfl (at 100 pF Rfl was a quarter of the DCO's noise at
* 1 MHz at ff_cold, wire = 2, against a sixteenth now). While rel is low the gate follows vp through the
* switch and Cfl charges from the replica; released, only the base cell's gate leakage flows in Rfl, a step
* of -0.14 to -0.64 % in the header's current that settles over Rfl*Cfl (40 us at tt).
Rfl vp vb '200k*rscale'                       $ leakage drop 0.4 mV at tt, 1.3 mV at ss_hot
Cfl vb vdd '200p*cscale'                      $ to vdd: vb rides on vdd's ripple; about 0.02 mm2
Nrlp relb rel vdd vdd pmos_rvt l=20n nfin=16  $ rel inverted; drives 160 fins of switch gate
Nrln relb rel vss vss nmos_rvt l=20n nfin=16
Nbyp vb rel vp vdd pmos_slvt l=20n nfin=128    $ bypass: about 50 ohm with its pair at 0.35 V
Nbyn vb relb vp vss nmos_slvt l=20n nfin=128

*---- base cell -----------------------------------------------------------------
* the fine cells add 0 to 255 LSB (LSB about 0.7 uA, set by the fine replica), an 8 % span: about 7 % of f at tt
Nba ba vb vdd vdd pmos_slvt l=40n nfin=1300   $ two-high source, 1300 unit cells (about 2.4 mA)
Nbb bm vb ba vdd pmos_slvt l=40n nfin=1300
Nbc vv vc bm vdd pmos_slvt l=40n nfin=2600    $ cascode: holds bm 0.12-0.2 V below vdd, so vv's swing
*                                               and vdd's ripple barely reach the source (review R8)
*---- fine bias -----------------------------------------------------------------
* A copy of the base cell on its filtered gate, mirrored into a degenerated replica of the fine cells, so
* the reference's noise reaches the fine cells filtered as it reaches the base cell (from vn through nn4 it
* read -90 dBc/Hz at 1 MHz). vf must follow vdd at 100 MHz against the fine cells' gate-drain capacitance,
* hence cq; the replica's current then settles it. At 8 fins an LSB (ff_cold, wire 2, push at 100 MHz):
* 100 fF, 0.40 /V; 1 pF, vf still settling at 20 ns; 72 and 144 uA from vn, 0.37 and 0.39 /V. The cells'
* fins, the replica's current and cq are now all 8x the 8-fin design's 500 fF and 34 uA, so vf's time
* constant and its divider against vdd are unchanged.
Nfsa  fsa vb vdd vdd pmos_slvt l=40n nfin=80  $ 80 base unit cells, about 144 uA: 20 let one mismatch
Nfsb  vg vb fsa vdd pmos_slvt l=40n nfin=80  $ draw's LSB reach 2.07 MHz at ff_cold
Nfd   vg vg vss vss nmos_lvt l=40n nfin=256   $ diode, at the copy's density
Nn4   vf vg vss vss nmos_lvt l=40n nfin=480   $ 15/8 of it, 270 uA: 8x the 8-fin replica's
Rq    vdd sq '415*rscale'                     $ 0.11 V at 270 uA, as 387 LSB
Nq    vf vf sq vdd pmos_lvt l=40n nfin=24768  $ 270 uA = 387 LSB at 64 fins; as 374 the LSB read 3 % high
Cq    vf vdd '4p*cscale'                      $ 8x, with the cells' gates
Noffq vf en vdd vdd pmos_slvt l=20n nfin=2    $ en low: fine gates to vdd

*---- fine cells ----------------------------------------------------------------
* A cell's current is steered, never stopped: an nmos_slvt to vv while its bit is high, a pmos_slvt to
* vss while it is low, both driven by the bit itself. The NMOS carries about 1.2 uA a fin (10 mV above
* vv) and the PMOS about 6 uA a fin (one V_sg, 0.31 V at tt), so a cell's drain moves by about 15 mV
* between the two states. At 70 mV the drains' charge kicked vf by 6 mV on a 127-code move.
* bit 0: 1 LSB
Rc0  vdd s0 '160k*rscale'                     $ R*I = 0.11 V, as the replica
Nc0  d0 vf s0 vdd pmos_lvt l=40n nfin=64       $ 64 fins an LSB, for the unit carries' mismatch
Nv0  d0 f0 vv vss nmos_slvt l=20n nfin=1        $ about 1.2 uA a fin
Ng0  d0 f0 vss vdd pmos_slvt l=20n nfin=1       $ one fin is the least: 0.2 V at 0.8 uA
* bit 1: 2 LSB
Rc1  vdd s1 '80k*rscale'
Nc1  d1 vf s1 vdd pmos_lvt l=40n nfin=128
Nv1  d1 f1 vv vss nmos_slvt l=20n nfin=2
Ng1  d1 f1 vss vdd pmos_slvt l=20n nfin=1
* bit 2: 4 LSB
Rc2  vdd s2 '40k*rscale'
Nc2  d2 vf s2 vdd pmos_lvt l=40n nfin=256
Nv2  d2 f2 vv vss nmos_slvt l=20n nfin=3
Ng2  d2 f2 vss vdd pmos_slvt l=20n nfin=1
* bit 3: 8 LSB
Rc3  vdd s3 '20k*rscale'
Nc3  d3 vf s3 vdd pmos_lvt l=40n nfin=512
Nv3  d3 f3 vv vss nmos_slvt l=20n nfin=6
Ng3  d3 f3 vss vdd pmos_slvt l=20n nfin=1
* bit 4: 16 LSB
Rc4  vdd s4 '10k*rscale'
Nc4  d4 vf s4 vdd pmos_lvt l=40n nfin=1024
Nv4  d4 f4 vv vss nmos_slvt l=20n nfin=12
Ng4  d4 f4 vss vdd pmos_slvt l=20n nfin=3
* bit 5: 32 LSB
Rc5  vdd s5 '5k*rscale'
Nc5  d5 vf s5 vdd pmos_lvt l=40n nfin=2048
Nv5  d5 f5 vv vss nmos_slvt l=20n nfin=24
Ng5  d5 f5 vss vdd pmos_slvt l=20n nfin=5       $ about 6 uA a fin
* unary decode: t0 = f6 or f7, t1 = f7, t2 = f6 and f7
Nno1 no1 f6 vdd vdd pmos_rvt l=20n nfin=2      $ nor, series pull-up
Nno2 t0b f7 no1 vdd pmos_rvt l=20n nfin=2
Nno3 t0b f6 vss vss nmos_rvt l=20n nfin=1
Nno4 t0b f7 vss vss nmos_rvt l=20n nfin=1
Nnt0 t0 t0b vdd vdd pmos_rvt l=20n nfin=4      $ drives 58 fins of switch gate
Nnu0 t0 t0b vss vss nmos_rvt l=20n nfin=4
Nna1 t2b f6 vdd vdd pmos_rvt l=20n nfin=1      $ nand, series pull-down
Nna2 t2b f7 vdd vdd pmos_rvt l=20n nfin=1
Nna3 t2b f7 na1 vss nmos_rvt l=20n nfin=2
Nna4 na1 f6 vss vss nmos_rvt l=20n nfin=2
Nnt2 t2 t2b vdd vdd pmos_rvt l=20n nfin=4
Nnu2 t2 t2b vss vss nmos_rvt l=20n nfin=4
* Every unit has the same two switches, so each unit carry puts the same drain nodes on vv. Series and
* parallel switch pairs in place of the gates moved the unit carries by 0.3 to 0.6 LSB (nominal, tt).
* unit 0: 64 LSB while t0
Rcu0 vdd su0 '2.5k*rscale'
Ncu0 du0 vf su0 vdd pmos_lvt l=40n nfin=4096   $ 64 LSB at 64 fins an LSB
Nv6  du0 t0 vv vss nmos_slvt l=20n nfin=48
Ng6  du0 t0 vss vdd pmos_slvt l=20n nfin=10
* unit 1: 64 LSB while f7
Rcu1 vdd su1 '2.5k*rscale'
Ncu1 du1 vf su1 vdd pmos_lvt l=40n nfin=4096
Nv7  du1 f7 vv vss nmos_slvt l=20n nfin=48
Ng7  du1 f7 vss vdd pmos_slvt l=20n nfin=10
* unit 2: 64 LSB while t2
Rcu2 vdd su2 '2.5k*rscale'
Ncu2 du2 vf su2 vdd pmos_lvt l=40n nfin=4096
Nv8  du2 t2 vv vss nmos_slvt l=20n nfin=48
Ng8  du2 t2 vss vdd pmos_slvt l=20n nfin=10

*---- local nets ----------------------------------------------------------------
Cw1  enb vss '0.15f*wire'
Cw4  vr  vss '0.15f*wire'
Cw5  vn  vss '0.15f*wire'
Cw6  vs  vss '0.15f*wire'
Cw7  vx  vss '0.15f*wire'
Cw8  pu  vss '0.15f*wire'
Cw9  vb  vss '0.15f*wire'
Cw10 ba  vss '0.15f*wire'
Cw11 bm  vss '0.15f*wire'
Cw12 vc  vss '0.15f*wire'
Cw13 vf  vss '0.15f*wire'
Cw14 sq  vss '0.15f*wire'
Cw15 s0  vss '0.15f*wire'
Cw16 s1  vss '0.15f*wire'
Cw17 s2  vss '0.15f*wire'
Cw18 s3  vss '0.15f*wire'
Cw19 s4  vss '0.15f*wire'
Cw20 s5  vss '0.15f*wire'
Cw21 su0 vss '0.15f*wire'
Cw22 su1 vss '0.15f*wire'
Cw23 su2 vss '0.15f*wire'
Cw24 d0  vss '0.15f*wire'
Cw25 d1  vss '0.15f*wire'
Cw26 d2  vss '0.15f*wire'
Cw27 d3  vss '0.15f*wire'
Cw28 d4  vss '0.15f*wire'
Cw29 d5  vss '0.15f*wire'
Cw30 du0 vss '0.15f*wire'
Cw31 du1 vss '0.15f*wire'
Cw32 du2 vss '0.15f*wire'
Cw33 no1 vss '0.15f*wire'
Cw34 na1 vss '0.15f*wire'
Cw35 t0b vss '0.15f*wire'
Cw36 t0  vss '0.15f*wire'
Cw37 t2b vss '0.15f*wire'
Cw38 t2  vss '0.15f*wire'
Cw39 pa  vss '0.15f*wire'
Cw40 vp  vss '0.15f*wire'
Cw41 sa  vss '0.15f*wire'
Cw2  sb  vss '0.15f*wire'
Cw3  sc  vss '0.15f*wire'
Cw48 sd  vss '0.15f*wire'
Cw49 se  vss '0.15f*wire'
Cw50 sf  vss '0.15f*wire'
Cw51 sy  vss '0.15f*wire'
Cw52 sz  vss '0.15f*wire'
Cw53 sq0 vss '0.15f*wire'
Cw44 vq  vss '0.15f*wire'
Cw45 vcd vss '0.15f*wire'
Cw46 fsa vss '0.15f*wire'
Cw47 vg  vss '0.15f*wire'
Cw42 relb vss '0.15f*wire'
.ends dco_header
