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
    measure::errors [case chan] 1.8 5.0 9e-9 10e-9 4
} -result 0

test errors-pairs {an input with no output is refused} -body {
    measure::errors [case bounce] 1.8 5.0 0 1e-9 1
} -returnCodes error -match glob -result {*no v(in...)*}

# DUTY-CYCLE DISTORTION
# DELAY AND ENERGY
test cycle-last {the last whole input cycle} -body {
    lmap time [measure::last_cycle [case chan] 1.8] {format %.4g [expr {$time * 1e9}]}
} -result {10.1 20.1 30.1}

test delay-edges {1.0 ns rising and 1.5 ns falling, never swapped} -body {
    list [near [measure::delay [case chan] 5.0 rise 10.1e-9] 1.0] [near [measure::delay [case chan] 5.0 fall 20.1e-9] 1.5]
} -result {1 1}

test delay-missing {an output that never moves has no delay} -body {
    measure::delay [case chan_held] 5.0 rise 10.1e-9
} -returnCodes error -match glob -result {*never makes its rise*}

test energy-known {100 uA for 0.4 ns of a cycle at 5 V is 0.2 pJ} -body {
    near [measure::energy [case chan] 5.0 10.1e-9 30.1e-9] 0.2
} -result 1

test integral-ends {the ends of a window are interpolated} -body {
    set times {0 1 2}
    set values {0 2 2}
    list [measure::integral $times $values 0.5 1.5] [measure::average $times $values 0 2]
} -result {1.75 1.5}

# DETECTOR
test trip-edges {the rising and the falling trip, never swapped} -body {
    list [near [measure::trip [case det] 5.0 rise] 1.2] [near [measure::trip [case det] 5.0 fall] 1.14]
} -result {1 1}

test bias-windows {bias with VDDL absent and present} -body {
    list [near [measure::current [case det] {0.1e-3 0.9e-3}] 0.001 1e-9] [near [measure::current [case det] {8.2e-3 8.8e-3}] 0.3 1e-9]
} -result {1 1}

test peak-positive {the largest current, a single point of 51.4 uA} -body {
    near [measure::peak_current [case det_peak]] 51.4
} -result 1

test peak-negative {a current out of VDDH counts by its size} -body {
    near [measure::peak_current [case det_peak_negative]] 51.4
} -result 1

test peak-no-current {a waveform without the sense current fails} -body {
    measure::peak_current [case det_no_current]
} -returnCodes error -match glob -result {*no vector i(vsense)*}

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

test release-vddh {after a VDDH brown-out both rises are taken against VDDH at the instant} -body {
    near [measure::release [case brownout_vddh] 5.0] [expr {(8.89e-6 + 20e-9 * 1.95 / 3.89 - (8e-6 + 10e-9 * 1.5 / 1.995)) * 1e9}] 1e-3
} -result 1

# IDLE NODES
test settled-rails {nodes within 20 mV of 0, VDDL or VDDH} -body {
    near [measure::settled [case idle] 1.8 5.0 {1e-6 2e-6}] 0.02
} -result 1

test settled-midway {a node left halfway is far from every rail} -body {
    near [measure::settled [case idle] 1.8 5.0 {1e-6 3e-6}] 0.7
} -result 1

# POWER-DOWN ENTRY
test pdentry-runt-last {the runt on OUT1 ends 3.775 ns after PD, after OUT0 has fallen} -body {
    lassign [measure::pd_entry [case pdentry] 1.8 5.0] fall runt_v runt_ns
    list [near $fall 3.775] [near $runt_v 4.0] [near $runt_ns 1.75]
} -result {1 1 1}

test pdentry-fall-last {OUT0 falls last, with the outputs in the other order} -body {
    lassign [measure::pd_entry [case pdentry_swapped] 1.8 5.0] fall runt_v runt_ns
    list [near $fall 3.8] [near $runt_v 3.0] [near $runt_ns 0.3]
} -result {1 1 1}

