package require tcltest 2.5

namespace eval ::test_flow_reports {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $here] flow reports.tcl]
    variable cases [file join $here cases flow_reports]
    variable scratch [file join /tmp seq_flow_reports.[pid]]

    # HELPERS
    proc read_file {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_file {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Copies the reports to a fresh folder, with one file replaced or removed ("" removes it).
    proc variant {args} {
        variable cases
        variable scratch
        file delete -force $scratch
        file mkdir $scratch
        foreach path [glob -directory $cases *] {
            file copy $path $scratch
        }
        foreach {name text} $args {
            if {$text eq ""} {
                file delete [file join $scratch $name]
            } else {
                write_file [file join $scratch $name] $text
            }
        }
        return $scratch
    }

    # Returns the exit code and what the script printed.
    proc figures {folder} {
        variable script
        set code 0
        if {[catch {exec [info nameofexecutable] $script $folder $folder} output options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
        return [list $code $output]
    }

    proc violation {type} {
        return "violation type: $type\n\tsrcs: net:_01_ net:_02_\n\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1\n"
    }

    # KNOWN ANSWERS
    test case_figures {no DRC violation, two unrouted nets and a negative hold slack} -body {
        figures $cases
    } -result [list 0 "violations = 2\nsetup_slack_ns = 37.6832\nhold_slack_ns = -0.0350"]

    test drc_counted {two router violations add to the unrouted nets} -body {
        set metrics [string map {{"detailedroute__route__drc_errors": 0} {"detailedroute__route__drc_errors": 2}} \
            [read_file [file join $cases 5_2_route.json]]]
        lindex [figures [variant 5_route_drc.rpt "[violation Short][violation {Metal Spacing}]" \
            5_2_route.json $metrics]] 1
    } -match glob -result {violations = 4*}

    test corners_in_either_order {setup is the slow corner's and hold the fast corner's, in either order} -body {
        set first [figures [variant 6_corner_slack.rpt \
            "worst_slack slow max 1.5\nworst_slack fast max 9.5\nworst_slack slow min 2.5\nworst_slack fast min 0.5\nunrouted_nets 0\n"]]
        set second [figures [variant 6_corner_slack.rpt \
            "unrouted_nets 0\nworst_slack fast min 0.5\nworst_slack slow min 2.5\nworst_slack fast max 9.5\nworst_slack slow max 1.5\n"]]
        list $first $second
    } -result [lrepeat 2 [list 0 "violations = 0\nsetup_slack_ns = 1.5\nhold_slack_ns = 0.5"]]

    # BAD INPUT
    test drc_disagrees {a report that disagrees with the router's count fails} -body {
        figures [variant 5_route_drc.rpt [violation Short]]
    } -match glob -result {1 *lists 1 violations against the router's 0*}

    test missing_slack_report {a missing slack report fails} -body {
        figures [variant 6_corner_slack.rpt ""]
    } -match glob -result {1 *cannot read*6_corner_slack.rpt*}

    test missing_drc_report {a missing DRC report fails} -body {
        figures [variant 5_route_drc.rpt ""]
    } -match glob -result {1 *cannot read*5_route_drc.rpt*}

    test missing_hold {a report without the fast corner's hold slack fails} -body {
        figures [variant 6_corner_slack.rpt "worst_slack slow max 1.5\nworst_slack slow min 0.5\nunrouted_nets 0\n"]
    } -match glob -result {1 *no hold slack at the fast corner*}

    test garbled_slack {a slack that is not a number fails} -body {
        figures [variant 6_corner_slack.rpt "worst_slack slow max INF\nworst_slack fast min 0.5\nunrouted_nets 0\n"]
    } -match glob -result {1 *no setup slack at the slow corner*}

    test garbled_metrics {a metrics file without the DRC count fails} -body {
        figures [variant 5_2_route.json "{\n  \"detailedroute__route__drc_errors__iter:0\": 0\n}\n"]
    } -match glob -result {1 *no routing DRC count*}

    test missing_unrouted {a report without the count of unrouted nets fails} -body {
        figures [variant 6_corner_slack.rpt "worst_slack slow max 1.5\nworst_slack fast min 0.5\n"]
    } -match glob -result {1 *no count of unrouted nets*}

    cleanupTests
    file delete -force $scratch
}
namespace delete ::test_flow_reports
