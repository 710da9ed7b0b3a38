# ==============================================================================
# kalsa_seq.sdc  Constraints of the column sequencer
# ==============================================================================

source /opt/signoff/sdc.tcl

# ---- clock -------------------------------------------------------------------
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold  0.02 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- loads and drivers ---------------------------------------------------------
# Every output drives a kit cell's input or the host, 5 fF with wire. The
# returned outputs come from the return shifter, whose falling edge took
# 112 ps at ss on the extracted column as first drawn, and takes 104 ps as
# redrawn; the constraint keeps the slower edge.
set host_inputs [get_ports {rst_n req we addr[*] wdata}]
set column_inputs [get_ports {dout doutb}]
set column_outputs [get_ports {pch_b we_col din}]
set word_lines [get_ports {wl[*]}]
set host_outputs [get_ports {rdata rerr ready}]

set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_transition 0.112 $column_inputs

# ---- read capture path ----------------------------------------------------------
# sae leaves on the edge that opens S1, and the restored outputs are captured
# on the edge that closes S2, two cycles later. The path outside was 2.202 ns
# at ss on the extracted column with its first drawn return shifter (kit
# isolation cell 0.335 ns, SAE to DOUT 0.958 ns, return shifter 0.909 ns;
# capture bench), taken 5% late like the cells. With the longer input PMOS of
# the shifters and the return shifter redrawn it is 2.110 ns (0.377, 0.972
# and 0.761 ns), and the constraint keeps the longer path. The path is split at the ports: each
# side carries the outside delay plus a budget for the other side's part
# inside the sequencer, which is larger than that part in the routed design
# (sae register to its port about 0.93 ns at slow, dout port to the capture
# register with its setup about 0.43 ns).
set capture_cycles 2
set outside_ns     [expr {1.05 * 2.202}]
set launch_budget  1.10
set capture_budget 0.60

# ---- host budget ---------------------------------------------------------------
# The host drives every input from a kit register. Its latest output is the
# dfxtp_1 clock to output at ss_n40C_1v60 (0.673 ns rising into 5 fF with a
# 150 ps clock edge) plus 0.10 ns of wire. Its earliest is the same register at
# ff_n40C_1v95 (0.182 ns falling), of which 0.08 ns is given up to a host clock
# that arrives before the mean arrival here.
set host_late_ns  [expr {0.673 + 0.10}]
set host_early_ns [expr {0.182 - 0.08}]

# ---- word-line budget ------------------------------------------------------------
# wl leaves on the falling edge in A, half a cycle before sae leaves on the
# rising edge that opens S1. The word line must be open at the column pin
# WLB before sae reaches the SAE pin, by the 0.20 ns that the split takes to
# reach 100 mV at ss. From the port, a word line took 0.508 ns at ss
# through its isolation cell and inverter to WLB, and sae 0.335 ns through
# its isolation cell to SAE (capture bench, extracted column), taken 5% early.
# The column now gives 0.526 and 0.377 ns, which leave the word line 22 ps
# more than this budget, so the earlier figures stand.
# sae leaves no sooner than a kit reset flop's earliest clock to output at
# ss_n40C_1v60 (dfrtp_1, 0.656 ns less the 5% early derate), so wl may reach
# its port that much after the edge.
set split_ns        0.20
set word_line_pin_ns 0.508
set sae_pin_ns      [expr {0.95 * 0.335}]
set sae_earliest_ns [expr {0.95 * 0.656}]
set word_line_ns    [expr {$word_line_pin_ns - ($sae_earliest_ns + $sae_pin_ns - $split_ns)}]

# ---- port delays ---------------------------------------------------------------
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max $host_late_ns  $host_inputs
set_input_delay {*}$outside -min $host_early_ns $host_inputs
set_input_delay {*}$outside -max [expr {$launch_budget + $outside_ns}] $column_inputs

# The pair only moves in answer to sae or pch_b, which leave their registers
# after an edge, no sooner than a dfrtp_1 at ff_n40C_1v95 (0.199 ns less the
# early derate). 0.15 ns bounds the hold of its bare registers and leaves
# 0.04 ns for those registers' clock arriving before the mean.
set_input_delay {*}$outside -min 0.15 $column_inputs

# Every register loads its reset value while req is low, so the release of
# rst_n has no removal check. Recovery stays timed on the rising edge. The
# falling-edge registers load row, which is all zeros from the first rising
# edge in reset until the edge that opens the first A, two rising edges after
# the release at the earliest, so their recovery is not timed either.
set_false_path -hold -from [get_ports rst_n]
set_false_path -setup -from [get_ports rst_n] -to [all_registers -fall_clock clk]

# A phase must reach the column through its isolation cell before the next
# edge; the slowest, pch_b into PCHB, takes 0.406 ns at ss (capture bench).
# The host captures its outputs in registers.
set_output_delay {*}$outside -max 0.41 $column_outputs
set_output_delay {*}$outside -max $word_line_ns $word_lines
set_output_delay {*}$outside -max 0.40 $host_outputs
set_output_delay {*}$outside -min 0.00 [concat $column_outputs $word_lines $host_outputs]
set_output_delay {*}$outside -max [expr {$outside_ns + $capture_budget}] [get_ports sae]
set_output_delay {*}$outside -min 0.00 [get_ports sae]

# S lasts two cycles, so the sense enable and the returned pair have two cycles
# for setup, and hold stays on the launch edge.
set_multicycle_path -setup $capture_cycles -to [get_ports sae]
set_multicycle_path -hold  [expr {$capture_cycles - 1}] -to [get_ports sae]
set_multicycle_path -setup $capture_cycles -from $column_inputs
set_multicycle_path -hold  [expr {$capture_cycles - 1}] -from $column_inputs

# A word line closes on the falling edge in S1 and only has to be shut before
# the precharge starts on the edge that opens P, so a falling wl gets one
# more cycle for setup, and hold stays on the edge that opens S1.
set_multicycle_path -setup 2 -fall_to $word_lines
set_multicycle_path -hold  1 -fall_to $word_lines
