source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Grid of the tables. No corner's VDDL (1.62, 1.8 and 1.98 V) is a grid point, so the
    # comparison at the corner's own VDDL measures the interpolation too.
    variable vddl_grid {1.5 1.7 1.9 2.1}
    variable load_grid {25 100 200}
}

# DECKS

# The chan bench's stimulus, with one channel for each load of the grid
proc model::grid_deck {header netlist} {
    variable load_grid
    set lines [list "model: extracted channel over VDDL and load, chan stimulus" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "vvddl vddl 0 {vdd}" "vvddh vddh 0 {vddh}" \
        "ven en_source 0 {vdd}" "ren en_source en 1k" \
        "vin in_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)" ""]
    foreach load $load_grid {
        lappend lines "rin$load in_source in$load 1k" "vsense$load vddh vddh$load 0" \
            "xch$load in$load en rel out$load vddl 0 vddh$load 0 ls_chan" "cload$load out$load 0 ${load}f"
    }
    lappend lines "" "xdet rel validl vddl 0 vddh 0 ls_det" "cvalidl validl 0 5f"
    return [join $lines \n]\n
}

# Static VDDH current of a channel in each state and of the detector. The keeper's REL comes from
# a release channel in power-down, as in the bank.
proc model::idle_deck {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist] {model: static VDDH current of a channel in each state and of the detector
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vlow low 0 0

* DETECTOR
vsensedet vddh vddh_det 0
xdet valid validl vddl 0 vddh_det 0 ls_det
cvalidl validl 0 5f

* RELEASE CHANNEL IN POWER-DOWN
xrelease low low valid rel_pd vddl 0 vddh 0 ls_chan
crel rel_pd 0 15f

* CHANNELS
ven en_source 0 {vdd}
ren en_source en 1k
vhigh high_source 0 pwl(0 0 2n 0 2.2n {vdd})
vpulse pulse_source 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0)
rhigh high_source in_high 1k
rlow pulse_source in_low 1k
rpd high_source in_pd 1k
vsensehigh vddh vddh_high 0
vsenselow vddh vddh_low 0
vsensepd vddh vddh_pd 0
xhigh in_high en valid out_high vddl 0 vddh_high 0 ls_chan
xlow in_low en valid out_low vddl 0 vddh_low 0 ls_chan
xpd in_pd low rel_pd out_pd vddl 0 vddh_pd 0 ls_chan
chigh out_high 0 100f
clow out_low 0 100f
cpd out_pd 0 100f

* Gear integration, because the trapezoidal rule rings by microamps on long idle steps.
.options method=gear
.end
}]
}

# The det bench's circuit, with its slow VDDL ramp up and down
proc model::detector_deck {header netlist} {
    variable root
    return [join [list "model: detector trips and bias with VDDL absent" ".include \"$header\"" \
        ".include \"$netlist\"" ".include \"[file join $root bench det_circuit.inc]\"" .end] \n]\n
}

# One control block runs every circuit in turn, so the models are read by one ngspice process.
proc model::control {vdd} {
    variable vddl_grid
    variable load_grid
    set vectors {}
    foreach load $load_grid {
        lappend vectors v(in$load) v(out$load) i(vsense$load)
    }
    set lines [list .control "set wr_singlescale" "set wr_vecnames" "save $vectors"]
    foreach supply $vddl_grid {
        lappend lines "alterparam vdd=$supply" reset "tran 10p 90n 20n" "wrdata grid_$supply.txt $vectors" "destroy all"
    }
    lappend lines "alterparam vdd=$vdd" reset "tran 10p 90n 20n" "wrdata reference.txt v(in100) v(out100) i(vsense100)" "destroy all"

    lappend lines "source idle.cir" "save i(vsensedet) i(vsensehigh) i(vsenselow) i(vsensepd)"
    foreach supply $vddl_grid {
        lappend lines "alterparam vdd=$supply" reset "tran 0.5n 600n" \
            "wrdata idle_$supply.txt i(vsensedet) i(vsensehigh) i(vsenselow) i(vsensepd)" "destroy all"
    }

    lappend lines "source detector.cir" "save v(vddl) v(valid) i(vsense)" "tran 5u 41.6m" \
        "wrdata detector.txt v(vddl) v(valid) i(vsense)" .endc .end
    return [join $lines \n]\n
}

# Any of these in the log voids the run, whatever ngspice's exit status.
proc model::spice_errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|aborted|no such (vector|variable|command)|could not find|undefined parameter|unable to open|cannot compute} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc model::run_spice {folder vdd header netlist} {
    foreach {name text} [list idle.cir [idle_deck $header $netlist] detector.cir [detector_deck $header $netlist] \
                             model.sp "[grid_deck $header $netlist]\n[control $vdd]"] {
        set stream [open [file join $folder $name] w]
        puts -nonewline $stream $text
        close $stream
    }
    set log [file join $folder ngspice.log]
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b model.sp >& $log} message]
    set stream [open $log]
    set errors [spice_errors [read $stream]]
    close $stream
    if {$failed || $errors ne {}} {
        error "ngspice failed, see $log: [lindex [concat $errors [list $message]] 0]"
    }
}

