*-------------------------------------------------------------------------------
* wrapper_smoke.sp  d_cosim wrapper alone: bit order and preset start
*-------------------------------------------------------------------------------
* ckl 250 MHz, reset released at 10 ns, raw, q and div_rt held at 0. Presets band 21, fine 77,
* N = 20.5: written on ckl edges 1 to 10 after reset (12 to 48 ns), committed at 48 ns; band and fine
* follow at 52 and 50 ns, the MMD is released at 56 ns (+20 ps), and the MASH on 20.5 gives
* r = 20, 21, 21, 20, 20, 21 from that edge: 20 after the 72 ns edge, 21 after the 76 ns one. No +trim:
* t2..t0 hold the reset trim 4.
.param vdd=0.7
Vck ck 0 pulse(0 {vdd} 0 1p 1p 2n 4n)
Vrst rst 0 pwl(0 0 10n 0 10.001n {vdd})
Vz z 0 0
aib [rst ck] [rstd ckd] bri
.model bri adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
azb [z] [zd] bri
alogic [rstd ckd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd]
+ [t2d t1d t0d lockd oend cntd cald mrd r4d r3d r2d r1d r0d f7d f6d f5d f4d f3d f2d f1d f0d b4d b3d b2d b1d b0d] logic
.model logic d_cosim simulation="ivlng" delay=20e-12
+ sim_args=["build/cosim/conrill_cosim.vvp" "+band=21" "+fine=77" "+integ=77" "+nint=20" "+frac=524288"]
abo [t2d t1d t0d lockd oend cntd cald mrd r4d r3d r2d r1d r0d f7d f6d f5d f4d f3d f2d f1d f0d b4d b3d b2d b1d b0d]
+ [t2 t1 t0 lock out_en cnt_en tdc_cal mmd_rst r4 r3 r2 r1 r0 f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0] bro
.model bro dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12
.tran 10p 80n 0 50p
.control
run
meas tran t_rel when v(mmd_rst)=0.35 fall=1
let t_rel_ns = t_rel*1e9
let k = 0
let band_at_20ns = 0
let band_at_54ns = 0
let fine_at_54ns = 0
let trim_at_54ns = 0
let r_at_74ns = 0
let r_at_78ns = 0
let i20 = 0
let i54 = 0
let i74 = 0
let i78 = 0
let n = length(time)
let j = 0
while j < n
  if time[j] le 20e-9
    let i20 = j
  end
  if time[j] le 54e-9
    let i54 = j
  end
  if time[j] le 74e-9
    let i74 = j
  end
  if time[j] le 78e-9
    let i78 = j
  end
  let j = j + 1
end
foreach b b0 b1 b2 b3 b4
  let band_at_20ns = band_at_20ns + (2^k)*(v($b)[i20] gt 0.35)
  let band_at_54ns = band_at_54ns + (2^k)*(v($b)[i54] gt 0.35)
  let k = k + 1
end
let k = 0
foreach b f0 f1 f2 f3 f4 f5 f6 f7
  let fine_at_54ns = fine_at_54ns + (2^k)*(v($b)[i54] gt 0.35)
  let k = k + 1
end
let k = 0
foreach b t0 t1 t2
  let trim_at_54ns = trim_at_54ns + (2^k)*(v($b)[i54] gt 0.35)
  let k = k + 1
end
let k = 0
foreach b r0 r1 r2 r3 r4
  let r_at_74ns = r_at_74ns + (2^k)*(v($b)[i74] gt 0.35)
  let r_at_78ns = r_at_78ns + (2^k)*(v($b)[i78] gt 0.35)
  let k = k + 1
end
print t_rel_ns band_at_20ns band_at_54ns fine_at_54ns trim_at_54ns r_at_74ns r_at_78ns
.endc
.end
