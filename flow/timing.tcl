set results $::env(RESULTS_DIR)
set derate_pct 5

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set early [expr {1.0 - $derate_pct / 100.0}]
set late [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early -cell_delay -net_delay $early
set_timing_derate -late -cell_delay -net_delay $late

# slack per corner
foreach corner {slow fast} {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no constrained $check path at the $corner corner"
        }
        puts "figure $check $corner [format %.6f $slack]"
        report_checks -corner $corner -path_delay [string range $min_max 1 end] -format end -group_path_count 3
    }
}

# antennas on the routed wires
set antenna_nets [check_antennas]
if {![string is integer -strict $antenna_nets]} {
    error "check_antennas returned '$antenna_nets'"
}
puts "figure antenna_nets $antenna_nets"
puts "figure derate_pct $derate_pct"
