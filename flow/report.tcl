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

# Write the output ports' arrival times at both corners
proc write_arrivals {report delay corner ports} {
    foreach port $ports {
        foreach transition {rise fall} {
            set arrivals {}
            foreach path [find_timing_paths -${transition}_to [get_ports $port] -path_delay $delay -scenes $corner] {
                lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
            }
            if {$arrivals ne ""} {
                set arrival [tcl::mathfunc::$delay {*}$arrivals]
                puts $report [format "arrival %s %s %s %s %.4f" $delay $corner $port $transition $arrival]
            }
        }
    }
}
write_arrivals $report max slow {fclk tx d}
write_arrivals $report min fast {fclk tx d}

# Log the cell that drives each output port
foreach port {fclk tx d req} {
    foreach pin [get_pins -quiet -of_objects [get_nets $port] -filter "direction == output"] {
        puts "report: $port is driven by [get_full_name $pin] ([get_property [get_cells -of_objects $pin] ref_name])"
    }
}

# Write the register clock pins that no clock reaches
proc check_timing_pins {no_clock unconstrained} {
    set pins {}
    foreach error [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained 0 0] {
        lappend pins {*}[lrange $error 1 end]
    }
    return $pins
}
set unclocked [check_timing_pins 1 0]
foreach pin $unclocked {
    puts $report "unclocked $pin"
}
puts $report "clock_pins [llength [all_registers -clock_pins]]"
puts $report "unclocked_pins [llength $unclocked]"

# Write the endpoints without a timing check
# This OpenSTA also lists an endpoint that only a set_max_delay from an input without an input
# delay reaches (a synchroniser's first register), although that path is timed. Such a pin is
# written as path_delay and not counted when the timer returns a path delay end for it.
set unconstrained {}
foreach pin [check_timing_pins 0 1] {
    set object [get_pins -quiet $pin]
    if {$object eq ""} {
        set object [get_ports $pin]
    }
    set timed 0
    foreach path [find_timing_paths -to $object -path_delay max -scenes slow] {
        if {[$path is_path_delay]} {
            set timed 1
        }
    }
    if {$timed} {
        puts $report "path_delay $pin"
    } else {
        puts $report "unconstrained $pin"
        lappend unconstrained $pin
    }
}
puts $report "unconstrained_endpoints [llength $unconstrained]"
puts "report: [llength $unclocked] unclocked register pins, [llength $unconstrained] unconstrained endpoints"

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