test pdentry-stuck {an output still high at the end fails} -body {
    measure::pd_entry [case pdentry_stuck] 1.8 5.0
} -returnCodes error -match glob -result {*v(out0) is not low*}

test pdentry-no-pd {a run without PD rising fails} -body {
    measure::pd_entry [case brownout] 1.8 5.0
} -returnCodes error -match glob -result {*no vector v(pd)*}

test pdentry-pd-falls {a PD that only falls gives no entry} -body {
    measure::pd_entry [case pdentry_no_entry] 1.8 5.0
} -returnCodes error -match glob -result {PD never rises}

# POWER-UP
test powerup-below {VALID and the highest output while VDDL is below 0.9 V, nothing after} -body {
    measure::below_vddl [case powerup] 0.9
} -result {0.4 0.3}

test powerup-below-swapped {OUT above REL gives the same highest output} -body {
    measure::below_vddl [case powerup_swapped] 0.9
} -result {0.4 0.3}

test powerup-below-never {a run that never has VDDL below the level fails} -body {
    measure::below_vddl [case powerup] 0.0
} -returnCodes error -match glob -result {*never lies below*}

test powerup-validl {VALIDL peaks at 10 % of VDDL before VALID rises} -body {
    near [measure::validl_early [case powerup] 0.9] 10.0
} -result 1

test powerup-validl-swapped {the same peak earlier in the run} -body {
    near [measure::validl_early [case powerup_swapped] 0.9] 10.0
} -result 1

test powerup-validl-stuck {a VALID that never rises fails} -body {
    measure::validl_early [case powerup_stuck] 0.9
} -returnCodes error -match glob -result {*never rises*}

# DETECTOR LOCK-OUT
test sweep-edges {VALID rises at VDDH 3.805 V going up and falls at 0.995 V going down} -body {
    lassign [measure::vddh_sweep [case vddh_sweep] 0.5] rise fall chatter
    list [near $rise 3.804993] [near $fall 0.994975] $chatter
} -result {1 1 0}

test sweep-chatter {the last rise counts, and crossings with VDDH under the floor are dropped} -body {
    lassign [measure::vddh_sweep [case vddh_sweep_chatter] 0.5] rise fall chatter
    list [near $rise 3.804993] [near $fall 0.994975] $chatter
} -result {1 1 2}

test sweep-never-rises {a VALID that never rises on the up ramp fails} -body {
    measure::vddh_sweep [case vddh_sweep_low] 0.5
} -returnCodes error -match glob -result {*never rises on the VDDH up ramp*}

test sweep-low-floor {VDDH that never reaches the floor fails} -body {
    measure::vddh_sweep [case vddh_sweep] 6.0
} -returnCodes error -match glob -result {*never reaches 6.0 V*}

test valid-above {the largest VALID with VDDH above 0.5 V, the 1 V point under it left out} -body {
    list [measure::valid_above [case vddh_sweep_low] 0.5] [measure::valid_above [case vddh_sweep_low_swapped] 0.5]
} -result {0.9 0.9}

test valid-above-never {VDDH that never passes the level fails} -body {
    measure::valid_above [case vddh_sweep_low] 5.0
} -returnCodes error -match glob -result {*never rises above 5.0 V*}

test sag-figures {the sag's VALID and outputs, the power-up left out, and the release} -body {
    lassign [measure::sag [case sag] 5.0 0.9] valid out release reason
    list $valid $out [near $release 1100 1e-6] $reason
} -result {0.25 0.35 1 {}}

test sag-figures-swapped {the same peaks in the other order, and OUT1 first after VALID} -body {
    lassign [measure::sag [case sag_swapped] 5.0 0.9] valid out release reason
    list $valid $out [near $release 1075 1e-6] $reason
} -result {0.25 0.35 1 {}}

test sag-held {a VALID that stays asserted through the sag has no release} -body {
    lassign [measure::sag [case sag_held] 5.0 0.9] valid out release reason
    list $valid $out $release $reason
} -result {2.3 2 nan {VALID never rises after the sag}}

