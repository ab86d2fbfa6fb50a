package require tcltest 2.5

namespace eval ::test_model {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable scratch [file join /tmp test_model.[pid]]
    uplevel #0 [list source [file join $here .. model characterise.tcl]]

    proc near {value expected {tolerance 1e-6}} {
        expr {abs($value - $expected) <= $tolerance}
    }

    # Rises at 10, 30 and 50 ns, falls at 20 and 40 ns, and the output 1 ns and 2 ns behind
    variable events [join {
        {10.0000 energy 1.0e-12}
        {10.0000 in 1}
        {11.0000 out 1}
        {20.0000 in 0}
        {22.0000 out 0}
        {30.0000 energy 4.0e-12}
        {30.0000 in 1}
        {31.0000 out 1}
        {40.0000 in 0}
        {42.0000 out 0}
        {50.0000 energy 7.5e-12}
        {50.0000 in 1}
        {51.0000 out 1}
        {model_chan.sv:42: $finish called at 51000 (1ps)}
    } \n]

    # MODEL EVENTS
    test events-delays {1 ns rising and 2 ns falling over the last cycle, never swapped} -body {
        set figures [model::model_delays [model::read_events $events]]
        list [near [dict get $figures tpd_rise_ns] 1.0] [near [dict get $figures tpd_fall_ns] 2.0]
    } -result {1 1}

    test events-energy {the energy of the last cycle alone} -body {
        near [dict get [model::model_delays [model::read_events $events]] e_cycle_pj] 3.5
    } -result 1

