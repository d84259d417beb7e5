* Smoke deck of the logic's d_cosim wrapper alone (build/cosim/conrill_cosim.vvp), for
* tests/test_cosim_wrapper.py: checks the vectors' bit order on the XSPICE side and the plusarg presets.
* ckl 250 MHz, reset released at 10 ns, raw held at 0 (a constant word), q held at 0.
* Presets: band 21 (10101), fine 77 (01001101), N = 20 + 0.5. Expected: band and fine read back at
* 20 ns (the loop still open), the MMD released on the 4th ckl rising edge after reset (24 ns, plus the
* 20 ps output delay), and the MASH on 20.5 from its clear: r = 20, 21, 21, 20, 20, 21 from that edge,
* so 20 after the 40 ns edge and 21 after the 44 ns one. All 33 input bits go in ONE bracket: a second
* bracket would be taken as the outputs, a third as inouts.
.param vdd=0.7
Vck ck 0 pulse(0 {vdd} 0 1p 1p 2n 4n)
Vrst rst 0 pwl(0 0 10n 0 10.001n {vdd})
Vz z 0 0
aib [rst ck] [rstd ckd] bri
.model bri adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
azb [z] [zd] bri
alogic [rstd ckd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd zd]
+ [lockd oend cntd cald mrd r4d r3d r2d r1d r0d f7d f6d f5d f4d f3d f2d f1d f0d b4d b3d b2d b1d b0d] logic
.model logic d_cosim simulation="ivlng" delay=20e-12
+ sim_args=["build/cosim/conrill_cosim.vvp" "+band=21" "+fine=77" "+integ=77" "+nint=20" "+frac=524288"]
abo [lockd oend cntd cald mrd r4d r3d r2d r1d r0d f7d f6d f5d f4d f3d f2d f1d f0d b4d b3d b2d b1d b0d]
+ [lock out_en cnt_en tdc_cal mmd_rst r4 r3 r2 r1 r0 f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0] bro
.model bro dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12
.tran 10p 60n 0 50p
.control
run
meas tran t_rel when v(mmd_rst)=0.35 fall=1
let t_rel_ns = t_rel*1e9
let k = 0
let band_at_20ns = 0
let fine_at_20ns = 0
let r_at_42ns = 0
let r_at_46ns = 0
let i20 = 0
let i42 = 0
let i46 = 0
let n = length(time)
let j = 0
while j < n
  if time[j] le 20e-9
    let i20 = j
  end
  if time[j] le 42e-9
    let i42 = j
  end
  if time[j] le 46e-9
    let i46 = j
  end
  let j = j + 1
end
foreach b b0 b1 b2 b3 b4
  let band_at_20ns = band_at_20ns + (2^k)*(v($b)[i20] gt 0.35)
  let k = k + 1
end
let k = 0
foreach b f0 f1 f2 f3 f4 f5 f6 f7
  let fine_at_20ns = fine_at_20ns + (2^k)*(v($b)[i20] gt 0.35)
  let k = k + 1
end
let k = 0
foreach b r0 r1 r2 r3 r4
  let r_at_42ns = r_at_42ns + (2^k)*(v($b)[i42] gt 0.35)
  let r_at_46ns = r_at_46ns + (2^k)*(v($b)[i46] gt 0.35)
  let k = k + 1
end
print t_rel_ns band_at_20ns fine_at_20ns r_at_42ns r_at_46ns
.endc
.end
