# ==============================================================================
# timing.tcl  Slack of the routed sequencer at both corners
# ==============================================================================
# Run through the flow's own 'run' target, which sets the corners, the results
# folder and KALSA_SEQ_SDC.

# ---- design ------------------------------------------------------------------
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---- constraints ---------------------------------------------------------------
# Port delays count from the built tree. A load that the SDC sets is timed
# wrongly until the parasitics are read again.
set ::clock_tree_built 1
source $::env(KALSA_SEQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---- slack -------------------------------------------------------------------
proc path_slack_ns {paths} {
    if {[llength $paths] != 1} { error "expected one path, found [llength $paths]" }
    return [format %.4f [expr {[[lindex $paths 0] slack] * 1e9}]]
}

foreach corner $::env(CORNERS) {
    puts "timing $corner setup_ns [format %.4f [worst_slack -max -corner $corner]]"
    puts "timing $corner hold_ns [format %.4f [worst_slack -min -corner $corner]]"
    puts "timing $corner sae_ns [path_slack_ns [find_timing_paths -to [get_ports sae] -path_delay max -corner $corner]]"
    puts "timing $corner return_ns [path_slack_ns [find_timing_paths -from $column_inputs -path_delay max -corner $corner]]"
}

# ---- capture path budgets ------------------------------------------------------
puts "budget period_ns [format %.4f [get_property [get_clocks clk] period]]"
puts "budget cycles $capture_cycles"
puts "budget outside_ns [format %.4f $outside_ns]"
puts "budget launch_ns [format %.4f $launch_budget]"
puts "budget capture_ns [format %.4f $capture_budget]"

# ---- clock to output -------------------------------------------------------------
# Latest arrival at the slow corner and earliest at the fast corner, rising and
# falling apart, from the edge at the clock port with the derates. wl leaves
# on the falling edge and counts from it. The column benches take these less
# the tree latency at the capture registers, late at slow and early at fast.
proc edge_arrival_ns {ports transition side corner offset_ns} {
    set times {}
    foreach port $ports {
        foreach path [find_timing_paths -${transition}_to $port -path_delay $side -corner $corner] {
            lappend times [expr {[$path data_arrival_time] * 1e9 - $offset_ns}]
        }
    }
    if {![llength $times]} { error "no $side $transition path to [get_full_name [lindex $ports 0]]" }
    return [format %.3f [tcl::mathfunc::$side {*}$times]]
}

proc capture_latency_ns {side corner} {
    set times {}
    foreach path [find_timing_paths -from $::column_inputs -path_delay max -group_path_count 10 -endpoint_path_count 1] {
        set pin [get_pins -of_objects [[$path pin] instance] -filter "is_clock==1"]
        set found [::clock_arrival::edges [lindex [$pin vertices] 0] rise $side]
        lappend times [expr {[dict get $found [list clk $corner rise]] * 1e9}]
    }
    if {![llength $times]} { error "no capture register after dout or doutb" }
    return [format %.3f [tcl::mathfunc::$side {*}$times]]
}

puts "latency capture slow_late_ns [capture_latency_ns max slow] fast_early_ns [capture_latency_ns min fast]"

set half_period_ns [expr {[get_property [get_clocks clk] period] / 2}]
foreach name {pch_b wl we_col din sae rdata rerr ready} {
    set ports [get_ports [expr {$name eq "wl" ? "wl\[*\]" : $name}]]
    set offset [expr {$name eq "wl" ? $half_period_ns : 0.0}]
    foreach transition {rise fall} {
        puts "delay $name $transition slow_late_ns [edge_arrival_ns $ports $transition max slow $offset] fast_early_ns [edge_arrival_ns $ports $transition min fast $offset]"
    }
}
