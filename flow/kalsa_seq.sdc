# ==============================================================================
# kalsa_seq.sdc  Constraints of the column sequencer
# ==============================================================================

source /opt/signoff/sdc.tcl

# ---- clock -------------------------------------------------------------------
create_clock -name clk -period 2.0 [get_ports clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- loads and drivers ---------------------------------------------------------
# Every output drives a kit buf_2 input or the host, 5 fF with wire. The
# returned outputs come from the return shifter, whose falling edge takes
# 112 ps at ss on the extracted column.
set host_inputs [get_ports {rst_n req we addr[*] wdata}]
set column_inputs [get_ports {dout doutb}]
set column_outputs [get_ports {pch_b wl_b[*] we_col din}]
set host_outputs [get_ports {rdata rerr ready}]

set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_transition 0.112 $column_inputs

# ---- read capture path ----------------------------------------------------------
# sae leaves on the edge that opens S1, and the restored outputs are captured
# on the edge that closes S2, two cycles later. The path outside is 1.995 ns
# at ss on the extracted column with its drawn return shifter (kit buffer
# 0.185 ns, SAE to DOUT 0.869 ns, return shifter 0.942 ns), taken 5% late
# like the cells. The path is split at the ports: each side carries the
# outside delay plus a budget for the other side's part inside the sequencer.
set capture_cycles 2
set outside_ns     [expr {1.05 * 1.995}]
set launch_budget  1.20
set capture_budget 0.60

# ---- port delays ---------------------------------------------------------------
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 0.40 $host_inputs
set_input_delay {*}$outside -min 0.00 $host_inputs
set_input_delay {*}$outside -max [expr {$launch_budget + $outside_ns}] $column_inputs

# The pair only moves in answer to sae or pch_b, which leave their registers
# after an edge, so a minimum of 0 bounds the hold of its bare registers.
set_input_delay {*}$outside -min 0.00 $column_inputs

# Every register loads its reset value while req is low, so the release of
# rst_n has no removal check. Recovery stays timed.
set_false_path -hold -from [get_ports rst_n]

# A phase must reach the column through its kit buffer (0.185 ns at ss)
# before the next edge. The host captures its outputs in registers.
set_output_delay {*}$outside -max 0.19 $column_outputs
set_output_delay {*}$outside -max 0.40 $host_outputs
set_output_delay {*}$outside -min 0.00 [concat $column_outputs $host_outputs]
set_output_delay {*}$outside -max [expr {$outside_ns + $capture_budget}] [get_ports sae]
set_output_delay {*}$outside -min 0.00 [get_ports sae]

# S lasts two cycles, so the sense enable and the returned pair have two cycles
# for setup, and hold stays on the launch edge.
set_multicycle_path -setup $capture_cycles -to [get_ports sae]
set_multicycle_path -hold  [expr {$capture_cycles - 1}] -to [get_ports sae]
set_multicycle_path -setup $capture_cycles -from $column_inputs
set_multicycle_path -hold  [expr {$capture_cycles - 1}] -from $column_inputs
