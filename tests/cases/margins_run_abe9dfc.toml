#-------------------------------------------------------------------------------------------------------
# conrill.toml  Sign-off configuration: benches, cells, project rows
#-------------------------------------------------------------------------------------------------------
include = "signoff/conrill.limits.toml"

# Leaf cells only; the parents (dco.sp, div.sp, tdc.sp, conrill_analog.sp) are .included by the decks.
[library]
cells = ["ref_buf", "dco_header", "dco_ring", "dco_bank", "dco_tap",
         "div_presc", "div_mmd", "retime_ff", "div_cnt",
         "tdc_front", "tdc_gro", "tdc_cnt", "tdc_resid", "out_buf"]
schematic = "analog/{cell}.sp"

[spice]
options = "method=trap"

# ---- benches ------------------------------------------------------------------------------------------

[[bench]]
name = "dco"
command = "python3 benches/dco.py"
cell = ["dco_header", "dco_ring", "dco_bank", "dco_tap"]

[[bench]]
name = "supply"
command = "python3 benches/supply.py"
cell = ["dco_header", "dco_ring", "dco_bank", "dco_tap"]

[[bench]]
name = "div"
command = "python3 benches/div.py"
cell = ["dco_header", "dco_ring", "dco_bank", "dco_tap", "div_presc", "div_mmd", "retime_ff", "div_cnt"]
minutes = 45
# the divider's own supply draws tens of microwatts (its clock drive is the DCO's): printed in mW as is
as_printed = ["power_mw"]

[[bench]]
name = "divcnt"
command = "python3 benches/div.py cnt"
cell = ["div_cnt"]
minutes = 30

[[bench]]
name = "tdc"
command = "python3 benches/tdc.py"
cell = ["tdc_front", "tdc_gro", "tdc_cnt", "tdc_resid"]
# CI reads 40 cycles of one named draw a point (45 to 100 M device evaluations); the 1,024-cycle read is
# make tdc-full, outside CI and over this time-out at ff_cold (doc/notes/tdc-full-run.md)
minutes = 30

[[bench]]
name = "bufs"
command = "python3 benches/bufs.py"
cell = ["ref_buf", "out_buf"]
# with a square input the reference buffer draws a few microwatts: printed in mW as is
as_printed = ["ref_power_mw"]

[[bench]]
name = "loop_behav"
command = "python3 benches/loop_behav.py --bench"
no_corners = "behavioural blocks (DCO, divider and converter models) with the logic through d_cosim: no kit devices"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic under cocotb on Icarus around the cycle-level plant (model/plant.py), and its reset test: no kit devices"
minutes = 10

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["ref_buf", "dco_header", "dco_ring", "dco_bank", "dco_tap",
        "div_presc", "div_mmd", "retime_ff", "div_cnt",
        "tdc_front", "tdc_gro", "tdc_cnt", "tdc_resid", "out_buf"]
# block measurements 48 to 56 M device evaluations, then the phase-domain model and the logic's lock-time
# runs under cocotb (about 10 s)
minutes = 30

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["ref_buf", "dco_header", "dco_ring", "dco_bank", "dco_tap",
        "div_presc", "div_mmd", "retime_ff", "div_cnt",
        "tdc_front", "tdc_gro", "tdc_cnt", "tdc_resid", "out_buf"]
# 400 to 500 M device evaluations a wire load, 50 to 65 minutes (doc/notes/loop-cost.md); a run past this
# time-out could not finish inside CI's limit anyway
minutes = 100

# ---- the project's own rows (architecture budgets and review findings) ----------------------------------

[[spec]]
name = "ref_duty"
figure = "bufs.ref_duty_pct"
min = 45
max = 55
unit = "%"
about = "reference buffer output duty, for a 0.3 Vpp sine in and for a rail-to-rail square in (architecture budget)"
at = { wire = [1, 2] }

