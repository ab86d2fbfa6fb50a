set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

# CORNER SLACK
# The stock metrics give one worst slack over both corners, so each corner's own is written here.
foreach {corner check} {slow max fast min} {
    report_checks -path_delay $check -corner $corner -format full_clock_expanded >> $report
    set path_end [lindex [find_timing_paths -path_delay $check -corner $corner -sort_by_slack] 0]
    set channel [open $report a]
    if {$path_end ne ""} {
        puts $channel "worst_slack $corner $check [sta::format_time [$path_end slack] 4]"
    }
    close $channel
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
set channel [open $report a]
puts $channel "unrouted_nets $unrouted"
close $channel
