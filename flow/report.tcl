# Sequencer timing and routing report

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# Read the parasitics, then the constraints against the built tree
# The SPEF is read again after the SDC, because a load set after it is timed wrongly until then.
proc read_parasitics {results} {
    foreach corner {slow fast} {
        read_spef -corner $corner $results/6_final.spef
    }
}
read_parasitics $results
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_parasitics $results
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]

# Write the worst path to each endpoint
proc write_paths {report check delay corner} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner \
        -group_path_count 100000 -endpoint_path_count 1]
    foreach path $paths {
        set endpoint [get_full_name [get_property $path endpoint]]
        puts $report [format "%s %s %s %.4f" $check $corner $endpoint [get_property $path slack]]
    }
    puts "report: $check at $corner, [llength $paths] endpoints"
}
write_paths $report setup max slow
write_paths $report hold min fast

# Print the worst paths in full to the log
report_checks -path_delay max -scenes slow -format full_clock_expanded -fields {fanout cap slew}
report_checks -path_delay min -scenes fast -format full_clock_expanded -fields {fanout cap slew}

# List signal nets that connect pins without a wire
set checked 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    incr checked
    if {[$net getWire] eq "NULL"} {
        puts $report "unrouted [$net getName]"
    }
}
puts $report "nets $checked"
puts "report: $checked connected signal nets checked for wires"

close $report