[[spec]]
name = "ref_push"
figure = "bufs.ref_push_ps_per_mv"
max = 0.3
unit = "ps/mV"
about = "reference buffer delay push per mV of vdd (architecture budget)"
at = { wire = [1, 2] }

[[spec]]
name = "ref_power"
figure = "bufs.ref_power_mw"
max = 0.3
unit = "mW"
about = "reference buffer power (architecture budget, tt)"
corners = ["tt"]
reason = "the architecture budgets block power at the typical corner"
at = { wire = [1, 2] }

[[spec]]
name = "out_slew"
figure = "bufs.out_slew_pct"
max = 25
unit = "%"
about = "output buffer 10-90 % slew into 0.5 pF as a share of the period at 6 GHz (architecture budget)"
at = { wire = [1, 2] }

[[spec]]
name = "out_runt"
figure = "bufs.out_runt"
max = 0
unit = "pulses"
about = "runt output pulses around enable and disable edges at random phases (review R10)"
at = { wire = [1, 2] }

[[spec]]
name = "out_power"
figure = "bufs.out_power_mw"
max = 4
unit = "mW"
about = "output buffer power with its 0.5 pF load at 6 GHz (architecture budget, tt)"
corners = ["tt"]
reason = "the architecture budgets block power at the typical corner"
at = { wire = [1, 2] }

# Behavioural loop with the logic (review R1, R7; a second review of the plan, case 1: the supply step)
[[spec]]
name = "behav_phases_locked"
figure = "loop_behav.phases_locked"
min = 16
unit = "starts"
about = "behavioural loop at N = 23.75: starts, of 16 initial DCO phases, that lock within 120 reference cycles (review R1)"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_lock_cycles"
figure = "loop_behav.lock_cycles_max"
max = 120
unit = "cycles"
about = "behavioural loop: the slowest of the 16 starts, reference cycles from the MMD's release to the lock flag"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_phi_rms"
figure = "loop_behav.phi_rms_max_ui"
max = 0.15
unit = "UI"
about = "behavioural loop: phi after the lock flag, rms, worst start (eps_acc cancelled with k_hat)"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_band_step"
figure = "loop_behav.band_step_locked"
min = 2
unit = "starts"
about = "behavioural loop: starts one band step (+-60 MHz) off that lock within 200 cycles (review R1)"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_supply_step"
figure = "loop_behav.supply_step_recovered"
min = 1
unit = "flag"
about = "behavioural loop: after a supply fall of 0.695 to 0.665 V at S = 0.37 /V (DCO -1.1 %), the 16-cycle mean of phi is back under 0.1 UI within 200 cycles and the fine word hits no end"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_supply_up"
figure = "loop_behav.supply_up_recovered"
min = 1
unit = "flag"
about = "behavioural loop: the same for a DCO step of +1.1 %"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "behav_step_error"
figure = "loop_behav.step_error_pct"
max = 20
unit = "%"
about = "behavioural loop: largest difference between phi and L(z)'s response to a 2 UI reference step, as a share of the step (review R7)"
corners = ["tt"]
reason = "the behavioural loop simulates no kit device, so no corner bears on it"

[[spec]]
name = "tdc_settle"
figure = "tdc.settle_ns"
max = 1.4
unit = "ns"
about = "converter words settled after the ref rising edge, latest over the run (review R12)"
at = { wire = [1, 2] }

[[spec]]
name = "div_errors"
figure = "div.errors"
max = 0
unit = "periods"
about = "divider periods that are not a whole ratio (old or new at a change), every ratio 14 to 28 at 1.1 x the DCO's top frequency at the corner and at the lowest band"
at = { wire = [1, 2] }

[[spec]]
name = "div_retime_margin"
figure = "div.retime_margin_pct"
min = 25
unit = "%"
about = "retiming flop's final-stage margin as a share of T_DCO, at 1.1 x the top frequency and at the lowest band (review R12)"
at = { wire = [1, 2] }

