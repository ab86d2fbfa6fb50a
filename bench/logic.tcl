set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# ARGUMENTS
set model_dir [file join $root model]
if {$argc == 2 && [lindex $argv 0] eq "--model"} {
    set model_dir [file normalize [lindex $argv 1]]
} elseif {$argc != 0} {
    puts stderr "usage: tclsh bench/logic.tcl ?--model FOLDER?"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench [file join $root bench logic_tb.sv]
set model [file join $model_dir ls_bank.sv]
set rtl [file join $root rtl ls_seq.sv]
set netlist [file join $root build ls_seq ls_seq.v]
set cells [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
foreach path [concat $bench $model $rtl $netlist $cells] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# RUNS
# The kit's cell models leave `default_nettype none behind them, so they are read last. FUNCTIONAL
# selects their plain models, and each cell gets a unit delay so that no output moves with its clock.
set runs [list \
    rtl [list $bench $model $rtl] \
    netlist [concat [list -DFUNCTIONAL -DUNIT_DELAY=#1 $bench $model $netlist] $cells]]
set total 0
foreach {name sources} $runs {
    set image [file join $work logic_$name.vvp]
    set log [file join $work logic_$name.log]
    file delete -force $image $log
    if {[catch {exec iverilog -g2012 -I $model_dir -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed on the $name run: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        fail "vvp failed on the $name run, see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {![regexp -line {^logic_tb: failures = ([0-9]+)$} $output -> failures] ||
            ![regexp -line {^logic_tb: ([0-9]+ wakes.*)$} $output -> summary]} {
        fail "the $name run ended without its count, see $log"
    }
    puts "$name: $failures failures, $summary"
    foreach line [lrange [regexp -all -inline -line {^logic_tb: FAIL.*$} $output] 0 4] {
        puts "  $line"
    }
    incr total $failures
}

puts "failures = $total"