# FIGURES OF THE EXTRACTED CELLS

# The columns of one channel, renamed so that the procedures of measure.tcl find them
proc model::channel {waves suffix} {
    set columns [dict create time [measure::column $waves time]]
    foreach {name plain} [list v(in$suffix) v(in) v(out$suffix) v(out) i(vsense$suffix) i(vsense)] {
        dict set columns $plain [measure::column $waves $name]
    }
    return [dict create names {time v(in) v(out) i(vsense)} columns $columns]
}

# Delays of the last whole input cycle in ns, and the VDDH charge of its two halves in C
proc model::edges {waves vdd vddh} {
    lassign [measure::last_cycle $waves $vdd] rise fall end
    set times [measure::column $waves time]
    set current [measure::column $waves i(vsense)]
    return [dict create \
        tpd_rise_ns [measure::delay $waves $vddh rise $rise] \
        tpd_fall_ns [measure::delay $waves $vddh fall $fall] \
        q_rise [measure::integral $times $current $rise $fall] \
        q_fall [measure::integral $times $current $fall $end]]
}

# Average currents in A over the last 100 ns of an idle run
proc model::idle_currents {waves} {
    set times [measure::column $waves time]
    set end [lindex $times end]
    set from [expr {$end - 100e-9}]
    set currents {}
    foreach {state name} {det i(vsensedet) high i(vsensehigh) low i(vsenselow) pd i(vsensepd)} {
        dict set currents $state [measure::average $times [measure::column $waves $name] $from $end]
    }
    return $currents
}

proc model::detector {waves vddh} {
    return [dict create \
        vtrip_rise [measure::trip $waves $vddh rise] \
        vtrip_fall [measure::trip $waves $vddh fall] \
        i_absent [expr {[measure::current $waves {0.05e-3 0.15e-3}] * 1e-6}]]
}

# TABLES

proc model::case_function {name unit entries} {
    set lines [list "function automatic real $name\(input integer k);  // $unit" "    case (k)"]
    set k 0
    foreach value $entries {
        lappend lines "        $k: $name = [format %.6g $value];"
        incr k
    }
    return [concat $lines [list "    endcase" "endfunction"]]
}

# A table over VDDL and load, indexed by k * LOAD_POINTS + j
proc model::grid_function {name unit table} {
    variable vddl_grid
    variable load_grid
    set lines [list "function automatic real $name\(input integer k, input integer j);  // $unit" \
        "    case (k * LOAD_POINTS + j)"]
    set index 0
    foreach supply $vddl_grid {
        foreach load $load_grid {
            lappend lines "        $index: $name = [format %.6g [dict get $table $supply $load]];  // $supply V, $load fF"
            incr index
        }
    }
    return [concat $lines [list "    endcase" "endfunction"]]
}

# edges: {vddl {load {figure value}}}, idle: {vddl {state current}}, detector: {figure value}
proc model::tables {corner edges idle detector} {
    variable vddl_grid
    variable load_grid
    lassign $corner name process vdd vddh temp
    set lines [list \
        "// Generated by model/characterise.tcl from the extracted ls_chan and ls_det at $name ($process, VDDL $vdd V, VDDH $vddh V, $temp C)" \
        "" "// CONDITIONS" \
        "localparam real TABLE_VDDH = $vddh;  // V" \
        "localparam integer VDDL_POINTS = [llength $vddl_grid];" \
        "localparam integer LOAD_POINTS = [llength $load_grid];" \
        "" "// DETECTOR" \
        "localparam real VTRIP_RISE = [format %.6g [dict get $detector vtrip_rise]];  // V" \
        "localparam real VTRIP_FALL = [format %.6g [dict get $detector vtrip_fall]];  // V" \
        "localparam real I_DET_ABSENT = [format %.6g [dict get $detector i_absent]];  // A" \
        "" "// GRID"]
    lappend lines {*}[case_function vddl_point V $vddl_grid] "" {*}[case_function load_point fF $load_grid]

    lappend lines "" "// CHANNEL DELAY AND VDDH CHARGE PER EDGE"
    foreach {function figure unit} {tpd_rise_entry tpd_rise_ns ns tpd_fall_entry tpd_fall_ns ns q_rise_entry q_rise C q_fall_entry q_fall C} {
        set table {}
        foreach supply $vddl_grid {
            foreach load $load_grid {
                dict set table $supply $load [dict get $edges $supply $load $figure]
            }
        }
        lappend lines {*}[grid_function $function $unit $table] ""
    }

    lappend lines "// STATIC VDDH CURRENT"
    foreach {function state} {i_high_entry high i_low_entry low i_pd_entry pd i_det_entry det} {
        lappend lines {*}[case_function $function A [lmap supply $vddl_grid {dict get $idle $supply $state}]] ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# MODEL IN ICARUS

# Lines "TIME NAME LEVEL" for in and out, and "TIME energy JOULES", as bench/model_chan.sv prints them.
proc model::read_events {text} {
    set events [dict create in {} out {} energy {}]
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match {*$finish*} $line]} {
            continue
        }
        incr count
        if {[llength $line] != 3} {
            error "event $count is not 'TIME NAME VALUE': '$line'"
        }
        lassign $line time name value
        if {![string is double -strict $time] || ![dict exists $events $name]} {
            error "event $count is not 'TIME NAME VALUE': '$line'"
        }
        if {$name eq "energy" ? ![string is double -strict $value] : $value ni {0 1}} {
            error "event $count has no value: '$line'"
        }
        dict lappend events $name [list $time $value]
    }
    return $events
}

