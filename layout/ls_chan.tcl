# DEVICE SIZES
# Sizes follow build/xschem/ls_chan.spice. Rows below place by bounding box, so a size change
# here needs only a rerun.
set sizes {
    in_MN1    nfet_01v8       1.5   0.15  1
    in_MN2    nfet_01v8       1.5   0.15  1
    in_MN3    nfet_01v8       1.5   0.15  1
    in_MP1    pfet_01v8       1.5   0.15  1
    in_MP2    pfet_01v8       1.5   0.15  1
    in_MP3    pfet_01v8       2.5   0.15  1
    core_MN1  nfet_g5v0d10v5  2.0   0.5   1
    core_MN2  nfet_g5v0d10v5  1.5   0.5   1
    core_MN3  nfet_g5v0d10v5  0.42  0.5   1
    core_MN4  nfet_g5v0d10v5  0.6   0.5   1
    core_MN5  nfet_g5v0d10v5  1.2   0.5   1
    core_MN6  nfet_g5v0d10v5  1.2   0.5   1
    core_MN7  nfet_g5v0d10v5  1.2   0.5   1
    core_MP1  pfet_g5v0d10v5  1.2   0.5   1
    core_MP2A pfet_g5v0d10v5  1.2   0.5   1
    core_MP2B pfet_g5v0d10v5  1.2   0.5   1
    core_MP3  pfet_g5v0d10v5  0.42  0.5   1
    core_MP4  pfet_g5v0d10v5  0.9   0.5   1
    core_MP5  pfet_g5v0d10v5  0.42  0.5   1
    core_MP6  pfet_g5v0d10v5  0.42  0.5   1
    core_MP7A pfet_g5v0d10v5  0.42  0.5   1
    core_MP7B pfet_g5v0d10v5  0.42  0.5   1
    core_MP8  pfet_g5v0d10v5  0.42  0.5   1
    core_MP9  pfet_g5v0d10v5  0.42  0.5   1
    drv_MN1   nfet_g5v0d10v5  1.2   0.5   1
    drv_MN2   nfet_g5v0d10v5  1.2   0.5   1
    drv_MN3   nfet_g5v0d10v5  1.25  0.5   1
    drv_MP1   pfet_g5v0d10v5  0.6   0.5   1
    drv_MP2   pfet_g5v0d10v5  0.42  0.5   1
    drv_MP3   pfet_g5v0d10v5  2.5   0.5   1
}

# Dummies take the size of the device named after them.
set dummies {
    core_MD1 core_MP2A
    core_MD2 core_MP2B
    core_MD3 core_MP7A
    core_MD4 core_MP7B
}

# CONNECTIONS
# drain gate source, as in the schematic. The source is drawn on the left of every device.
set pins {
    in_MN1    {AB IN in_STACK}
    in_MN2    {in_STACK EN VSSL}
    in_MN3    {A AB VSSL}
    in_MP1    {AB IN VDDL}
    in_MP2    {AB EN VDDL}
    in_MP3    {A AB VDDL}
    core_MN1  {QA A QN}
    core_MN4  {QN QD VSSH}
    core_MN5  {QC A VSSH}
    core_MN2  {Y QC VSSH}
    core_MN3  {QD Y VSSH}
    core_MN7  {QE AB QF}
    core_MN6  {QF Y VSSH}
    drv_MN1   {NY Y drv_STACK}
    drv_MN2   {drv_STACK REL VSSH}
    drv_MN3   {OUT NY VSSH}
    core_MP8  {QP QD VDDH}
    core_MP4  {Y QC QP}
    core_MP9  {QC Y VDDL}
    core_MP3  {QD Y VDDH}
    core_MP5  {QE Y VDDH}
    drv_MP1   {NY Y VDDH}
    drv_MP2   {NY REL VDDH}
    drv_MP3   {OUT NY VDDH}
    core_MD1  {VDDH VDDH VDDH}
    core_MP2A {QP QA VDDH}
    core_MP1  {QA QA VDDH}
    core_MP2B {QP QA VDDH}
    core_MD2  {VDDH VDDH VDDH}
    core_MD3  {VDDH VDDH VDDH}
    core_MP7A {QC QE VDDH}
    core_MP6  {QE QE VDDH}
    core_MP7B {QC QE VDDH}
    core_MD4  {VDDH VDDH VDDH}
}

