package require tcltest 2.5

namespace eval ::test_isolation {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $here] flow isolation.tcl]
    variable scratch [file join /tmp seq_isolation.[pid]]
    file mkdir $scratch

    # HELPERS
    proc write_file {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Returns the exit code and what the check printed.
    proc check {gds ground} {
        variable script
        variable scratch
        set code 0
        if {[catch {exec [info nameofexecutable] $script $gds $ground [file join $scratch work]} output options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
        return [list $code $output]
    }

    # An inverter beside a tap cell of the kit, with VSSL labelled on their shared VGND rail, and
    # optionally a deep n-well with its nwell ring round both.
    proc probe {name well} {
        variable scratch
        set gds [file join $scratch $name.gds]
        set magic_script [file join $scratch $name.tcl]
        set lines [list \
            [list addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]] \
            {load probe} \
            {box values 0um 0um 0um 0um} \
            {getcell sky130_fd_sc_hd__inv_1} \
            {box values 1.38um 0um 1.38um 0um} \
            {getcell sky130_fd_sc_hd__tapvpwrvgnd_1} \
            {box values 0um -0.1um 1.84um 0.1um} \
            {label VSSL c metal1}]
        if {$well} {
            lappend lines \
                {box values -3.5um -3.5um 5.34um 6.22um} {paint dnwell} \
                {box values -4.1um -4.1um 5.94um -2um} {paint nwell} \
                {box values -4.1um 4.72um 5.94um 6.82um} {paint nwell} \
                {box values -4.1um -4.1um -2um 6.82um} {paint nwell} \
                {box values 3.84um -4.1um 5.94um 6.82um} {paint nwell}
        }
        lappend lines [list gds write $gds] {quit -noprompt}
        write_file $magic_script [join $lines \n]\n
        set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        exec magic -dnull -noconsole -rcfile $magicrc $magic_script < /dev/null > [file join $scratch $name.log] 2>@1
        return $gds
    }

    # KNOWN ANSWERS
    test tap_joins_substrate {a tap cell on the substrate joins VSSL to it} -body {
        check [probe plain 0] VSSL
    } -result {0 {vssl_substrate_joins = 1}}

    test deep_nwell_isolates {the same cells in a deep n-well keep VSSL off the substrate} -body {
        check [probe isolated 1] VSSL
    } -result {0 {vssl_substrate_joins = 0}}

    # BAD INPUT
    test missing_layout {a missing layout fails} -body {
        check [file join $scratch absent.gds] VSSL
    } -match glob -result {1 *cannot read*absent.gds*}

    test garbled_layout {a layout that is not GDS fails} -body {
        set path [file join $scratch garbled.gds]
        write_file $path "HEADER 600\nBGNLIB\n"
        check $path VSSL
    } -match glob -result {1 *could not extract*}

    test unknown_ground {a ground net that the layout lacks fails} -body {
        check [probe unlabelled 0] VSSX
    } -match glob -result {1 *no net VSSX*}

    test missing_argument {a missing argument fails} -body {
        variable script
        list [catch {exec [info nameofexecutable] $script [file join $scratch absent.gds] VSSL} output] $output
    } -match glob -result {1 {usage:*}}

    cleanupTests
    file delete -force $scratch
}
namespace delete ::test_isolation