test sag-no-sag {a run in which VDDL never falls below the level fails} -body {
    measure::sag [case sag] 5.0 0.0
} -returnCodes error -match glob -result {*never falls below 0.0 V*}

# OXIDE STRESS
proc oxide_devices {{cells oxide_cells}} {
    measure::thick_devices [file join $::here cases $cells.spice] [file join $::here cases oxide_deck.sp]
}

test oxide-devices {thick devices with their nets, the nested one included, the thin one left out} -body {
    oxide_devices
} -result {{xdut.x0 sky130_fd_pr__nfet_g5v0d10v5 {in xdut.g 0 0}} {xdut.x1 sky130_fd_pr__pfet_g5v0d10v5 {out xdut.g vddh vddh}} {xdut.xinner.x0 sky130_fd_pr__nfet_g5v0d10v5 {out xdut.g 0 0}}}

proc oxide_figures {result} {
    lmap value $result {
        expr {[string is double $value] ? [format %.4g $value] : $value}
    }
}

# The VDDL ramp (5.9 and 6.0 V) and the spike 120 ns after VDDL reaches 0 V (6.1 V) are edges,
# and the absent hold then peaks at 5.6 V on the PMOS against VDDH.
test oxide-split {5.8 V at rest, a 6.5 V spike 10 ns after the edge and 5.6 V with VDDL absent} -body {
    oxide_figures [measure::oxide [case oxide] [oxide_devices] 1.8 5.5 200e-9]
} -result {5.8 {xdut.x0 (gate xdut.g, source 0)} 6.5 {xdut.x0 (gate xdut.g, source 0)} 5.6 {xdut.x1 (gate xdut.g, source vddh)} 5.8 {xdut.x0 (gate xdut.g, source 0)}}

test oxide-swapped {the devices in the other order give the same worsts} -body {
    oxide_figures [measure::oxide [case oxide] [oxide_devices oxide_cells_swapped] 1.8 5.5 200e-9]
} -result {5.8 {xdut.x0 (gate xdut.g, source 0)} 6.5 {xdut.x0 (gate xdut.g, source 0)} 5.6 {xdut.x1 (gate xdut.g, source vddh)} 5.8 {xdut.x0 (gate xdut.g, source 0)}}

test oxide-short-settle {with 5 ns of settling both spikes count as static} -body {
    oxide_figures [lmap index {0 4} {lindex [measure::oxide [case oxide] [oxide_devices] 1.8 5.5 5e-9] $index}]
} -result {6.5 6.1}

test oxide-absent-worst {a VDDL-absent peak above the others sets the static figure} -body {
    oxide_figures [lrange [measure::oxide [case oxide_absent] [oxide_devices] 1.8 5.5 200e-9] 0 1]
} -result {5.9 {xdut.x1 (gate xdut.g, source vddh)}}

test oxide-absent-held {the held states keep their own lower worst when the VDDL-absent peak is higher} -body {
    oxide_figures [lrange [measure::oxide [case oxide_absent] [oxide_devices] 1.8 5.5 200e-9] 4 7]
} -result {5.9 {xdut.x1 (gate xdut.g, source vddh)} 5.8 {xdut.x0 (gate xdut.g, source 0)}}

test oxide-one-state {an output that never rests low fails} -body {
    measure::oxide [case oxide_stuck] [oxide_devices] 1.8 5.5 200e-9
} -returnCodes error -match glob -result {*does not rest both high and low*}

test oxide-vddl-present {a run that never removes VDDL fails} -body {
    measure::oxide [case oxide_present] [oxide_devices] 1.8 5.5 200e-9
} -returnCodes error -match glob -result {*VDDL never rests at 0 V*}

test oxide-no-vddl {a waveform without VDDL fails} -body {
    measure::oxide [case oxide_no_vddl] [oxide_devices] 1.8 5.5 200e-9
} -returnCodes error -match glob -result {*no vector vddl*}

test oxide-missing-node {a terminal with no vector fails} -body {
    measure::oxide [case bounce] [oxide_devices] 1.8 5.5 200e-9
} -returnCodes error -match glob -result {*no vector*}

