# ROWS AND RAILS
# flow/flow.tcl sets def_path, gds_path and output before it sources this script in Magic.
set channel [open $def_path r]
set def [read $channel]
close $channel
if {![regexp {UNITS DISTANCE MICRONS ([0-9]+)} $def -> per_um]} {
    error "dnwell.tcl: $def_path has no units"
}
set rows [regexp -all -inline -line {^ROW \S+ unithd (-?[0-9]+) (-?[0-9]+) \S+ DO ([0-9]+) BY 1 STEP ([0-9]+) 0} $def]
if {[llength $rows] == 0} {
    error "dnwell.tcl: $def_path has no unithd rows"
}
set row_height 2.72
set core {}
foreach {match x y count step} $rows {
    set box [list [expr {double($x) / $per_um}] [expr {double($y) / $per_um}] \
        [expr {double($x + $count * $step) / $per_um}] [expr {double($y) / $per_um + $row_height}]]
    if {$core eq ""} {
        set core $box
    } else {
        set core [list [expr {min([lindex $core 0], [lindex $box 0])}] \
            [expr {min([lindex $core 1], [lindex $box 1])}] \
            [expr {max([lindex $core 2], [lindex $box 2])}] \
            [expr {max([lindex $core 3], [lindex $box 3])}]]
    }
}

# The power net is the first special net, and its followpins are the VPWR rails.
if {![regexp {SPECIALNETS.*?\n\s*- (\S+) (.*?) ;\n} $def -> power_net power_routing] ||
        ![string match "*USE POWER*" $power_routing]} {
    error "dnwell.tcl: $def_path lists no power net first"
}
set rails [regexp -all -inline {met1 ([0-9]+) \+ SHAPE FOLLOWPIN \( (-?[0-9]+) (-?[0-9]+) \) \( (-?[0-9]+) \S+ \)} $power_routing]
if {[llength $rails] == 0} {
    error "dnwell.tcl: $power_net has no metal1 rails in $def_path"
}

# GEOMETRY
# The ring's nwell must reach 1.03 um inside the deep n-well and 0.4 um outside it, and the
# cells' own nwell must stay 1.27 um from the ring's inner edge.
set hole_margin 2.0
set inside 1.5
set outside 0.6
lassign $core core_left core_bottom core_right core_top
set hole [list [expr {$core_left - $hole_margin}] [expr {$core_bottom - $hole_margin}] \
    [expr {$core_right + $hole_margin}] [expr {$core_top + $hole_margin}]]

proc grown {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc rect {layer box} {
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Closed band between two nested boxes
proc band {layer inner outer} {
    lassign $inner i1 j1 i2 j2
    lassign $outer o1 p1 o2 p2
    rect $layer [list $o1 $p1 $o2 $j1]
    rect $layer [list $o1 $j2 $o2 $p2]
    rect $layer [list $o1 $p1 $i1 $p2]
    rect $layer [list $i2 $p1 $o2 $p2]
}

# LAYOUT
gds read $gds_path
load ls_seq
select top cell
flatten ls_seq_dnwell
load ls_seq_dnwell
select clear

set dnwell_box [grown $hole $inside]
rect dnwell $dnwell_box
band nwell $hole [grown $dnwell_box $outside]

# The tap runs round the ring at its middle.
set tap_inner [grown $hole 0.5]
set tap_middle [expr {0.5 + 0.3}]
band nsubdiff $tap_inner [grown $hole 1.1]
band nsubdiffcont [grown $hole [expr {$tap_middle - 0.085}]] [grown $hole [expr {$tap_middle + 0.085}]]
band locali [grown $hole [expr {$tap_middle - 0.165}]] [grown $hole [expr {$tap_middle + 0.165}]]

# Each VPWR rail is carried out to the ring on both sides in metal1.
foreach {match width x1 y x2} $rails {
    set y [expr {double($y) / $per_um}]
    set half [expr {double($width) / $per_um / 2.0}]
    set left [expr {[lindex $hole 0] - $tap_middle}]
    set right [expr {[lindex $hole 2] + $tap_middle}]
    set rail_left [expr {double($x1) / $per_um}]
    set rail_right [expr {double($x2) / $per_um}]
    rect metal1 [list [expr {$left - 0.2}] [expr {$y - $half}] [expr {$rail_left + 0.3}] [expr {$y + $half}]]
    rect metal1 [list [expr {$rail_right - 0.3}] [expr {$y - $half}] [expr {$right + 0.2}] [expr {$y + $half}]]
    foreach x [list $left $right] {
        rect viali [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
    }
}

# OUTPUT
# The ring's overlap rule (nwell.5a) is checked only in the full style.
drc style drc(full)
select top cell
drc check
drc catchup
set drc_errors [drc list count total]
puts "dnwell.tcl: $drc_errors DRC errors"
gds write $output