[[spec]]
name = "div_power"
figure = "div.power_mw"
max = 2
unit = "mW"
about = "divider supply power at 5.9375 GHz, ratio 24, over one reference period (architecture budget, tt)"
corners = ["tt"]
reason = "the architecture budgets block power at the typical corner"
at = { wire = [1, 2] }

[[spec]]
name = "div_cnt_err"
figure = "divcnt.cnt_err"
max = 1
unit = "counts"
about = "div_cnt count against the ideal f W Tref / 2 for windows of 8, 16 and 32 reference periods, ckp at 5.9375 GHz / 2 from inverters of the prescaler's output sizes (review R2)"
at = { wire = [1, 2] }

[[spec]]
name = "div_latency"
figure = "div.latency_errors"
max = 0
unit = "edges"
about = "divider edges closed by another ratio than the one registered on ckl two edges before, at 3.9375 and 5.9375 GHz (MASH 1-1 ratios N-1 to N+2), 55 % then 45 % reference duty, edges 400 ps +- 7/8 T_DCO after ref, ratio bits, ref and ckv through kit drivers (review L7)"
at = { wire = [1, 2] }

[[fault]]
patch = "tests/faults/mmd_swallow_stuck.patch"
fails = "spec:div_errors"

[[fault]]
patch = "tests/faults/lms_sign.patch"
fails = "spec:logic_failures"

# DCO (architecture budgets; review R8, R9)
[[spec]]
name = "dco_push"
figure = "supply.s_per_v"
max = 0.37
unit = "/V"
about = "DCO supply push (df/f)/dV at fine codes 32, 128 and 224, band holding 5.9375 GHz: 1, 10 and 30 MHz from a 10 mV step's response, 100 MHz from a 5 mV sinusoid; the worse of ckv's rising and falling edges (reviews R8, L6)"
at = { wire = [1, 2] }

[[spec]]
name = "dco_push_stretch"
figure = "supply.s_per_v"
max = 0.25
unit = "/V"
stretch = true
about = "the push that the supply-ripple stretch row (30 ps) needs (architecture), measured as dco_push"
at = { wire = [1, 2] }

[[spec]]
name = "dco_lsb"
figure = "dco.lsb_mhz"
max = 2
unit = "MHz"
about = "fine LSB at the band nearest 6 GHz (review R9)"
at = { wire = [1, 2] }

[[spec]]
name = "dco_dnl"
figure = "dco.dnl_lsb"
max = 1
unit = "LSB"
about = "largest fine-code DNL over codes 120 to 136 at the band holding 5.9375 GHz, nominal devices (review R9; mismatch draws pending)"
at = { wire = [1, 2] }

[[spec]]
name = "dco_tap_delay"
figure = "dco.tap_delay_ps"
max = 15
unit = "ps"
about = "delay the tap adds from ring node to ckv (architecture budget)"
at = { wire = [1, 2] }

[[spec]]
name = "dco_power"
figure = "dco.power_mw"
max = 5
unit = "mW"
about = "DCO power at the band holding 5.9375 GHz, fine code 128 (architecture budget, tt)"
corners = ["tt"]
reason = "the architecture budgets block power at the typical corner"
at = { wire = [1, 2] }

[[spec]]
name = "loop_cost"
figure = "loop.device_evals_m"
max = 250
unit = "M evaluations"
about = "device evaluations of the loop bench (cal, DCO and loop decks) a wire load (architecture budget, review L8)"
corners = ["tt"]
reason = "the whole transistor loop runs at the typical corner"
at = { wire = [1, 2] }

[[spec]]
name = "loop_phi_rms"
figure = "loop.phi_rms_ui"
max = 0.15
unit = "UI"
about = "phi as the PI uses it over the power window of the transistor loop, rms"
corners = ["tt"]
reason = "the whole transistor loop runs at the typical corner"
at = { wire = [1, 2] }

[[fault]]
patch = "tests/faults/dco_cascode_gate_vv.patch"
fails = "spec:supply_ripple"
