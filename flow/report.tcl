# ---------------------------------------------------------------------------
# report.tcl    slack, violations and clock-to-output of the routed sequencer
# ---------------------------------------------------------------------------

foreach name {FLOW_RESULTS FLOW_REPORTS SLOW_LIB_FILES FAST_LIB_FILES HAKPUF_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# Design at both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(HAKPUF_SDC)

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

set setup {}
set hold  {}
foreach corner {slow fast} {
    set corner_setup [worst_slack -max -corner $corner]
    set corner_hold  [worst_slack -min -corner $corner]
    lappend setup $corner_setup
    lappend hold  $corner_hold
    puts [format "setup_slack_%s_ns = %.4f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $corner_hold]
}

# ---------------------------------------------------------------------------
# Clock-to-output at the macro's inputs
# ---------------------------------------------------------------------------

proc port_arrival {corner delay pick} {
    set ports [get_ports {puf_pwr puf_ren puf_addr[*]}]
    set ends [find_timing_paths -to $ports -path_delay $delay -corner $corner \
                  -group_path_count 100 -endpoint_path_count 1]
    if {[llength $ends] != 6} {
        error "report.tcl: [llength $ends] timed paths to the six macro inputs"
    }
    set times {}
    foreach end $ends {
        lappend times [get_property [lindex [get_property $end points] end] arrival]
    }
    return [tcl::mathfunc::$pick {*}$times]
}

# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

# The router writes its report only with something in it
set drc 0
if {[file exists $reports/5_route_drc.rpt]} {
    set channel [open $reports/5_route_drc.rpt]
    foreach line [split [read $channel] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} { incr drc }
    }
    close $channel
} elseif {![file exists $results/5_route.odb]} {
    error "report.tcl: no routed database in $results"
}
set antenna [check_antennas]

puts [format "clock_to_output_ns = %.4f" [port_arrival slow max max]]
puts [format "clock_to_output_fast_min_ns = %.4f" [port_arrival fast min min]]
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$drc + $antenna}]"