# Delays of the model's last whole input cycle in ns, and its VDDH energy in pJ
proc model::model_delays {events} {
    set rises {}
    set falls {}
    foreach event [dict get $events in] {
        lassign $event time level
        lappend [expr {$level ? "rises" : "falls"}] $time
    }
    set cycle {}
    for {set k [expr {[llength $rises] - 1}]} {$k > 0 && $cycle eq {}} {incr k -1} {
        foreach fall $falls {
            if {$fall > [lindex $rises $k-1] && $fall < [lindex $rises $k]} {
                set cycle [list [lindex $rises $k-1] $fall [lindex $rises $k]]
            }
        }
    }
    if {$cycle eq {}} {
        error "the model's input has no whole cycle"
    }
    lassign $cycle rise fall end
    set figures [dict create]
    foreach {name edge level} [list tpd_rise_ns $rise 1 tpd_fall_ns $fall 0] {
        foreach event [dict get $events out] {
            lassign $event time value
            if {$time >= $edge && $value == $level} {
                dict set figures $name [expr {$time - $edge}]
                break
            }
        }
        if {![dict exists $figures $name]} {
            error "the model's output never follows the input's edge at $edge ns"
        }
    }
    set energy {}
    foreach event [dict get $events energy] {
        lassign $event time joules
        if {$time == $rise || $time == $end} {
            lappend energy $joules
        }
    }
    if {[llength $energy] != 2} {
        error "the model printed no energy at $rise and $end ns"
    }
    dict set figures e_cycle_pj [expr {([lindex $energy 1] - [lindex $energy 0]) * 1e12}]
    return $figures
}

# Largest of the rise and fall differences between model and extracted channel, in percent
proc model::delay_error {model extracted} {
    set worst 0.0
    foreach name {tpd_rise_ns tpd_fall_ns} {
        set reference [dict get $extracted $name]
        if {$reference <= 0} {
            error "the extracted $name is $reference"
        }
        set worst [expr {max($worst, abs([dict get $model $name] - $reference) / $reference * 100)}]
    }
    return $worst
}

proc model::run_icarus {folder vdd vddh} {
    variable root
    set program [file join $folder model_chan.vvp]
    set depends [file join $folder depends.txt]
    exec iverilog -g2012 -o $program -M $depends -I $folder -I [file join $root bench] \
        [file join $root model ls_bank.sv] [file join $root rtl ls_seq.sv] [file join $root bench model_chan.sv] 2>@1
    # The tables must be this run's, never the committed copy.
    set stream [open $depends]
    set included [lsearch -all -inline [split [read $stream] \n] *ls_bank_tables.svh]
    close $stream
    if {[llength $included] != 1 || [file normalize [lindex $included 0]] ne [file normalize [file join $folder ls_bank_tables.svh]]} {
        error "the model was compiled with the tables '$included', not those of $folder"
    }
    set output [exec vvp -n $program +vddl=$vdd +vddh=$vddh 2>@1]
    set stream [open [file join $folder icarus.log] w]
    puts $stream $output
    close $stream
    return $output
}

# COMMAND LINE

proc model::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "\$$key is not set"
    }
    return $::env($key)
}

proc model::main {} {
    variable vddl_grid
    variable load_grid
    set folder [file normalize [setting dir]]
    set vdd [setting vdd]
    set vddh [setting vddh]
    set corner [list [setting corner] [setting process] $vdd $vddh [setting temp]]
    cd $folder

    run_spice $folder $vdd [setting header] [setting netlist]

    set edges [dict create]
    set idle [dict create]
    foreach supply $vddl_grid {
        set waves [measure::read_waves grid_$supply.txt]
        foreach load $load_grid {
            dict set edges $supply $load [edges [channel $waves $load] $supply $vddh]
        }
        dict set idle $supply [idle_currents [measure::read_waves idle_$supply.txt]]
    }
    set extracted [edges [channel [measure::read_waves reference.txt] 100] $vdd $vddh]
    set tables [tables $corner $edges $idle [detector [measure::read_waves detector.txt] $vddh]]
    set stream [open ls_bank_tables.svh w]
    puts -nonewline $stream $tables
    close $stream

    set modelled [model_delays [read_events [run_icarus $folder $vdd $vddh]]]
    set error [delay_error $modelled $extracted]
    foreach name {tpd_rise_ns tpd_fall_ns e_cycle_pj} {
        puts "$name = [format %.6g [dict get $modelled $name]]"
    }
    puts "delay_err_pct = [format %.4g $error]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "characterise.tcl"} {
    if {[catch model::main message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
