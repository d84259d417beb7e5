*-------------------------------------------------------------------------------
* tdc_gro.sp  Gated ring oscillator of the converter
*-------------------------------------------------------------------------------
* Used twice: stage 1 and stage 2 of the 1-1 MASH. Five tristate inverters in a ring; while en is high
* the ring runs, when en falls every stage lets go of its output at once and the ring holds its phase
* (the node that was switching stays part-way), so the next window goes on from where this one stopped
* (first-order shaping; the reference thesis, chapter on the 1-1 MASH gated-ring converter, section on
* the gated ring oscillator).
* A held node floats: a node held mid-way leaks on through its input device and one off enable device,
* towards the rail it was heading for (the held phase creeps forward over the idle time).
* phk = nk through a clocked inverter (2-fin input) and a 4-fin inverter: the ring sees one light gate,
* the net that leaves the cell (1f*wire, counter or residue block, logic) a 4-fin driver. ph0 also clocks
* the edge counter.
* Step (one ring edge, a tenth of the period), measured in the converter bench (fitted, stage 1):
* doc/notes/tdc-design.md. Budget: <= 15 ps at ss_hot (wire = 2 is the slowest point); cal mode counts a
* whole 4 ns period in 640 counts, so >= 6.25 ps at ff_cold, wire = 1 (the fastest).
* Ports: en (high = run), ph0..ph4 (state, full swing), vdd, vss.
.subckt tdc_gro en ph0 ph1 ph2 ph3 ph4 vdd vss
* enable split: enb = not en (inverter) drives the five PMOS enables, ena = en through an always-on
* transmission gate drives the five NMOS enables. The gate's delay matches the inverter's, so the pull-up
* and pull-down halves of every stage stop together: with en itself on the NMOS enables (one inverter
* ahead of enb) a rising node went on for about one step after a falling one had stopped, and the
* residue no longer measured the ring's error. 4 fins each: five 3-fin, five 4-fin and five 1-fin gates.
Nep enb en vdd vdd pmos_rvt l=20n nfin=4
Nen enb en vss vss nmos_rvt l=20n nfin=4
Ntn ena vdd en vss nmos_rvt l=20n nfin=4
Ntp ena vss en vdd pmos_rvt l=20n nfin=4
* stage k: input n(k-1), output nk. Input device next to the output, enable device next to the rail, so
* a held output is cut from both rails by the enable devices. 3 fins: with 2 the step was 16.6 ps at
* ss_hot, wire = 2 (the 0.3 fF of wire on each node weighs less against a wider stage).
N0pe x0p enb vdd vdd pmos_rvt l=20n nfin=3
N0pi n0 n4 x0p vdd pmos_rvt l=20n nfin=3
N0ni n0 n4 x0n vss nmos_rvt l=20n nfin=3
N0ne x0n ena vss vss nmos_rvt l=20n nfin=3
N1pe x1p enb vdd vdd pmos_rvt l=20n nfin=3
N1pi n1 n0 x1p vdd pmos_rvt l=20n nfin=3
N1ni n1 n0 x1n vss nmos_rvt l=20n nfin=3
N1ne x1n ena vss vss nmos_rvt l=20n nfin=3
N2pe x2p enb vdd vdd pmos_rvt l=20n nfin=3
N2pi n2 n1 x2p vdd pmos_rvt l=20n nfin=3
N2ni n2 n1 x2n vss nmos_rvt l=20n nfin=3
N2ne x2n ena vss vss nmos_rvt l=20n nfin=3
N3pe x3p enb vdd vdd pmos_rvt l=20n nfin=3
N3pi n3 n2 x3p vdd pmos_rvt l=20n nfin=3
N3ni n3 n2 x3n vss nmos_rvt l=20n nfin=3
N3ne x3n ena vss vss nmos_rvt l=20n nfin=3
N4pe x4p enb vdd vdd pmos_rvt l=20n nfin=3
N4pi n4 n3 x4p vdd pmos_rvt l=20n nfin=3
N4ni n4 n3 x4n vss nmos_rvt l=20n nfin=3
N4ne x4n ena vss vss nmos_rvt l=20n nfin=3
* state buffers, tapered: a clocked inverter on the ring node (2-fin input, equal on all five nodes; its
* gate also sets the step: >= 6.25 ps at ff_cold, wire = 1, <= 15 at ss_hot, wire = 2; 4-fin enables),
* enabled by enb/ena with the ring, so a held ring node that creeps across the threshold while the ring is
* held moves no word bit (such a crossing was counted twice, and flipped words after the capture:
* doc/notes/tdc-held-drift.md; a 1-fin input lost counts at ss_hot); a keeper from phk, clocked the other
* way (on only while the ring is held: an always-on 150 nm keeper held ph0 stuck at ss_hot), resolves a bk
* stopped part-way to a rail; then a 4-fin inverter onto the net leaving the cell. phk = nk.
Nb0pe y0p enb vdd vdd pmos_rvt l=20n nfin=4
Nb0p b0 n0 y0p vdd pmos_rvt l=20n nfin=2
Nb0n b0 n0 y0n vss nmos_rvt l=20n nfin=2
Nb0ne y0n ena vss vss nmos_rvt l=20n nfin=4
Nk0pe z0p ena vdd vdd pmos_rvt l=20n nfin=1
Nk0p b0 ph0 z0p vdd pmos_rvt l=20n nfin=1
Nk0n b0 ph0 z0n vss nmos_rvt l=20n nfin=1
Nk0ne z0n enb vss vss nmos_rvt l=20n nfin=1
Nb1pe y1p enb vdd vdd pmos_rvt l=20n nfin=4
Nb1p b1 n1 y1p vdd pmos_rvt l=20n nfin=2
Nb1n b1 n1 y1n vss nmos_rvt l=20n nfin=2
Nb1ne y1n ena vss vss nmos_rvt l=20n nfin=4
Nk1pe z1p ena vdd vdd pmos_rvt l=20n nfin=1
Nk1p b1 ph1 z1p vdd pmos_rvt l=20n nfin=1
Nk1n b1 ph1 z1n vss nmos_rvt l=20n nfin=1
Nk1ne z1n enb vss vss nmos_rvt l=20n nfin=1
Nb2pe y2p enb vdd vdd pmos_rvt l=20n nfin=4
Nb2p b2 n2 y2p vdd pmos_rvt l=20n nfin=2
Nb2n b2 n2 y2n vss nmos_rvt l=20n nfin=2
Nb2ne y2n ena vss vss nmos_rvt l=20n nfin=4
Nk2pe z2p ena vdd vdd pmos_rvt l=20n nfin=1
Nk2p b2 ph2 z2p vdd pmos_rvt l=20n nfin=1
Nk2n b2 ph2 z2n vss nmos_rvt l=20n nfin=1
Nk2ne z2n enb vss vss nmos_rvt l=20n nfin=1
Nb3pe y3p enb vdd vdd pmos_rvt l=20n nfin=4
Nb3p b3 n3 y3p vdd pmos_rvt l=20n nfin=2
Nb3n b3 n3 y3n vss nmos_rvt l=20n nfin=2
Nb3ne y3n ena vss vss nmos_rvt l=20n nfin=4
Nk3pe z3p ena vdd vdd pmos_rvt l=20n nfin=1
Nk3p b3 ph3 z3p vdd pmos_rvt l=20n nfin=1
Nk3n b3 ph3 z3n vss nmos_rvt l=20n nfin=1
Nk3ne z3n enb vss vss nmos_rvt l=20n nfin=1
Nb4pe y4p enb vdd vdd pmos_rvt l=20n nfin=4
Nb4p b4 n4 y4p vdd pmos_rvt l=20n nfin=2
Nb4n b4 n4 y4n vss nmos_rvt l=20n nfin=2
Nb4ne y4n ena vss vss nmos_rvt l=20n nfin=4
Nk4pe z4p ena vdd vdd pmos_rvt l=20n nfin=1
Nk4p b4 ph4 z4p vdd pmos_rvt l=20n nfin=1
Nk4n b4 ph4 z4n vss nmos_rvt l=20n nfin=1
Nk4ne z4n enb vss vss nmos_rvt l=20n nfin=1
No0p ph0 b0 vdd vdd pmos_rvt l=20n nfin=4
No0n ph0 b0 vss vss nmos_rvt l=20n nfin=4
No1p ph1 b1 vdd vdd pmos_rvt l=20n nfin=4
No1n ph1 b1 vss vss nmos_rvt l=20n nfin=4
No2p ph2 b2 vdd vdd pmos_rvt l=20n nfin=4
No2n ph2 b2 vss vss nmos_rvt l=20n nfin=4
No3p ph3 b3 vdd vdd pmos_rvt l=20n nfin=4
No3n ph3 b3 vss vss nmos_rvt l=20n nfin=4
No4p ph4 b4 vdd vdd pmos_rvt l=20n nfin=4
No4n ph4 b4 vss vss nmos_rvt l=20n nfin=4
* local nets
Cenb enb vss '0.15f*wire'
Cena ena vss '0.15f*wire'
Cn0 n0 vss '0.15f*wire'
Cn1 n1 vss '0.15f*wire'
Cn2 n2 vss '0.15f*wire'
Cn3 n3 vss '0.15f*wire'
Cn4 n4 vss '0.15f*wire'
Cx0p x0p vss '0.15f*wire'
Cx0n x0n vss '0.15f*wire'
Cx1p x1p vss '0.15f*wire'
Cx1n x1n vss '0.15f*wire'
Cx2p x2p vss '0.15f*wire'
Cx2n x2n vss '0.15f*wire'
Cx3p x3p vss '0.15f*wire'
Cx3n x3n vss '0.15f*wire'
Cx4p x4p vss '0.15f*wire'
Cx4n x4n vss '0.15f*wire'
Cb0 b0 vss '0.15f*wire'
Cb1 b1 vss '0.15f*wire'
Cb2 b2 vss '0.15f*wire'
Cb3 b3 vss '0.15f*wire'
Cb4 b4 vss '0.15f*wire'
Cy0p y0p vss '0.15f*wire'
Cy0n y0n vss '0.15f*wire'
Cz0p z0p vss '0.15f*wire'
Cz0n z0n vss '0.15f*wire'
Cy1p y1p vss '0.15f*wire'
Cy1n y1n vss '0.15f*wire'
Cz1p z1p vss '0.15f*wire'
Cz1n z1n vss '0.15f*wire'
Cy2p y2p vss '0.15f*wire'
Cy2n y2n vss '0.15f*wire'
Cz2p z2p vss '0.15f*wire'
Cz2n z2n vss '0.15f*wire'
Cy3p y3p vss '0.15f*wire'
Cy3n y3n vss '0.15f*wire'
Cz3p z3p vss '0.15f*wire'
Cz3n z3n vss '0.15f*wire'
Cy4p y4p vss '0.15f*wire'
Cy4n y4n vss '0.15f*wire'
Cz4p z4p vss '0.15f*wire'
Cz4n z4n vss '0.15f*wire'
.ends tdc_gro
