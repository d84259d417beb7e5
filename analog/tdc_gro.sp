* tdc_gro: Conrill converter's gated ring oscillator (used twice: stage 1 and stage 2 of the 1-1 MASH).
* Five tristate inverters in a ring. While en is high the ring runs; when en falls every stage lets go of
* its output at once and the ring holds its phase (the node that was switching stays part-way), so the
* next window continues from where this one stopped: the error of one window is taken back in the next
* (first-order noise shaping, the gated-ring principle; reference: the thesis chapter on the 1-1 MASH
* gated-ring converter, section on the gated ring oscillator).
* A held node is a floating node: with the stage off, a high output sees one off PMOS (the enable) above
* and two off NMOS below, a low output the reverse, so leakage pulls each held node further towards the
* rail it sits at (RVT throughout: 33 mV in 5 ns on 0.5 fF at ss_hot for one off 2-fin RVT device).
* ph0..ph4 are the ring nodes n0..n4 through equal inverters (state bits, phk = not nk). The logic and the
* residue block read them; ph0 also clocks the edge counter, so the count and the state bit switch on the
* same node at the same threshold (a phase frozen mid-way is read the same way by both).
* Step (one ring edge, a tenth of the ring period) at 1 fF on each ph: 9.3 ps tt, 12.8 ps ss_hot
* (budget <= 15 ps), 7.0 ps ff_cold (cal mode counts a whole 4 ns period in 640 steps: needs >= 6.25 ps).
* Ports: en (high = run), ph0..ph4 (state, full swing), vdd, vss.
* Budget (architecture, Blocks ports and budgets): raw step <= 15 ps at ss_hot; converter <= 2 mW tt.
.subckt tdc_gro en ph0 ph1 ph2 ph3 ph4 vdd vss
* enable split: enb = not en (inverter) drives the five PMOS enables, ena = en through an always-on
* transmission gate drives the five NMOS enables. The gate's delay matches the inverter's, so the pull-up
* and pull-down halves of every stage stop together: with en itself on the NMOS enables (one inverter
* ahead of enb) a rising node went on for about one step after a falling one had stopped, and the
* residue no longer measured the ring's error. 2 fins each: five 2-fin gates and the net on each side.
Nep enb en vdd vdd pmos_rvt l=20n nfin=2
Nen enb en vss vss nmos_rvt l=20n nfin=2
Ntn ena vdd en vss nmos_rvt l=20n nfin=2
Ntp ena vss en vdd pmos_rvt l=20n nfin=2
* stage k: input n(k-1), output nk. Input device next to the output, enable device next to the rail, so
* a held output is cut from both rails by the enable devices. 2 fins: sets the 9.3 ps step with the ring's
* own load; 2-fin RVT halves the threshold mismatch of 1 fin (15/sqrt(2) mV) for the step's INL.
N0pe x0p enb vdd vdd pmos_rvt l=20n nfin=2
N0pi n0 n4 x0p vdd pmos_rvt l=20n nfin=2
N0ni n0 n4 x0n vss nmos_rvt l=20n nfin=2
N0ne x0n ena vss vss nmos_rvt l=20n nfin=2
N1pe x1p enb vdd vdd pmos_rvt l=20n nfin=2
N1pi n1 n0 x1p vdd pmos_rvt l=20n nfin=2
N1ni n1 n0 x1n vss nmos_rvt l=20n nfin=2
N1ne x1n ena vss vss nmos_rvt l=20n nfin=2
N2pe x2p enb vdd vdd pmos_rvt l=20n nfin=2
N2pi n2 n1 x2p vdd pmos_rvt l=20n nfin=2
N2ni n2 n1 x2n vss nmos_rvt l=20n nfin=2
N2ne x2n ena vss vss nmos_rvt l=20n nfin=2
N3pe x3p enb vdd vdd pmos_rvt l=20n nfin=2
N3pi n3 n2 x3p vdd pmos_rvt l=20n nfin=2
N3ni n3 n2 x3n vss nmos_rvt l=20n nfin=2
N3ne x3n ena vss vss nmos_rvt l=20n nfin=2
N4pe x4p enb vdd vdd pmos_rvt l=20n nfin=2
N4pi n4 n3 x4p vdd pmos_rvt l=20n nfin=2
N4ni n4 n3 x4n vss nmos_rvt l=20n nfin=2
N4ne x4n ena vss vss nmos_rvt l=20n nfin=2
* state buffers: 1 fin, the lightest load on the ring; all five equal so every ring node sees the same
* load (a heavier node would make its two edges late: a fixed step error that the MASH cannot remove)
Nb0p ph0 n0 vdd vdd pmos_rvt l=20n nfin=1
Nb0n ph0 n0 vss vss nmos_rvt l=20n nfin=1
Nb1p ph1 n1 vdd vdd pmos_rvt l=20n nfin=1
Nb1n ph1 n1 vss vss nmos_rvt l=20n nfin=1
Nb2p ph2 n2 vdd vdd pmos_rvt l=20n nfin=1
Nb2n ph2 n2 vss vss nmos_rvt l=20n nfin=1
Nb3p ph3 n3 vdd vdd pmos_rvt l=20n nfin=1
Nb3n ph3 n3 vss vss nmos_rvt l=20n nfin=1
Nb4p ph4 n4 vdd vdd pmos_rvt l=20n nfin=1
Nb4n ph4 n4 vss vss nmos_rvt l=20n nfin=1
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
.ends tdc_gro