# FLOORPLAN
# Each entry is a rail, or a row of devices with gates up and its routing channel above it.
# Channel tracks are listed nearest the row first. In the thin rows the gates rise in metal1
# between the source and drain jumpers, so every gate track must lie beyond the tracks of its
# own device's source and drain.
set floorplan {
    rail VSSH tap ptap
    rail VSSL tap none
    row  lv_n {in_MN1 in_MN2 in_MN3} {A in_STACK AB IN EN}
    rail VDDL tap ntap
    row  lv_p {in_MP1 in_MP2 in_MP3} {A AB IN EN}
    gap  2.0
    rail VSSH tap mvptap
    row  hv_n {core_MN1 core_MN4 core_MN5 core_MN2 core_MN3 core_MN7 core_MN6 drv_MN1 drv_MN2 drv_MN3}
        {QN QA A QC QD Y QF QE AB drv_STACK NY OUT REL}
    rail VDDH tap mvntap
    row  hv_p {core_MP8 core_MP4 core_MP9 core_MP3 core_MP5 drv_MP1 drv_MP2 drv_MP3}
        {QP Y QD QC VDDL QE NY OUT REL}
    rail VDDH tap mvntap
    row  hv_m {core_MD1 core_MP2A core_MP1 core_MP2B core_MD2 core_MD3 core_MP7A core_MP6 core_MP7B core_MD4}
        {QA QP QE QC VDDH}
}

# MATCHED GROUPS
# MP1 against MP2A and MP2B: the 1:2 ratio sets the mirror current that the core's delay and
# energy rest on, so the three share one row, one orientation and one gate line.
# MP6 against MP7A and MP7B: the same 1:2 ratio sets the current that lifts QC on a falling
# edge, so they are drawn the same way.
set gate_lines {
    QA {core_MP2A core_MP1 core_MP2B}
    QE {core_MP7A core_MP6 core_MP7B}
}

# PORTS ON TRACKS
# EN and REL run across the whole cell in these channels, shared by abutted channels.
set port_tracks {IN lv_n EN lv_p REL hv_n OUT hv_p}
set full_width {EN REL}
set port_order {IN EN REL OUT VDDL VSSL VDDH VSSH}

# RULES
set grid 200                 ;# internal units per um
set edge_well 1.0            ;# half of the 2.0 um spacing of HV n-wells
set row_start 1.6
set device_gap 0.35
set rail_height 0.6
set rail_to_diff 0.6
set track_pitch 0.7
set track_height 0.38
set channel_margin 0.45
set link_pitch 0.8
set link_start 1.4

# HELPERS
proc internal {value} {
    global grid
    return [expr {int(round($value * $grid))}]
}

proc um {value} {
    global grid
    return [expr {double($value) / $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1,$x2)}]] [internal [expr {min($y1,$y2)}]] \
        [internal [expr {max($x1,$x2)}]] [internal [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# VIAS
proc via12 {x y {metal1_across 0.32}} {
    centred metal1 $x $y $metal1_across [expr {0.58 - $metal1_across}]
    centred via1 $x $y 0.26 0.26
    centred metal2 $x $y 0.26 0.32
}

proc via23 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred via2 $x $y 0.28 0.28
    centred metal3 $x $y 0.33 0.33
}

proc via34 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.33 0.33
}

# Place one kit device with its lower left corner at (x, y) and return its pin geometry:
# source x, drain x, gate x, diffusion bottom and top, gate pad centre y and the bounding box.
proc place {name x y} {
    global device
    lassign $device($name) type width length fingers
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $length nf $fingers m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1
    set outline [instance list abutment $name]

    # The generator centres its own outline, so the pins are found from its metal1.
    set definition [instance list celldef $name]
    load $definition
    select top cell
    set local [box values]
    select clear
    box values {*}$local
    select area metal1
    lassign [select bbox] m1_left m1_bottom m1_right m1_top
    select clear
    load ls_chan

    set dx [um [expr {[lindex $outline 0] - [lindex $local 0]}]]
    set dy [um [expr {[lindex $outline 1] - [lindex $local 1]}]]
    set strip 0.23
    set bottom [expr {[um $m1_bottom] + $dy}]
    return [dict create \
        source [expr {[um $m1_left] + $dx + $strip/2}] \
        drain [expr {[um $m1_right] + $dx - $strip/2}] \
        gate [expr {([um $m1_left] + [um $m1_right])/2 + $dx}] \
        bottom $bottom top [expr {$bottom + $width}] \
        pad [expr {[um $m1_top] + $dy - $strip/2}] \
        outline [lmap value $outline {um $value}] \
        thin [string match *01v8 $type]]
}

# DRAWING
load ls_chan
snap internal

foreach {name type width length fingers} $sizes {
    set device($name) [list $type $width $length $fingers]
}
foreach {name copy} $dummies {
    set device($name) $device($copy)
}