    test events-held {an output that never falls has no fall delay} -body {
        model::model_delays [model::read_events [string map {{22.0000 out 0} {} {42.0000 out 0} {}} $events]]
    } -returnCodes error -match glob -result {*never follows the input's edge at 40.0000 ns*}

    test events-no-cycle {an input with one rise has no whole cycle} -body {
        model::model_delays [model::read_events "10.0 in 1\n11.0 out 1"]
    } -returnCodes error -match glob -result {*no whole cycle*}

    test events-garbled {a line that is no event fails} -body {
        model::read_events "10.0 in 1\nERROR: ls_bank.sv:12: bad\n11.0 out 1"
    } -returnCodes error -match glob -result {*is not 'TIME NAME VALUE'*}

    test events-x {an unknown level fails} -body {
        model::read_events "10.0 in 1\n11.0 out x"
    } -returnCodes error -match glob -result {*has no value*}

    test events-empty {no output at all has no cycle} -body {
        model::model_delays [model::read_events ""]
    } -returnCodes error -match glob -result {*no whole cycle*}

    # AGREEMENT
    test error-fall-worst {the fall's 20 % outweighs the rise's 10 %} -body {
        near [model::delay_error {tpd_rise_ns 1.1 tpd_fall_ns 2.4} {tpd_rise_ns 1.0 tpd_fall_ns 2.0}] 20.0
    } -result 1

    test error-rise-worst {the rise's 30 % outweighs the fall's 5 %, below or above} -body {
        near [model::delay_error {tpd_rise_ns 0.7 tpd_fall_ns 2.1} {tpd_rise_ns 1.0 tpd_fall_ns 2.0}] 30.0
    } -result 1

    test error-no-reference {an extracted delay of zero fails} -body {
        model::delay_error {tpd_rise_ns 1.0 tpd_fall_ns 1.0} {tpd_rise_ns 0 tpd_fall_ns 1.0}
    } -returnCodes error -match glob -result {*extracted tpd_rise_ns is 0*}

    # EXTRACTED WAVEFORMS
    test channel-edges {1.0 ns rising, 1.5 ns falling, and 0.04 pC drawn on the rise} -body {
        set waves [measure::read_waves [file join $here cases measure_chan.txt]]
        set figures [model::edges $waves 1.8 5.0]
        list [near [dict get $figures tpd_rise_ns] 1.0] [near [dict get $figures tpd_fall_ns] 1.5] \
            [near [dict get $figures q_rise] 4e-14 1e-18] [near [dict get $figures q_fall] 0 1e-18]
    } -result {1 1 1 1}

    test channel-suffix {the columns of one load, by their suffix} -body {
        set waves [dict create names {time v(in25) v(out25) i(vsense25)} \
            columns {time {0 1} v(in25) {0 1} v(out25) {0 5} i(vsense25) {0 2}}]
        dict get [model::channel $waves 25] columns v(out)
    } -result {0 5}

    test channel-missing {a load with no columns fails} -body {
        set waves [dict create names {time v(in25) v(out25) i(vsense25)} \
            columns {time {0 1} v(in25) {0 1} v(out25) {0 5} i(vsense25) {0 2}}]
        model::channel $waves 100
    } -returnCodes error -match glob -result {*no vector v(in100)*}

    test idle-window {currents averaged over the last 100 ns} -body {
        set times {0 400e-9 500e-9 600e-9}
        set waves [dict create names {time i(vsensedet) i(vsensehigh) i(vsenselow) i(vsensepd)} columns [dict create \
            time $times i(vsensedet) {1 1 3e-7 3e-7} i(vsensehigh) {1 1 1e-9 1e-9} \
            i(vsenselow) {1 1 2e-9 4e-9} i(vsensepd) {1 1 5e-10 5e-10}]]
        set currents [model::idle_currents $waves]
        lmap state {det high low pd} {format %.3g [dict get $currents $state]}
    } -result {3e-07 1e-09 3e-09 5e-10}

    test spice-errors {an error line or a short time step voids a log} -body {
        model::spice_errors "Circuit: model\nError: no such vector v(out25)\ndoAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 10"
    } -result {{Error: no such vector v(out25)} {doAnalyses: TRAN:  Timestep too small}}

    test spice-clean {a clean log has no error} -body {
        model::spice_errors "Circuit: model\nNo. of Data Rows : 7043\nNote: Simulation executed from .control section"
    } -result {}

    # MODEL IN ICARUS
    # Tables linear in VDDL and load, so the model's delay at 1.8 V and 100 fF is known exactly:
    # 1.3 ns rising, 1.86 ns falling, and 6 pJ a cycle at 5 V with no static current.
    proc linear_tables {} {
        set edges [dict create]
        set idle [dict create]
        foreach supply $::model::vddl_grid {
            foreach load $::model::load_grid {
                dict set edges $supply $load [dict create \
                    tpd_rise_ns [expr {2.0 - 0.5 * $supply + 0.002 * $load}] \
                    tpd_fall_ns [expr {3.0 - 0.8 * $supply + 0.003 * $load}] \
                    q_rise 1e-12 q_fall 0.2e-12]
            }
            dict set idle $supply {det 0 high 0 low 0 pd 0}
        }
        return [model::tables {test tt 1.8 5.0 27} $edges $idle {vtrip_rise 1.2 vtrip_fall 1.14 i_absent 0}]
    }

    test icarus-interpolation {the model's delays and energy from its tables, off the VDDL grid} -setup {
        file mkdir $scratch
        set stream [open [file join $scratch ls_bank_tables.svh] w]
        puts -nonewline $stream [linear_tables]
        close $stream
    } -body {
        set figures [model::model_delays [model::read_events [model::run_icarus $scratch 1.8 5.0]]]
        list [near [dict get $figures tpd_rise_ns] 1.3 2e-3] [near [dict get $figures tpd_fall_ns] 1.86 2e-3] \
            [near [dict get $figures e_cycle_pj] 6.0 1e-3]
    } -cleanup {
        file delete -force $scratch
    } -result {1 1 1}

    test icarus-no-tables {a folder without tables fails, and the committed ones are not taken} -setup {
        file mkdir $scratch
    } -body {
        model::run_icarus $scratch 1.8 5.0
    } -cleanup {
        file delete -force $scratch
    } -returnCodes error -match glob -result {*ls_bank_tables.svh*}

    cleanupTests
}

namespace delete ::test_model
