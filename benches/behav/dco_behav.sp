*-------------------------------------------------------------------------------
* dco_behav.sp  Behavioural DCO for the behavioural loop
*-------------------------------------------------------------------------------
* Ports en b0..b4 f0..f7 ckv vdd vss; band and fine codes up = frequency up.
*   f = F0 + KBAND*(band - 16) + KFINE*(fine - 128)          a linear fit, placeholders:
*   F0 = 5.9375 GHz at band 16 fine 128, KBAND = 60 MHz a band, KFINE = 2 MHz a fine LSB
* (the transistor DCO's measured tuning curves replace them). Bits are read at vdd/2. The ring is an
* XSPICE d_osc (its edges are placed by breakpoints, exact to a femtosecond whatever the time step),
* started at phase0 degrees, bridged to a full-swing ckv with 1 ps edges. en is not modelled (always on).
* Supply push (for the supply-step case of benches/loop_behav.py): the whole fit is scaled by
*   1 + push*(v(vdd) - vnom),   push = (df/f)/dV in 1/V (default 0: no push), vnom = the supply of the fit.
* 0.011/0.030 = 0.367 /V (the architecture's ss_hot limit, 0.37 /V) gives -1.1 % for 0.695 -> 0.665 V.
* Range trim: the fit holds at trim tref and scales by ratio(trim)/ratio(tref), ratios r0..r7 as the
* cycle plant's trim_ratio (model/plant.py: tt, band 18, code 128). The trim is a parameter, the preset
* that the deck's logic is given (its t2..t0 are not ports here), and the bias settle is not modelled.
.subckt dco_behav en b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss
+ params: f0g=5.9375 kband=0.06 kfine=0.002 phase0=0 push=0 vnom=0.7 trim=4 tref=4
+ r0=1 r1=1.197 r2=1.383 r3=1.560 r4=1.746 r5=2.081 r6=2.396 r7=2.685
.param rtrim = {trim==0 ? r0 : trim==1 ? r1 : trim==2 ? r2 : trim==3 ? r3 : trim==4 ? r4 : trim==5 ? r5
+             : trim==6 ? r6 : r7}
.param rref  = {tref==0 ? r0 : tref==1 ? r1 : tref==2 ? r2 : tref==3 ? r3 : tref==4 ? r4 : tref==5 ? r5
+             : tref==6 ? r6 : r7}
Bctl fctl vss V = ( {f0g} + {kband}*( (v(b0,vss)>v(vdd,vss)/2) + 2*(v(b1,vss)>v(vdd,vss)/2)
+   + 4*(v(b2,vss)>v(vdd,vss)/2) + 8*(v(b3,vss)>v(vdd,vss)/2) + 16*(v(b4,vss)>v(vdd,vss)/2) - 16 )
+   + {kfine}*( (v(f0,vss)>v(vdd,vss)/2) + 2*(v(f1,vss)>v(vdd,vss)/2) + 4*(v(f2,vss)>v(vdd,vss)/2)
+   + 8*(v(f3,vss)>v(vdd,vss)/2) + 16*(v(f4,vss)>v(vdd,vss)/2) + 32*(v(f5,vss)>v(vdd,vss)/2)
+   + 64*(v(f6,vss)>v(vdd,vss)/2) + 128*(v(f7,vss)>v(vdd,vss)/2) - 128 ) )
+   * ( 1 + {push}*(v(vdd,vss) - {vnom}) ) * {rtrim/rref}
Rctl fctl vss 1meg
* control in GHz -> frequency in Hz, exactly linear from 0.1 to 20 GHz (kept above 0 below it: d_osc
* reports a zero frequency as an error while the operating point is found)
aosc fctl ckd osc
.model osc d_osc cntl_array=[0 0.1 20] freq_array=[1e3 0.1e9 20e9] duty_cycle=0.5 init_phase={phase0}
+ rise_delay=1e-12 fall_delay=1e-12
abr [ckd] [ckv] bro
.model bro dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12
.ends dco_behav
