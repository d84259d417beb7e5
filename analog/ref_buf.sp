* ref_buf: Conrill reference input buffer.
* Turns the 250 MHz reference, 0.3 Vpp sine to rail-to-rail sine or square, into the full-swing square
* `ref` that starts the converter, clocks the logic (ckl = ref inverted) and times the divider's gate
* flop and MMD release (about 5 fF plus the 1f*wire net between blocks).
* Ports: in (reference pad side, any DC level: AC-coupled), out (ref, in phase with in), vdd, vss.
* Budget (architecture, Blocks ports and budgets): duty 50 +- 5 %, delay push <= 0.3 ps/mV of vdd,
* <= 0.3 mW at tt.
* How: C1 blocks the source's DC; R1 biases the first inverter at its own trip point, so the input swings
* about the point where that inverter switches and the duty does not depend on the source's DC level or
* on the corner. The second stage has the same N:P ratio and flavour, so its trip point sits at the first
* stage's output bias and follows it over supply and temperature. Stages three and four square the edges
* and drive the load. Four inversions: out is in phase with in.
.subckt ref_buf in out vdd vss
* coupling and self-bias: R1 from the inverting output acts as R1/(1+A) at node a (Miller), so the
* coupling's corner is (1+A) times 1/(2 pi R1 C1) = 1.6 MHz, and its phase lead at 250 MHz follows the
* gain A, hence vdd. Measured at tt with the 0.3 Vpp sine: R1 = 200k led by 7 degrees and added
* 0.06 ps/mV of push; R1 = 1M leads by 1.5 degrees and adds about 0.01 ps/mV. R1 >> 6.4 kohm, |Z(C1)|
* at 250 MHz, so the output fed back through R1 barely cuts the gain.
C1 in a '100f*cscale'
R1 a b '1meg*rscale'
* stage 1, class-A at its trip point (about 0.3 mA there at tt, 0.13 mA mean with the sine): its
* bandwidth, gm over its own drain load, sets the delay that the slowest input (0.24 V/ns for 0.3 Vpp)
* sees. SLVT, since at mid-rail it is nearer strong inversion than LVT, so gm, hence that delay, moves
* less with vdd: LVT gave 0.09 ps/mV from this stage alone, SLVT 0.02 (tt). 32 fins each side, equal N
* and P (trip about 0.33 V at tt): its noise over its slope is about 1.0 ps rms an edge for the 0.3 Vpp
* sine (.noise at the crossing, an estimate; 16 fins gave 1.2 ps); if white, about 0.3 ps of it falls
* within a 10 MHz loop bandwidth.
Nn1 b a vss vss nmos_slvt l=20n nfin=32
Np1 b a vdd vdd pmos_slvt l=20n nfin=32
* stage 2: same ratio and flavour as stage 1 so its trip tracks stage 1's output bias; small, because
* its input sits near mid-rail on slow edges and every fin there draws class-A current.
Nn2 c b vss vss nmos_slvt l=20n nfin=4
Np2 c b vdd vdd pmos_slvt l=20n nfin=4
* stage 3: first squarer, sees fast edges now, sized to drive stage 4.
Nn3 d c vss vss nmos_lvt l=20n nfin=4
Np3 d c vdd vdd pmos_lvt l=20n nfin=4
* stage 4: output driver for about 6 to 7 fF (5 fF of gates plus the 1f*wire net): 18 ps rise, 15 ps
* fall (10-90 %, tt, sine in).
Nn4 out d vss vss nmos_lvt l=20n nfin=8
Np4 out d vdd vdd pmos_lvt l=20n nfin=8
* local nets
Ca a vss '0.15f*wire'
Cb b vss '0.15f*wire'
Cc c vss '0.15f*wire'
Cd d vss '0.15f*wire'
.ends ref_buf