test oxide-no-netlist {a missing netlist fails} -body {
    measure::thick_devices [file join $here cases no_such.spice] [file join $here cases oxide_deck.sp]
} -returnCodes error -match glob -result {*no netlist*}

test oxide-no-device {a deck whose instances hold no thick device fails} -body {
    measure::thick_devices [file join $here cases seq_cells.spice] [file join $here cases oxide_deck.sp]
} -returnCodes error -match glob -result {*no thick-oxide device*}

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
    measure::errors [case chan] 1.8 5.0 9e-9 10e-9 5
} -returnCodes error -match glob -result {*outside the waveform*}

# COMMAND LINE
test command-chan {the channel's figures as signoff reads them} -body {
    run_measure chan --file [file join $here cases measure_chan.txt] --vdd 1.8 --vddh 5.0 --from 9e-9 --period 10e-9 --cycles 4
} -result [list 0 "errors = 0\ntpd_rise_ns = 1\ntpd_fall_ns = 1.5\ne_cycle_pj = 0.2\ndcd_ns = 0.5"]

test command-chan-slow-rise {a rise slower than the fall gives the same distortion} -body {
    run_measure chan --file [file join $here cases measure_chan_slow_rise.txt] --vdd 1.8 --vddh 5.0 --from 9e-9 --period 10e-9 --cycles 4
} -result [list 0 "errors = 0\ntpd_rise_ns = 1.5\ntpd_fall_ns = 1\ne_cycle_pj = 0.2\ndcd_ns = 0.5"]

