#-------------------------------------------------------------------------------
# conrill_core.sdc  Clocks and port timing of the logic (ps, fF)
#-------------------------------------------------------------------------------
current_design conrill_core

#---- clocks --------------------------------------------------------------------
set period 4000

create_clock -name ckl    -period $period [get_ports ckl]
create_clock -name div_rt -period $period [get_ports div_rt]

# The reference monitor samples ckl's toggle on div_rt, and every other crossing passes two flops.
set_clock_groups -asynchronous -group {ckl} -group {div_rt}

set_clock_uncertainty 20 [all_clocks]

#---- reference duty (45 to 55 %) ----------------------------------------------
# ckl is the reference inverted, so a half-cycle path has 2000 +/- 200 ps: the duty's 200 ps is added on
# ckl's rise-to-fall and fall-to-rise paths only, which include the converter word's input (timed from the
# falling edge, captured on the rising one).
set duty 200
set_clock_uncertainty -rise_from ckl -rise_to ckl 20
set_clock_uncertainty -fall_from ckl -fall_to ckl 20
set_clock_uncertainty -rise_from ckl -fall_to ckl [expr {20 + $duty}]
set_clock_uncertainty -fall_from ckl -rise_to ckl [expr {20 + $duty}]

#---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---- ports ---------------------------------------------------------------------
# converter words settle 1.4 ns after the ref rising edge, which is ckl's falling edge
set_input_delay 1400 -clock ckl -clock_fall [get_ports {raw[*]}]
set_input_delay 800  -clock ckl [get_ports {addr[*] wdata[*] we rst_n q[*]}]
set_output_delay 800 -clock ckl [get_ports {rdata[*] band[*] fine[*] trim[*] out_en lock lol dco_rel phi[*]}]

#---- outputs sampled against the reference --------------------------------------
# mmd_rst, cnt_en and tdc_cal are sampled as ref rises, which comes ref_to_ckl before ckl falls. r is
# registered on ckl's falling edge and div_mmd copies it one to two ckp periods after ref falls, so it is
# held within ratio_budget of that edge (the datasheet's bound on r; the divlat bench drives r there).
# ref_to_ckl: the top level's inverter from ref to ckl; to_block: the wiring from the logic to the blocks.
set ref_to_ckl   50
set to_block     20
set ref_setup    300
set ratio_budget 1200
set_output_delay [expr {$ref_to_ckl + $to_block + $ref_setup}] -clock ckl -clock_fall \
    [get_ports {mmd_rst cnt_en tdc_cal}]
set_output_delay [expr {$period - $ratio_budget}] -clock ckl -clock_fall [get_ports {r[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