# Rows are placed first. Their right ends set the width of the cell.
set y 0.0
set rails {}
set rows {}
set cell_right 0.0
set items $floorplan
set index 0
while {$index < [llength $items]} {
    set kind [lindex $items $index]
    switch $kind {
        rail {
            lassign [lrange $items $index+1 $index+3] net - tap
            lappend rails [list $net $tap [expr {$y + 0.2}] [expr {$y + 0.2 + $rail_height}]]
            set y [expr {$y + 0.2 + $rail_height}]
            incr index 4
        }
        gap {
            set y [expr {$y + [lindex $items $index+1]}]
            incr index 2
        }
        row {
            lassign [lrange $items $index+1 $index+3] row members tracks
            set rail_top [lindex $rails end 3]
            set base [expr {$rail_top + $rail_to_diff}]
            set x $row_start
            set top $base
            set placed {}
            foreach name $members {
                # The outline of a device is not centred on its diffusion, so each is placed once
                # at a trial height and then at the height that puts its diffusion on the base.
                set trial [place $name $x 0.0]
                set lift [expr {$base - [dict get $trial bottom]}]
                select cell $name
                delete
                set pin [place $name $x $lift]
                set geometry($name) $pin
                set x [expr {[lindex [dict get $pin outline] 2] + $device_gap}]
                set top [expr {max($top, [lindex [dict get $pin outline] 3])}]
            }
            set cell_right [expr {max($cell_right, $x - $device_gap)}]
            set first [expr {$top + $channel_margin}]
            set track_y {}
            foreach net $tracks {
                lappend track_y $net [expr {$first + [llength $track_y]/2 * $track_pitch}]
            }
            lappend rows [list $row $members $track_y [lindex $rails end 0] $rail_top]
            set y [expr {$first + ([llength $tracks] - 1) * $track_pitch + $channel_margin}]
            incr index 4
        }
    }
}
set cell_top $y
set cell_width [expr {$cell_right + $row_start}]

# Each net found in more than one channel, or taken from a rail, gets a vertical metal4 link.
proc rail_bounds {which} {
    global rails
    set found {}
    foreach entry $rails {
        if {[lindex $entry 0] eq $which} {
            lappend found [lrange $entry 2 3]
        }
    }
    return $found
}
set link_ends {}
foreach entry $rows {
    foreach {net level} [lindex $entry 2] {
        dict lappend link_ends $net $level
    }
}
foreach entry $rails {
    lassign $entry net tap bottom top
    if {[dict exists $link_ends $net] || [llength [rail_bounds $net]] > 1} {
        dict lappend link_ends $net [list rail [expr {($bottom + $top)/2}]]
    }
}
set link_x {}
set column 0
dict for {net ends} $link_ends {
    if {[llength $ends] > 1} {
        dict set link_x $net [expr {$link_start + $column * $link_pitch}]
        incr column
    }
}
set cell_width [expr {max($cell_width, $link_start + $column * $link_pitch + 1.0)}]

# RAILS AND TAPS
foreach entry $rails {
    lassign $entry net tap bottom top
    set middle [expr {($bottom + $top)/2}]
    rect metal1 0 $bottom $cell_width $top
    if {$tap eq "none"} {
        continue
    }
    if {[string match *ntap $tap]} {
        set inset [expr {$edge_well + 0.4}]
    } else {
        set inset 0.3
    }
    set left $inset
    set right [expr {$cell_width - $inset}]
    set prefix [expr {[string match mv* $tap] ? "mv" : ""}]
    set diffusion [expr {[string match *ntap $tap] ? "nsubdiff" : "psubdiff"}]
    rect $prefix$diffusion $left [expr {$middle - 0.205}] $right [expr {$middle + 0.205}]
    rect ${prefix}${diffusion}cont [expr {$left + 0.13}] [expr {$middle - 0.085}] \
        [expr {$right - 0.13}] [expr {$middle + 0.085}]
    rect locali [expr {$left + 0.05}] [expr {$middle - 0.085}] \
        [expr {$right - 0.05}] [expr {$middle + 0.085}]
    rect viali [expr {$left + 0.2}] [expr {$middle - 0.085}] \
        [expr {$right - 0.2}] [expr {$middle + 0.085}]
}