test command-chan-held {an output held low counts its errors and gives no delay or distortion} -body {
    run_measure chan --file [file join $here cases measure_chan_held.txt] --vdd 1.8 --vddh 5.0 --from 9e-9 --period 10e-9 --cycles 4
} -result [list 0 [join {
    {errors = 2}
    {measure.tcl: the output never makes its rise after the input's at 10.1 ns}
    {tpd_rise_ns = nan}
    {tpd_fall_ns = nan}
    {e_cycle_pj = 0}
    {dcd_ns = nan}
} \n]]

test command-det {the detector's figures as signoff reads them} -body {
    run_measure det --file [file join $here cases measure_det.txt] --vdd 1.8 --vddh 5.0 --absent 0.1e-3,0.9e-3 --present 8.2e-3,8.8e-3
} -result [list 0 "vtrip_v = 1.2\nvtrip_fall_v = 1.14\nhyst_v = 0.06\nibias_ua = 0.001\nibias_ua = 0.3\nipeak_ua = 0.3"]

test command-det-peak {the peak current as signoff reads it} -body {
    lindex [split [lindex [run_measure det --file [file join $here cases measure_det_peak.txt] --vdd 1.8 --vddh 5.0 --absent 0.1e-3,0.9e-3 --present 8.2e-3,8.8e-3] 1] \n] end
} -result {ipeak_ua = 51.4}

test command-det-no-current {a detector waveform without the sense current is a failure} -body {
    lindex [run_measure det --file [file join $here cases measure_det_no_current.txt] --vdd 1.8 --vddh 5.0 --absent 0.1e-3,0.9e-3 --present 8.2e-3,8.8e-3] 0
} -result 1

test command-det-garbled {a current that is no number is a failure} -body {
    run_measure det --file [file join $here cases measure_det_garbled.txt] --vdd 1.8 --vddh 5.0 --absent 0.1e-3,0.9e-3 --present 8.2e-3,8.8e-3
} -match glob -result {1 *'51.4u', which is no number*}

test command-idle {currents over their windows and the nodes at each window's start} -body {
    run_measure idle --file [file join $here cases measure_idle.txt] --vdd 1.8 --vddh 5.0 --pd 0,0.5e-6 --high 1e-6,1.5e-6 --low 2e-6,2.5e-6
} -result [list 0 "ipd_ua = 0.35\niq_ua = 0.55\niq_ua = 0.7\ncore_rail_v = 0.02"]

test command-pdentry {power-down entry as signoff reads it} -body {
    run_measure pdentry --file [file join $here cases measure_pdentry.txt] --vdd 1.8 --vddh 5.0
} -result [list 0 "t_fall_ns = 3.775\nrunt_v = 4\nrunt_ns = 1.75"]

test command-powerup {VALID and the outputs for each case, VALIDL only where VDDL comes first} -body {
    set folder [makeDirectory powerup]
    file copy -force [file join $here cases measure_powerup.txt] [file join $folder powerup_first_1u.txt]
    file copy -force [file join $here cases measure_powerup_swapped.txt] [file join $folder powerup_absent_1u.txt]
    set result [exec tclsh [file join $here .. bench measure.tcl] powerup --file [file join $folder powerup_*.txt] --vdd 1.8 --vddh 5.0 --below 0.9 --absent 3e-6,4e-6 2> /dev/null]
    removeDirectory powerup
    set result
} -result "valid_max_v = 0.4\nout_max_v = 0.3\nvalid_max_v = 0.4\nout_max_v = 0.3\nvalidl_pct = 10\nivddl_ua = 2"

test command-powerup-no-window {a VDDL-first case without its current window is a failure} -body {
    set folder [makeDirectory powerup]
    file copy -force [file join $here cases measure_powerup.txt] [file join $folder powerup_first_1u.txt]
    set result [run_measure powerup --file [file join $folder powerup_*.txt] --vdd 1.8 --vddh 5.0 --below 0.9]
    removeDirectory powerup
    lindex $result 0
} -result 1

test command-powerup-none {no case file is a failure} -body {
    lindex [run_measure powerup --file [file join $here cases no_such_*.txt] --vdd 1.8 --vddh 5.0 --below 0.9 --absent 3e-6,4e-6] 0
} -result 1

test command-brownout {one release time for each brown-out} -body {
    set folder [makeDirectory brownout]
    file copy -force [file join $here cases measure_brownout.txt] [file join $folder brownout_vddl.txt]
    file copy -force [file join $here cases measure_brownout_swapped.txt] [file join $folder brownout_vddh.txt]
    set result [run_measure brownout --file [file join $folder brownout_*.txt] --vdd 1.8 --vddh 5.0]
    removeDirectory brownout
    set result
} -result [list 0 "t_release_ns = 895\nt_release_ns = 895"]

test command-vddh-sweep {both VDDH thresholds, the chatter and the low-VDDL peak} -body {
    run_measure vddh_sweep --file [file join $here cases measure_vddh_sweep_chatter.txt] --low [file join $here cases measure_vddh_sweep_low.txt] --vdd 1.8 --vddh 5.0 --floor 0.5 --above 0.5
} -result [list 0 "vddh_rise_v = 3.80499\nvddh_fall_v = 0.994975\nvddh_hyst_v = 2.81002\nchatter = 2\nvalid_max_low_v = 0.9"]

test command-vddh-sweep-no-low {the low-VDDL run missing is a failure} -body {
    lindex [run_measure vddh_sweep --file [file join $here cases measure_vddh_sweep.txt] --low [file join $here cases no_such_file.txt] --vdd 1.8 --vddh 5.0 --floor 0.5 --above 0.5] 0
} -result 1

test command-vddh-sweep-garbled {a garbled sweep is a failure} -body {
    lindex [run_measure vddh_sweep --file [file join $here cases measure_garbled.txt] --low [file join $here cases measure_vddh_sweep_low.txt] --vdd 1.8 --vddh 5.0 --floor 0.5 --above 0.5] 0
} -result 1

test command-sag {three figures for each sag, nan where no release can be timed} -body {
    set folder [makeDirectory sag]
    file copy -force [file join $here cases measure_sag.txt] [file join $folder sag_2v0.txt]
    file copy -force [file join $here cases measure_sag_held.txt] [file join $folder sag_3v0.txt]
    set result [run_measure sag --file [file join $folder sag_*.txt] --vdd 1.8 --vddh 5.0 --below 0.9]
    removeDirectory sag
    set result
} -result [list 0 "sag_valid_max_v = 0.25\nsag_out_max_v = 0.35\nsag_release_ns = 1100\nsag_2v0.txt: VALID 0.25 V, outputs 0.35 V\nsag_valid_max_v = 2.3\nsag_out_max_v = 2\nsag_release_ns = nan\nsag_3v0.txt: VALID 2.3 V, outputs 2 V, no release: VALID never rises after the sag"]

test command-sag-none {no sag file is a failure} -body {
    lindex [run_measure sag --file [file join $here cases no_such_*.txt] --vdd 1.8 --vddh 5.0 --below 0.9] 0
} -result 1

test command-sag-garbled {a garbled sag file is a failure} -body {
    lindex [run_measure sag --file [file join $here cases measure_garbled.txt] --vdd 1.8 --vddh 5.0 --below 0.9] 0
} -result 1

test command-valid-ramp {VDDL at VALID's rise through half of VDDH, not half of VDDL} -body {
    run_measure valid_ramp --file [file join $here cases measure_valid_ramp.txt] --vdd 1.8 --vddh 5.0
} -result [list 0 "valid_vddl_v = 1.4"]

test command-valid-ramp-garbled {a VALID that is no number is a failure} -body {
    run_measure valid_ramp --file [file join $here cases measure_valid_ramp_garbled.txt] --vdd 1.8 --vddh 5.0
} -match glob -result {1 *'2.5v', which is no number*}

test command-valid-ramp-missing {no waveform is a failure} -body {
    lindex [run_measure valid_ramp --file [file join $here cases no_such_file.txt] --vdd 1.8 --vddh 5.0] 0
} -result 1

test command-oxide {static and edge stress as signoff reads them} -body {
    exec tclsh [file join $here .. bench measure.tcl] oxide --file [file join $here cases measure_oxide.txt] --netlist [file join $here cases oxide_cells.spice] --deck [file join $here cases oxide_deck.sp] --vdd 1.8 --vddh 5.5 --settle 200e-9 2> /dev/null
} -result "static_v = 5.8\nedge_v = 6.5"

test command-oxide-absent {the held and the VDDL-absent worsts and their devices on stderr} -body {
    lassign [run_measure oxide --file [file join $here cases measure_oxide.txt] --netlist [file join $here cases oxide_cells.spice] --deck [file join $here cases oxide_deck.sp] --vdd 1.8 --vddh 5.5 --settle 200e-9] status output
    list $status {*}[lrange [split $output \n] end-1 end]
} -result {0 {Held high and low: 5.8 V, xdut.x0 (gate xdut.g, source 0)} {VDDL absent: 5.6 V, xdut.x1 (gate xdut.g, source vddh)}}

test command-oxide-garbled {a waveform value that is no number is a failure} -body {
    lindex [run_measure oxide --file [file join $here cases measure_garbled.txt] --netlist [file join $here cases oxide_cells.spice] --deck [file join $here cases oxide_deck.sp] --vdd 1.8 --vddh 5.5 --settle 200e-9] 0
} -result 1

test command-oxide-missing-file {no waveform is a failure} -body {
    lindex [run_measure oxide --file [file join $here cases no_such_file.txt] --netlist [file join $here cases oxide_cells.spice] --deck [file join $here cases oxide_deck.sp] --vdd 1.8 --vddh 5.5 --settle 200e-9] 0
} -result 1

test command-oxide-no-settle {the settling time left out is a failure} -body {
    lindex [run_measure oxide --file [file join $here cases measure_oxide.txt] --netlist [file join $here cases oxide_cells.spice] --deck [file join $here cases oxide_deck.sp] --vdd 1.8 --vddh 5.5] 0
} -result 1

test command-bad-window {a window that ends before it starts is a failure} -body {
    lindex [run_measure det --file [file join $here cases measure_det.txt] --vdd 1.8 --vddh 5.0 --absent 0.9e-3,0.1e-3 --present 8.2e-3,8.8e-3] 0
} -result 1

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
