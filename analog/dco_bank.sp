* dco_bank: five-bit binary switched-capacitor bank on the ring nodes n1 n2 n3, plus the fixed capacitor
* that sets the top band. Band code b up = less capacitance = frequency up.
* Ports: n1 n2 n3 b0 b1 b2 b3 b4 vdd vss (bit 0 first). vdd feeds the five bit inverters: a unit is
* switched in while its bit is LOW, so that the band code counts frequency up.
* Budget (architecture, Blocks ports and budgets): the bands cover 4.0 to 6.0 GHz at every corner with
* adjacent bands overlapping by >= 20 % of a band. The ring runs at I/(3*C*vv); the header's range trim
* takes up the passives' and process's spread, and the bands need only span the channel's window:
* c0 = 170 fF (top band, 280 fF before the trim) puts band 18 at the array's logarithmic centre and lets
* the slow corners reach 6 GHz with less current; cu = 12 fF (31 units) makes each band step at most about
* 4 % of f, inside a fine range of about 6 % (ss_hot) to 7.5 % (tt).
* Capacitors are ideal (*cscale); switches nmos_lvt l=20n, 24 fins a 12 fF unit: 225 ohm, R*C = 2.7 ps,
* 2 % of the shortest period; their off-state capacitance (about 0.3 fF a unit) adds to the top band.
.subckt dco_bank n1 n2 n3 b0 b1 b2 b3 b4 vdd vss

Nip0 bb0 b0 vdd vdd pmos_rvt l=20n nfin=3   $ bit inverter: one fin a 24 fins of switch gate (band steps settle in tens of ps)
Nin0 bb0 b0 vss vss nmos_rvt l=20n nfin=3
Nip1 bb1 b1 vdd vdd pmos_rvt l=20n nfin=6   $ bit inverter: one fin a 24 fins of switch gate (band steps settle in tens of ps)
Nin1 bb1 b1 vss vss nmos_rvt l=20n nfin=6
Nip2 bb2 b2 vdd vdd pmos_rvt l=20n nfin=12   $ bit inverter: one fin a 24 fins of switch gate (band steps settle in tens of ps)
Nin2 bb2 b2 vss vss nmos_rvt l=20n nfin=12
Nip3 bb3 b3 vdd vdd pmos_rvt l=20n nfin=24   $ bit inverter: one fin a 24 fins of switch gate (band steps settle in tens of ps)
Nin3 bb3 b3 vss vss nmos_rvt l=20n nfin=24
Nip4 bb4 b4 vdd vdd pmos_rvt l=20n nfin=48   $ bit inverter: one fin a 24 fins of switch gate (band steps settle in tens of ps)
Nin4 bb4 b4 vss vss nmos_rvt l=20n nfin=48
C0n1 n1 vss '170f*cscale'   $ fixed: top band
Cb0n1 n1 x0n1 '12f*cscale'
Ns0n1 x0n1 bb0 vss vss nmos_lvt l=20n nfin=24
Cb1n1 n1 x1n1 '24f*cscale'
Ns1n1 x1n1 bb1 vss vss nmos_lvt l=20n nfin=48
Cb2n1 n1 x2n1 '48f*cscale'
Ns2n1 x2n1 bb2 vss vss nmos_lvt l=20n nfin=96
Cb3n1 n1 x3n1 '96f*cscale'
Ns3n1 x3n1 bb3 vss vss nmos_lvt l=20n nfin=192
Cb4n1 n1 x4n1 '192f*cscale'
Ns4n1 x4n1 bb4 vss vss nmos_lvt l=20n nfin=384
C0n2 n2 vss '170f*cscale'   $ fixed: top band
Cb0n2 n2 x0n2 '12f*cscale'
Ns0n2 x0n2 bb0 vss vss nmos_lvt l=20n nfin=24
Cb1n2 n2 x1n2 '24f*cscale'
Ns1n2 x1n2 bb1 vss vss nmos_lvt l=20n nfin=48
Cb2n2 n2 x2n2 '48f*cscale'
Ns2n2 x2n2 bb2 vss vss nmos_lvt l=20n nfin=96
Cb3n2 n2 x3n2 '96f*cscale'
Ns3n2 x3n2 bb3 vss vss nmos_lvt l=20n nfin=192
Cb4n2 n2 x4n2 '192f*cscale'
Ns4n2 x4n2 bb4 vss vss nmos_lvt l=20n nfin=384
C0n3 n3 vss '170f*cscale'   $ fixed: top band
Cb0n3 n3 x0n3 '12f*cscale'
Ns0n3 x0n3 bb0 vss vss nmos_lvt l=20n nfin=24
Cb1n3 n3 x1n3 '24f*cscale'
Ns1n3 x1n3 bb1 vss vss nmos_lvt l=20n nfin=48
Cb2n3 n3 x2n3 '48f*cscale'
Ns2n3 x2n3 bb2 vss vss nmos_lvt l=20n nfin=96
Cb3n3 n3 x3n3 '96f*cscale'
Ns3n3 x3n3 bb3 vss vss nmos_lvt l=20n nfin=192
Cb4n3 n3 x4n3 '192f*cscale'
Ns4n3 x4n3 bb4 vss vss nmos_lvt l=20n nfin=384
* local nets
Cwb0 bb0 vss '0.15f*wire'
Cwx0n1 x0n1 vss '0.15f*wire'
Cwx0n2 x0n2 vss '0.15f*wire'
Cwx0n3 x0n3 vss '0.15f*wire'
Cwb1 bb1 vss '0.15f*wire'
Cwx1n1 x1n1 vss '0.15f*wire'
Cwx1n2 x1n2 vss '0.15f*wire'
Cwx1n3 x1n3 vss '0.15f*wire'
Cwb2 bb2 vss '0.15f*wire'
Cwx2n1 x2n1 vss '0.15f*wire'
Cwx2n2 x2n2 vss '0.15f*wire'
Cwx2n3 x2n3 vss '0.15f*wire'
Cwb3 bb3 vss '0.15f*wire'
Cwx3n1 x3n1 vss '0.15f*wire'
Cwx3n2 x3n2 vss '0.15f*wire'
Cwx3n3 x3n3 vss '0.15f*wire'
Cwb4 bb4 vss '0.15f*wire'
Cwx4n1 x4n1 vss '0.15f*wire'
Cwx4n2 x4n2 vss '0.15f*wire'
Cwx4n3 x4n3 vss '0.15f*wire'
.ends dco_bank
