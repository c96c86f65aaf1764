# ----------------------------------------------------------------------------
# citob_seq.sdc  Sequencer constraints at 10 MHz
# ----------------------------------------------------------------------------
current_design citob_seq

# ---- Clock ----
set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads ----
# CLK comes from the kit clock gate and POR_N from the detector's weak NOR
# gate. PD and UNITY are taken as driven by a buf_2, and each output drives
# one buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X    [get_ports {pd unity}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1    -pin Y    [get_ports por_n]
set_load 0.010 [all_outputs]
set_max_fanout 10 [current_design]

# ---- Inputs ----
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {pd por_n unity}]
set_input_delay -clock clk -min 0.0                    [get_ports {pd por_n unity}]

# PD and POR_N are asynchronous and only reset the flops. Their release
# reaches the count through the two-stage synchroniser, so recovery is timed
# and removal is not. UNITY is asynchronous too and reaches only the first
# stage of its own synchroniser, whose hold check means nothing.
set_false_path -hold -from [get_ports {pd por_n unity}]

# ---- Outputs ----
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]