# N-WELLS
# The VDDL well holds ls_in's PMOS and its tap. The VDDH well holds every thick PMOS and both
# VDDH taps. Both stop short of the cell's sides so that abutted channels keep the well spacing.
proc row_outline {row} {
    global rows geometry
    set entry [lsearch -index 0 -inline $rows $row]
    set bounds {}
    foreach name [lindex $entry 1] {
        lassign [dict get $geometry($name) outline] x1 y1 x2 y2
        if {$bounds eq {}} {
            set bounds [list $x1 $y1 $x2 $y2]
        }
        lassign $bounds a b c d
        set bounds [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    return $bounds
}
set vddl_rail [lindex [rail_bounds VDDL] 0]
set lv_p [row_outline lv_p]
rect nwell $edge_well [expr {[lindex $vddl_rail 0] - 0.1}] \
    [expr {$cell_width - $edge_well}] [expr {[lindex $lv_p 3] + 0.2}]
set vddh_rails [rail_bounds VDDH]
set hv_m [row_outline hv_m]
rect nwell $edge_well [expr {[lindex $vddh_rails 0 0] - 0.25}] \
    [expr {$cell_width - $edge_well}] [expr {[lindex $hv_m 3] + 0.35}]

# DEVICE WIRING
# Sources and drains on the row's own rail drop to it in metal1. Every other pin rises to its
# channel track: thick devices in metal2, thin devices' gates in metal1.
set track_x {}
foreach entry $rows {
    lassign $entry row members track_y rail rail_top
    foreach name $members {
        set pin $geometry($name)
        lassign [dict get $pins $name] drain_net gate_net source_net
        foreach {terminal net} [list source $source_net drain $drain_net] {
            set x [dict get $pin $terminal]
            if {$net eq $rail} {
                rect metal1 [expr {$x - 0.115}] [expr {$rail_top - 0.1}] \
                    [expr {$x + 0.115}] [expr {[dict get $pin bottom] + 0.05}]
                continue
            }
            set level [dict get $track_y $net]
            set via_y [expr {[dict get $pin top] - 0.16}]
            via12 $x $via_y 0.26
            rect metal2 [expr {$x - 0.1}] $via_y [expr {$x + 0.1}] $level
            via23 $x $level
            dict lappend track_x $row:$net $x
        }
        set x [dict get $pin gate]
        set pad [dict get $pin pad]
        set level [dict get $track_y $gate_net]
        if {[dict get $pin thin]} {
            rect metal1 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $level
            via12 $x $level
        } else {
            via12 $x $pad
            rect metal2 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $level
        }
        via23 $x $level
        dict lappend track_x $row:$gate_net $x
    }
}

# Pins of one net that sit side by side share one via2, because two cuts would be too close.
dict for {key spread} $track_x {
    lassign [split $key :] row net
    set level [dict get [lindex [lsearch -index 0 -inline $rows $row] 2] $net]
    set spread [lsort -real $spread]
    foreach left [lrange $spread 0 end-1] right [lrange $spread 1 end] {
        if {$right - $left < 0.6} {
            rect metal2 [expr {$left - 0.14}] [expr {$level - 0.185}] [expr {$right + 0.14}] [expr {$level + 0.185}]
            rect via2 [expr {$left - 0.14}] [expr {$level - 0.14}] [expr {$right + 0.14}] [expr {$level + 0.14}]
        }
    }
}

# Shared gate lines of the mirrors
foreach {net members} $gate_lines {
    set first $geometry([lindex $members 0])
    set last $geometry([lindex $members end])
    set pad [dict get $first pad]
    rect metal1 [dict get $first gate] [expr {$pad - 0.115}] [dict get $last gate] [expr {$pad + 0.115}]
}

# TRACKS AND LINKS
foreach entry $rows {
    lassign $entry row members track_y
    foreach {net level} $track_y {
        set spread [dict get $track_x $row:$net]
        if {[dict exists $link_x $net]} {
            lappend spread [dict get $link_x $net]
        }
        set left [expr {[tcl::mathfunc::min {*}$spread] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$spread] + 0.2}]
        set home [expr {[dict exists $port_tracks $net] && [dict get $port_tracks $net] eq $row}]
        if {$home && $net in $full_width} {
            set left 0
            set right $cell_width
        }
        rect metal3 $left [expr {$level - $track_height/2}] $right [expr {$level + $track_height/2}]
        if {$home} {
            set label_at($net) [list [expr {($left + $right)/2}] $level metal3]
        }
    }
}

dict for {net x} $link_x {
    set levels {}
    foreach end [dict get $link_ends $net] {
        set level [lindex $end end]
        lappend levels $level
        if {[lindex $end 0] eq "rail"} {
            via12 $x $level
            via23 $x $level
            centred metal3 $x $level 0.5 0.5
        }
        via34 $x $level
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal4 [expr {$x - 0.165}] [expr {$low - 0.165}] [expr {$x + 0.165}] [expr {$high + 0.165}]
}

# PORTS
foreach entry $rails {
    lassign $entry net tap bottom top
    set label_at($net) [list [expr {$cell_width/2}] [expr {$top - 0.08}] metal1]
}
set index 1
foreach net $port_order {
    lassign $label_at($net) x y layer
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
box values 0 0 [internal $cell_width] [internal $cell_top]
puts "ls_chan: [format %.2f $cell_width] x [format %.2f $cell_top] um"
file mkdir build/layout
gds write build/layout/ls_chan.gds
quit -noprompt
