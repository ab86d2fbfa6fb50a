proc fail {message} {
    puts stderr "reports.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# OpenSTA prints INF for an unconstrained design, which must not read as a slack.
proc number {text pattern what path} {
    if {![regexp $pattern $text -> value] ||
            ![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "no $what in $path"
    }
    return $value
}

if {$argc != 2} {
    puts stderr "usage: tclsh flow/reports.tcl REPORTS_FOLDER LOGS_FOLDER"
    exit 1
}
lassign $argv reports logs

# ROUTING
# The router's report lists one violation per entry and is empty when it found none, so its
# count must agree with the router's own metric.
set drc_path [file join $reports 5_route_drc.rpt]
set metrics_path [file join $logs 5_2_route.json]
set listed [regexp -all -line {^\s*violation type:} [read_text $drc_path]]
set counted [number [read_text $metrics_path] {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)\s*[,\}]} \
    "routing DRC count" $metrics_path]
if {$listed != $counted} {
    fail "$drc_path lists $listed violations against the router's $counted"
}

# UNROUTED NETS AND SLACK
set slack_path [file join $reports 6_corner_slack.rpt]
set slack_report [read_text $slack_path]
set unrouted [number $slack_report {(?n)^unrouted_nets ([0-9]+)$} "count of unrouted nets" $slack_path]
set setup [number $slack_report {(?n)^worst_slack slow max (\S+)$} "setup slack at the slow corner" $slack_path]
set hold [number $slack_report {(?n)^worst_slack fast min (\S+)$} "hold slack at the fast corner" $slack_path]

puts "violations = [expr {$counted + $unrouted}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
