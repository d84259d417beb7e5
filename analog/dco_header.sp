* dco_header: the DCO's supply header. Binary-weighted PMOS current-source cells feed the ring's virtual
* supply vv from vdd; the fine word f[7:0] steers the cells (f up = more current = frequency up).
* Ports: vdd vv en f0..f7 vss (bit 0 first; vss feeds the bias reference and the logic inverters).
* en high = on; en low = every source off, vv pulled to vss.
* Budget (architecture, Blocks ports and budgets; review R8, R9): cells saturated at low overdrive,
* 2x minimum length, gate bias from a vdd-referenced replica, decoupled to vdd; series-stacked fins
* where a cell must be small. Supply push <= 0.37 /V; fine LSB <= 2 MHz at 6 GHz.
*
* Bias: a self-biased (beta-multiplier) reference in weak inversion, whose PMOS diode (nr1a/b) is the
* replica of a header cell (same type, length and two-high stack). Its current, n*(kT/q)*ln(8)/rr, is set
* by rr and the 8:1 NMOS pair, not by vdd, and barely moves over the corners (temperature and rscale
* cancel), so the replica's V_sg holds when vdd moves and the ring current holds over the corners.
* cf (and cc) hold the cell gates to vdd above the reference's own bandwidth.
* Every current source is pmos_slvt l=40n (2x minimum length); the base cell, 90 % of the current, is a
* two-high stack under a cascode, the fine cells are two-high (bit 0 four-high) and steered.
* Measured: supply bench and dco bench (see doc/notes/dco-*.md for the runs and the failures met).
.subckt dco_header vdd vv en f0 f1 f2 f3 f4 f5 f6 f7 vss
* --- enable: enb = not en
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1    $ logic inverter, minimum
Nenn enb en vss vss nmos_rvt l=20n nfin=1
* --- beta-multiplier reference, about 36 uA a branch at tt: enough gm at vr that the cell gates settle
* within 0.01 % in about 7 ns from a disturbance (hand-run 60 ns deck, tt)
Nr1a ra vr vdd vdd pmos_slvt l=40n nfin=20  $ replica of a cell: 20 fins = 20 unit cells (about 1.8 uA each)
Nr1b vr vr ra vdd pmos_slvt l=40n nfin=20    $ diode end of the two-high replica stack
Nr2a rb vr vdd vdd pmos_slvt l=40n nfin=20   $ mirror leg, same as the replica
Nr2b vn vr rb vdd pmos_slvt l=40n nfin=20
Nn1 vn vn vss vss nmos_lvt l=40n nfin=64  $ 1x diode of the 8:1 pair: 0.6 uA a fin, weak inversion
Nn2 vr vn rs vss nmos_lvt l=40n nfin=512    $ 8x device; its V_gs deficit across rr sets the current
Rr rs vss '1.75k*rscale'
* cascode bias: a third leg mirrors the reference into a narrow diode, vc = vdd - its V_sg, which sits
* about 0.1 V deeper than the cascode's own V_sg; cc holds vc to vdd like cf holds vb. Operating point
* (.op, fine code 128): bm = vdd - 0.16 V (tt), - 0.20 V (ss_hot), - 0.12 V (ff_cold)
Nn3 vc vn vss vss nmos_lvt l=40n nfin=64     $ same as nn1: about 36 uA
Npc vc vc vdd vdd pmos_slvt l=40n nfin=6      $ 6 fins against the cascode's 2600: V_sg deeper by about 0.1 V,
*                                               enough for the two-high source at ss_hot
Cc vc vdd '250f*cscale'
Noffc vc en vdd vdd pmos_slvt l=20n nfin=2    $ en low: cascode gate to vdd
* start-up: while vn is low, nsen is off, vx is high and nst pulls vr down; once running, nsen holds vx low
Npu1 pu enb vdd vdd pmos_rvt l=40n nfin=1   $ weak pull-up of vx (two-high, 40 nm)
Npu2 vx enb pu vdd pmos_rvt l=40n nfin=1
Nsen vx vn vss vss nmos_slvt l=20n nfin=4 $ beats the weak pull-up once vn is up (0.27 V at ss_hot)
Nst vr vx vss vss nmos_rvt l=20n nfin=1   $ start-up kick, off in operation
* en low: no current anywhere
Noffr vr en vdd vdd pmos_slvt l=20n nfin=2     $ replica gate to vdd
Noffb vb en vdd vdd pmos_slvt l=20n nfin=4     $ cell gates to vdd: cells off at once
Noffn vn enb vss vss nmos_lvt l=20n nfin=1 $ NMOS pair off
Noffx vx enb vss vss nmos_lvt l=20n nfin=1 $ start-up off
Noffv vv enb vss vss nmos_lvt l=20n nfin=8 $ ring supply to vss: the ring stops
* cf holds the cell gates to vdd at high frequency; below that the replica holds V_sg (vdd-referenced)
Rf vr vb '1k*rscale'
Cf vb vdd '250f*cscale'
* --- base cell: always on with en; sets the ring current at fine code 0 (1300 unit cells, about 2.4 mA);
* the fine cells add 0 to 255 LSB (LSB = half a unit, about 0.9 uA), a 9.8 % span: about 6 to 7.5 % of f
Nba ba vb vdd vdd pmos_slvt l=40n nfin=1300   $ two-high source, 1300 unit cells (about 2.4 mA)
Nbb bm vb ba vdd pmos_slvt l=40n nfin=1300
Nbc vv vc bm vdd pmos_slvt l=40n nfin=2600    $ cascode: holds bm 0.12-0.2 V below vdd, so vv's swing
*                                               and vdd's ripple barely reach the source (review R8)
* --- fine cells: bit k = 2^k LSB; unit cell (two-high, one fin) = 2 LSB; bit 0 is a four-high stack
* Each fine cell's current is steered, not stopped: to vv while f[k] is high, to vss while it is low, so the
* source's gate charge and vdd's current do not jump when a bit toggles (no kick on vb, no settling tail).
* bit 0: 1 LSB
Ni0 fb0 f0 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj0 fb0 f0 vss vss nmos_rvt l=20n nfin=1
Nc0a c0a vb vdd vdd pmos_slvt l=40n nfin=1   $ four-high stack of one fin: half a unit cell
Nc0b c0b vb c0a vdd pmos_slvt l=40n nfin=1
Nc0c c0c vb c0b vdd pmos_slvt l=40n nfin=1
Nc0d d0 vb c0c vdd pmos_slvt l=40n nfin=1
Ns0 vv fb0 d0 vdd pmos_slvt l=20n nfin=2    $ steer to vv while f0 high: slvt, 2 fins a unit, triode at ss_hot too
Nd0 d0 fb0 vss vss nmos_lvt l=20n nfin=1    $ steer to vss while f0 low: the source never stops
C0 d0 vss '0.15f*wire'
* bit 1: 2 LSB
Ni1 fb1 f1 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj1 fb1 f1 vss vss nmos_rvt l=20n nfin=1
Nc1a c1a vb vdd vdd pmos_slvt l=40n nfin=1   $ 1 unit cell(s), two-high
Nc1b d1 vb c1a vdd pmos_slvt l=40n nfin=1
Ns1 vv fb1 d1 vdd pmos_slvt l=20n nfin=2    $ steer to vv while f1 high: slvt, 2 fins a unit, triode at ss_hot too
Nd1 d1 fb1 vss vss nmos_lvt l=20n nfin=1    $ steer to vss while f1 low: the source never stops
C1 d1 vss '0.15f*wire'
* bit 2: 4 LSB
Ni2 fb2 f2 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj2 fb2 f2 vss vss nmos_rvt l=20n nfin=1
Nc2a c2a vb vdd vdd pmos_slvt l=40n nfin=2   $ 2 unit cell(s), two-high
Nc2b d2 vb c2a vdd pmos_slvt l=40n nfin=2
Ns2 vv fb2 d2 vdd pmos_slvt l=20n nfin=4    $ steer to vv while f2 high: slvt, 2 fins a unit, triode at ss_hot too
Nd2 d2 fb2 vss vss nmos_lvt l=20n nfin=2    $ steer to vss while f2 low: the source never stops
C2 d2 vss '0.15f*wire'
* bit 3: 8 LSB
Ni3 fb3 f3 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj3 fb3 f3 vss vss nmos_rvt l=20n nfin=1
Nc3a c3a vb vdd vdd pmos_slvt l=40n nfin=4   $ 4 unit cell(s), two-high
Nc3b d3 vb c3a vdd pmos_slvt l=40n nfin=4
Ns3 vv fb3 d3 vdd pmos_slvt l=20n nfin=8    $ steer to vv while f3 high: slvt, 2 fins a unit, triode at ss_hot too
Nd3 d3 fb3 vss vss nmos_lvt l=20n nfin=4    $ steer to vss while f3 low: the source never stops
C3 d3 vss '0.15f*wire'
* bit 4: 16 LSB
Ni4 fb4 f4 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj4 fb4 f4 vss vss nmos_rvt l=20n nfin=1
Nc4a c4a vb vdd vdd pmos_slvt l=40n nfin=8   $ 8 unit cell(s), two-high
Nc4b d4 vb c4a vdd pmos_slvt l=40n nfin=8
Ns4 vv fb4 d4 vdd pmos_slvt l=20n nfin=16    $ steer to vv while f4 high: slvt, 2 fins a unit, triode at ss_hot too
Nd4 d4 fb4 vss vss nmos_lvt l=20n nfin=8    $ steer to vss while f4 low: the source never stops
C4 d4 vss '0.15f*wire'
* bit 5: 32 LSB
Ni5 fb5 f5 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj5 fb5 f5 vss vss nmos_rvt l=20n nfin=1
Nc5a c5a vb vdd vdd pmos_slvt l=40n nfin=16   $ 16 unit cell(s), two-high
Nc5b d5 vb c5a vdd pmos_slvt l=40n nfin=16
Ns5 vv fb5 d5 vdd pmos_slvt l=20n nfin=32    $ steer to vv while f5 high: slvt, 2 fins a unit, triode at ss_hot too
Nd5 d5 fb5 vss vss nmos_lvt l=20n nfin=16    $ steer to vss while f5 low: the source never stops
C5 d5 vss '0.15f*wire'
* bit 6: 64 LSB
Ni6 fb6 f6 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj6 fb6 f6 vss vss nmos_rvt l=20n nfin=1
Nc6a c6a vb vdd vdd pmos_slvt l=40n nfin=32   $ 32 unit cell(s), two-high
Nc6b d6 vb c6a vdd pmos_slvt l=40n nfin=32
Ns6 vv fb6 d6 vdd pmos_slvt l=20n nfin=64    $ steer to vv while f6 high: slvt, 2 fins a unit, triode at ss_hot too
Nd6 d6 fb6 vss vss nmos_lvt l=20n nfin=32    $ steer to vss while f6 low: the source never stops
C6 d6 vss '0.15f*wire'
* bit 7: 128 LSB
Ni7 fb7 f7 vdd vdd pmos_rvt l=20n nfin=1 $ logic inverter, minimum
Nj7 fb7 f7 vss vss nmos_rvt l=20n nfin=1
Nc7a c7a vb vdd vdd pmos_slvt l=40n nfin=64   $ 64 unit cell(s), two-high
Nc7b d7 vb c7a vdd pmos_slvt l=40n nfin=64
Ns7 vv fb7 d7 vdd pmos_slvt l=20n nfin=128    $ steer to vv while f7 high: slvt, 2 fins a unit, triode at ss_hot too
Nd7 d7 fb7 vss vss nmos_lvt l=20n nfin=64    $ steer to vss while f7 low: the source never stops
C7 d7 vss '0.15f*wire'
* local nets
Cw1 enb vss '0.15f*wire'
Cw2 ra vss '0.15f*wire'
Cw3 rb vss '0.15f*wire'
Cw4 vr vss '0.15f*wire'
Cw5 vn vss '0.15f*wire'
Cw6 rs vss '0.15f*wire'
Cw7 vx vss '0.15f*wire'
Cw8 pu vss '0.15f*wire'
Cw9 vb vss '0.15f*wire'
Cw10 ba vss '0.15f*wire'
Cw10b bm vss '0.15f*wire'
Cw10c vc vss '0.15f*wire'
Cw11 c0a vss '0.15f*wire'
Cw12 c0b vss '0.15f*wire'
Cw13 c0c vss '0.15f*wire'
Cx1 c1a vss '0.15f*wire'
Cx2 c2a vss '0.15f*wire'
Cx3 c3a vss '0.15f*wire'
Cx4 c4a vss '0.15f*wire'
Cx5 c5a vss '0.15f*wire'
Cx6 c6a vss '0.15f*wire'
Cx7 c7a vss '0.15f*wire'
Cy0 fb0 vss '0.15f*wire'
Cy1 fb1 vss '0.15f*wire'
Cy2 fb2 vss '0.15f*wire'
Cy3 fb3 vss '0.15f*wire'
Cy4 fb4 vss '0.15f*wire'
Cy5 fb5 vss '0.15f*wire'
Cy6 fb6 vss '0.15f*wire'
Cy7 fb7 vss '0.15f*wire'
.ends dco_header
