# sram_ctrl timing on the routed layout

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::sram_corner $::env(FLOW_CORNER)
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the worst paths
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_clock_skew -digits 3
report_clock_latency -digits 3

# Write the figures
# A latch input that borrows shows zero slack, and the time it borrowed is timed
# again at dout, so latch inputs count for setup only when they fail.
proc worst_slack_of {side} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $side -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set slack [$path_end slack]
        if {$side eq "max" && [$path_end is_latch_check] && $slack >= 0} continue
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $side paths found" }
    return [sta::time_sta_ui $worst]
}
# Print the worst setup slack of each kind of check
# The latched enables against the clock gates, addr_q and din_q against d0
# less the decode, the tail enables against dse, and dout against clk's fall.
proc check_kind {path_end} {
    if {[$path_end is_gated_clock]} { return gate_enables }
    set pin [get_full_name [$path_end pin]]
    foreach {kind pattern} {decode addr_q* decode din_q* tail_enables fast_en tail_enables lp_en dout dout*} {
        if {[string match $pattern $pin]} { return $kind }
    }
    return other
}
set worst_by_kind {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
    if {[$path_end is_latch_check]} continue
    set kind [check_kind $path_end]
    set slack [sta::time_sta_ui [$path_end slack]]
    if {![dict exists $worst_by_kind $kind] || $slack < [dict get $worst_by_kind $kind]} {
        dict set worst_by_kind $kind $slack
    }
}
foreach kind {gate_enables decode tail_enables dout other} {
    if {[dict exists $worst_by_kind $kind]} {
        puts [format "worst setup slack, %s: %.4f ns" $kind [dict get $worst_by_kind $kind]]
    }
}

set figures [open $::env(FLOW_FIGURES) w]
puts $figures [format "setup_slack_ns = %.4f" [worst_slack_of max]]
puts $figures [format "hold_slack_ns = %.4f" [worst_slack_of min]]
close $figures
