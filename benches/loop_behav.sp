*-------------------------------------------------------------------------------
* loop_behav.sp  Behavioural loop with the logic through d_cosim
*-------------------------------------------------------------------------------
* Plain ngspice deck; run from the project's root after `make -f benches/cosim/Makefile`:
*   ngspice -b benches/loop_behav.sp
* benches/loop_behav.py runs it with a given initial DCO phase and checks lock (tests/test_loop_behav.py).
* Blocks: reference = 250 MHz d_osc; DCO = benches/behav/dco_behav.sp (linear placeholder fit, 2 MHz a
* fine LSB: K_DCO,nominal, so the gain registers keep their reset values);
* divider and converter = benches/behav/div_behav.sv and tdc_behav.sv (12 ps step), which share the one
* Icarus simulation of this process with the logic wrapper (benches/behav/loop_behav_top.sv).
* Prints: t_rel_ns (MMD release), t_lock_ns (lock flag), lock_cycles (reference cycles from release
* to lock; the last two only if the flag rose within the run), fine_end (fine code at the end).
.param vdd=0.7 phase0=0 tstop=1.2u
* DCO supply (supply-step case, benches/loop_behav.py): vdco0, ramped to vdco1 in 2 ns from tsup; the
* DCO's push (1/V, 0 = none) turns it into a frequency step. Defaults: 0.7 V throughout, no push.
.param vdco0=0.7 vdco1=0.7 tsup=1 push=0

.include benches/behav/dco_behav.sp

Vdd vdd 0 {vdd}

* reference, 250 MHz
Vrc rctl 0 0.25
aref rctl refd refosc
.model refosc d_osc cntl_array=[0 0.1 20] freq_array=[1e3 0.1e9 20e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* reset, released at 10 ns
Vrst rst 0 pwl(0 0 10n 0 10.001n {vdd})
arst [rst ckv] [rstd ckvd] bri
.model bri adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* logic (+ behavioural divider and converter): din = {rst_n, ref, ckv}
* dout = {lock, out_en, mmd_rst, div_rt, fine[7:0], band[4:0]}
alogic [rstd refd ckvd] [lockd oend mrd divd fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 bd4 bd3 bd2 bd1 bd0] logic
* delay = 20 ps, above the largest time step (10 ps): with 1 ps, an output that came more than the delay
* before the step's end truncated the step and a DCO edge queued in it was lost (note logic-cosim-lost-edge)
.model logic d_cosim simulation="ivlng" delay=20e-12
+ sim_args=["build/cosim/loop_behav.vvp" "+band=16" "+fine=128" "+integ=128" "+khat=4669"
+ "+nint=23" "+frac=786432" "+phiset=155648"]
abo [lockd oend mrd divd fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 bd4 bd3 bd2 bd1 bd0]
+ [lock out_en mmd_rst div_rt f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0] bro
.model bro dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12

* DCO, on its own supply vdco (en stays on the logic's vdd)
Vdco vdco 0 pwl(0 {vdco0} {tsup} {vdco0} {tsup+2e-9} {vdco1})
Xdco vdd b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdco 0 dco_behav phase0={phase0} push={push}
+ vnom={vdco0}

.option method=trap
* 10 ps maximum step: the d_osc edges are placed by breakpoints (within 1 fs of ideal at 2 and 10 ps
* alike, note logic-cosim-lost-edge), and 2 ps gave the same lock cycles at four times the cost.
.tran 10p {tstop} 0 10p
.control
save lock mmd_rst f0 f1 f2 f3 f4 f5 f6 f7
run
meas tran t_rel when v(mmd_rst)=0.35 fall=1
* a lock flag that never rises is an answer, not an error: t_lock keeps -1 when its measure fails
let t_lock = -1
meas tran t_lock when v(lock)=0.35 rise=1
let t_rel_ns = t_rel*1e9
let n = length(time) - 1
let fine_end = 0
let k = 0
foreach b f0 f1 f2 f3 f4 f5 f6 f7
  let fine_end = fine_end + (2^k)*(v($b)[n] gt 0.35)
  let k = k + 1
end
print t_rel_ns fine_end
if t_lock > 0
  let t_lock_ns = t_lock*1e9
  let lock_cycles = (t_lock - t_rel)/4e-9
  print t_lock_ns lock_cycles
else
  echo no lock flag within the run
end
.endc
.end
