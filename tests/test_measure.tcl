package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]

proc case {name} {
    return [measure::read_waves [file join $::here cases measure_$name.txt]]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# The command line, as signoff's post runs it
proc run_measure {args} {
    set script [file join $::here .. bench measure.tcl]
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# BANK AND CHANNEL ERRORS
test errors-clean {settled strobes see no error} -body {
    measure::errors [case bank] 1.8 5.0 5e-9 17e-9 2
} -result 0

test errors-mid-level {an output between 10 % and 90 % is wrong} -body {
    measure::errors [case bank] 1.8 5.0 5e-9 17e-9 3
} -result 1

test errors-early-strobe {strobes inside the delay see every bit wrong} -body {
    measure::errors [case bank] 1.8 5.0 11e-9 20e-9 2
} -result 4

test errors-chan {a channel that follows its input} -body {
    measure::errors [case chan] 1.8 5.0 9e-9 10e-9 3
} -result 0

test errors-pairs {an input with no output is refused} -body {
    measure::errors [case bounce] 1.8 5.0 0 1e-9 1
} -returnCodes error -match glob -result {*no v(in...)*}

# DUTY-CYCLE DISTORTION
test dcd-known {1.0 ns rise and 1.5 ns fall delay give 0.5 ns} -body {
    near [measure::dcd [case chan] 1.8 5.0] 0.5
} -result 1

# BOUNCE
test excursion-worst {the deepest dip of any output} -body {
    near [measure::excursion [case bounce] 5.0 0.5e-9 5e-9] 3.0
} -result 1

test excursion-window {the high output's dip outweighs the low one's bump} -body {
    near [measure::excursion [case bounce] 5.0 0.5e-9 2.5e-9] 0.2
} -result 1

test excursion-swapped {the low output's bump outweighs the high one's dip} -body {
    near [measure::excursion [case bounce_swapped] 5.0 0.5e-9 4e-9] 0.2
} -result 1

test false-edges {a dip through half the swing is two false edges} -body {
    list [measure::false_edges [case bounce] 5.0 0.5e-9 5e-9] [measure::false_edges [case bounce] 5.0 0.5e-9 2.5e-9]
} -result {2 0}

# RAMP
test ramp-hold {the highest output before PD release} -body {
    near [measure::ramp_hold [case ramp] 1.8] 0.3
} -result 1

set follow_expected [expr {(11.9e-6 + 0.1e-6 * 4.4 / 4.9 - 10.501e-6) * 1e6}]
test ramp-follow {the last output to rise sets the time} -body {
    near [measure::follow [case ramp] 1.8 5.0] $follow_expected 1e-6
} -result 1

test ramp-follow-swapped {the same with the outputs in the other order} -body {
    near [measure::follow [case ramp_swapped] 1.8 5.0] $follow_expected 1e-6
} -result 1

# BROWN-OUT
test release-first {the first output to rise after VALID sets the time} -body {
    near [measure::release [case brownout] 5.0] 895 1e-3
} -result 1

test release-first-swapped {the same with the outputs in the other order} -body {
    near [measure::release [case brownout_swapped] 5.0] 895 1e-3
} -result 1

# IDLE NODES
test settled-rails {nodes within 20 mV of 0, VDDL or VDDH} -body {
    near [measure::settled [case idle] 1.8 5.0 {1e-6 2e-6}] 0.02
} -result 1

test settled-midway {a node left halfway is far from every rail} -body {
    near [measure::settled [case idle] 1.8 5.0 {1e-6 3e-6}] 0.7
} -result 1

# BROKEN INPUT
test input-missing {a missing file fails} -body {
    measure::read_waves [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test input-garbled {a value that is no number fails} -body {
    measure::read_waves [file join $here cases measure_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

test input-ragged {a short row fails} -body {
    measure::read_waves [file join $here cases measure_ragged.txt]
} -returnCodes error -match glob -result {*has 2 values*}

test input-no-time {a header without time fails} -body {
    measure::read_waves [file join $here cases measure_no_time.txt]
} -returnCodes error -match glob -result {*must name time*}

test input-outside {a strobe after the run fails} -body {
    measure::errors [case chan] 1.8 5.0 9e-9 10e-9 4
} -returnCodes error -match glob -result {*outside the waveform*}

# COMMAND LINE
test command-chan {the channel's figures as signoff reads them} -body {
    run_measure chan --file [file join $here cases measure_chan.txt] --vdd 1.8 --vddh 5.0 --from 9e-9 --period 10e-9 --cycles 3
} -result [list 0 "errors = 0\ndcd_ns = 0.5"]

test command-chan-held {an output held low counts its errors and gives no distortion} -body {
    run_measure chan --file [file join $here cases measure_chan_held.txt] --vdd 1.8 --vddh 5.0 --from 9e-9 --period 10e-9 --cycles 3
} -result [list 0 "errors = 1\nmeasure.tcl: no whole input pulse has an output pulse to compare\ndcd_ns = nan"]

test command-missing-file {no waveform is a failure} -body {
    lindex [run_measure bank --file [file join $here cases no_such_file.txt] --vdd 1.8 --vddh 5.0 --from 0 --period 1 --cycles 1] 0
} -result 1

test command-missing-option {a window left out is a failure} -body {
    lindex [run_measure bounce --file [file join $here cases measure_bounce.txt] --vdd 1.8 --vddh 5.0 --from 0] 0
} -result 1

test command-unknown-bench {a bench with no rule is a failure} -body {
    lindex [run_measure nosuch --file [file join $here cases measure_bounce.txt] --vdd 1.8 --vddh 5.0] 0
} -result 1

cleanupTests
