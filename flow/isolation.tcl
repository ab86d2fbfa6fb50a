set script_name flow/isolation.tcl

proc fail {message} {
    puts stderr "isolation.tcl: $message"
    exit 1
}

# ARGUMENTS
if {$argc != 3} {
    puts stderr "usage: tclsh $script_name LAYOUT.gds GROUND_NET WORK_FOLDER"
    exit 1
}
lassign $argv gds_path ground work
if {![file isfile $gds_path] || ![file readable $gds_path]} {
    fail "cannot read $gds_path"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# EXTRACTION
# Magic exits with status 0 after a Tcl error, so the script leaves a mark only once every step
# has run, and a stale extraction is removed first.
file mkdir $work
set ext_path [file join $work isolation.ext]
set done_path [file join $work isolation.done]
file delete -force $ext_path $done_path
set script_path [file join $work isolation_magic.tcl]
set channel [open $script_path w]
puts $channel [list set gds_path [file normalize $gds_path]]
puts $channel [list set done_path [file normalize $done_path]]
puts $channel [list cd [file normalize $work]]
puts $channel {
    gds read $gds_path
    set tops [lsearch -all -inline -not -glob [cellname list topcells] (*]
    if {[llength $tops] != 1} {
        error "expected one top cell, found [llength $tops]"
    }
    load [lindex $tops 0]
    select top cell
    flatten isolation
    load isolation
    extract no all
    extract all
    close [open $done_path w]
    quit -noprompt
}
close $channel
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script_path < /dev/null \
        > [file join $work isolation.log] 2>@1} message]} {
    fail "magic failed on $gds_path: $message"
}
if {![file exists $done_path] || ![file isfile $ext_path]} {
    fail "magic could not extract $gds_path, see [file join $work isolation.log]"
}

# NODES
# Names joined by equiv lines are one node, and the substrate line names the node of the
# substrate outside any deep n-well.
set channel [open $ext_path r]
set lines [split [read $channel] \n]
close $channel

proc root {name} {
    global parent
    while {[info exists parent($name)]} {
        set name $parent($name)
    }
    return $name
}

set names {}
set substrate ""
set devices 0
set tech ""
foreach line $lines {
    if {[regexp {^tech (\S+)} $line -> tech]} continue
    if {[regexp {^(?:node|port) "([^"]+)"} $line -> name]} {
        dict set names $name 1
    } elseif {[regexp {^substrate "([^"]+)"} $line -> name]} {
        if {$substrate ne ""} {
            fail "$ext_path names two substrate nodes"
        }
        set substrate $name
        dict set names $name 1
    } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> first second]} {
        dict set names $first 1
        dict set names $second 1
        set first [root $first]
        set second [root $second]
        if {$first ne $second} {
            set parent($second) $first
        }
    } elseif {[string match "device *" $line]} {
        incr devices
    }
}
if {$tech ne "sky130A"} {
    fail "$ext_path is not a sky130A extraction"
}
if {$devices == 0} {
    fail "$ext_path holds no devices"
}
if {$substrate eq ""} {
    fail "$ext_path names no substrate node"
}
if {![dict exists $names $ground]} {
    fail "no net $ground in $gds_path"
}

# JOINS
set joins [expr {[root $ground] eq [root $substrate] ? 1 : 0}]
puts "vssl_substrate_joins = $joins"
