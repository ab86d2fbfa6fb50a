set root [file normalize [file join [file dirname [info script]] ..]]

# Under signoff every run has its own folder, so two runs never share the flow's results.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
set results [file join $work results sky130hd ls_seq base]
set reports [file join $work reports sky130hd ls_seq base]
set logs [file join $work logs sky130hd ls_seq base]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}

# FLOW
# Earlier results are removed first, so a failed run can't be judged on them.
file delete -force $work
file mkdir $work
cd $work
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$command > [file join $work flow.log] 2>@1}]} {
    fail "the flow stopped, see $work/flow.log"
}
set def_path [file join $results 6_final.def]
set routed [file join $results 6_final.gds]
foreach path [list $def_path $routed] {
    if {![file isfile $path]} {
        fail "the flow wrote no [file tail $path]"
    }
}

# REPORTS
if {[catch {exec tclsh [file join $root flow reports.tcl] $reports $logs} figures]} {
    fail $figures
}

# DEEP N-WELL
set isolated [file join $work ls_seq_dnwell.gds]
set script_path [file join $work dnwell_run.tcl]
set channel [open $script_path w]
foreach {name value} [list def_path $def_path gds_path $routed output $isolated] {
    puts $channel [list set $name $value]
}
puts $channel [list source [file join $root flow dnwell.tcl]]
puts $channel {quit -noprompt}
close $channel
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set magic_log [file join $work dnwell.log]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script_path < /dev/null > $magic_log 2>@1}] ||
        ![file isfile $isolated]} {
    fail "magic drew no deep n-well, see $magic_log"
}
if {![regexp -line {^dnwell.tcl: ([0-9]+) DRC errors$} [read_text $magic_log] -> well_drc]} {
    fail "no DRC count in $magic_log"
}

# ISOLATION
# The routed layout without the deep n-well must show the taps' join, so the check is known to
# see one.
if {![regexp -line {^\s*- (\S+) .*\+ USE GROUND} [read_text $def_path] -> ground]} {
    fail "6_final.def has no ground net"
}
set check [file join $root flow isolation.tcl]
if {[catch {exec tclsh $check $routed $ground [file join $work isolation_routed]} plain]} {
    fail "the isolation check failed on the routed layout: $plain"
}
if {![regexp {vssl_substrate_joins = ([0-9]+)} $plain -> plain_joins] || $plain_joins == 0} {
    fail "the isolation check found no join in the routed layout without the deep n-well"
}
if {[catch {exec tclsh $check $isolated $ground [file join $work isolation]} joined]} {
    fail "the isolation check failed on the deep n-well layout: $joined"
}
if {![regexp {vssl_substrate_joins = ([0-9]+)} $joined -> joins]} {
    fail "the isolation check printed no figure"
}

puts $figures
puts "dnwell_drc_errors = $well_drc"
puts "vssl_substrate_joins = $joins"
