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
    core_MN1  nfet_g5v0d10v5  1.5   0.5   1
    core_MN2  nfet_g5v0d10v5  1.5   0.5   1
    core_MN3  nfet_g5v0d10v5  0.42  0.5   1
    core_MN4  nfet_g5v0d10v5  0.42  0.5   1
    core_MN5  nfet_g5v0d10v5  0.8   0.5   1
    core_MN6  nfet_g5v0d10v5  0.6   0.5   1
    core_MN7  nfet_g5v0d10v5  1.6   0.5   1
    core_MN8  nfet_g5v0d10v5  0.42  1.0   1
    core_MP1  pfet_g5v0d10v5  1.2   0.5   1
    core_MP2A pfet_g5v0d10v5  1.8   0.5   1
    core_MP2B pfet_g5v0d10v5  1.8   0.5   1
    core_MP3  pfet_g5v0d10v5  0.42  0.5   1
    core_MP4  pfet_g5v0d10v5  0.9   0.5   1
    core_MP5  pfet_g5v0d10v5  0.42  0.5   1
    core_MP6  pfet_g5v0d10v5  0.42  0.5   1
    core_MP7A pfet_g5v0d10v5  0.7   0.5   1
    core_MP7B pfet_g5v0d10v5  0.7   0.5   1
    core_MP8  pfet_g5v0d10v5  0.42  0.5   1
    core_MP10 pfet_g5v0d10v5  0.42  3.0   1
    drv_MN1   nfet_g5v0d10v5  0.8   0.5   1
    drv_MN2   nfet_g5v0d10v5  1.6   0.5   1
    drv_MN3   nfet_g5v0d10v5  1.0   0.5   1
    drv_MP1   pfet_g5v0d10v5  0.6   0.5   1
    drv_MP2   pfet_g5v0d10v5  0.42  0.5   1
    drv_MP3   pfet_g5v0d10v5  2.0   0.5   1
}

# Dummies take the size of the device named after them.
set dummies {
    core_MD1 core_MP2A
    core_MD2 core_MP2B
    core_MD3 core_MP7A
}

# CONNECTIONS
# Left pin, gate, right pin. Netgen swaps source and drain freely, so each device is turned to
# put the net it shares with a neighbour on that side.
set pins {
    in_MP1    {VDDL IN AB}
    in_MP2    {AB EN VDDL}
    in_MP3    {VDDL AB A}
    in_MN1    {AB IN in_STACK}
    in_MN2    {in_STACK EN VSSL}
    in_MN3    {VSSL AB A}
    drv_MN3   {OUT NY VSSH}
    drv_MN2   {VSSH REL drv_STACK}
    drv_MN1   {drv_STACK Y NY}
    core_MN3  {VSSH Y QD}
    core_MN6  {VSSH Y QF}
    core_MN7  {QF AB QE}
    core_MN2  {Y QC VSSH}
    core_MN5  {VSSH A QC}
    core_MN1  {QA A QN}
    core_MN4  {QN QD VSSH}
    core_MN8  {QC QD VDDL}
    drv_MP3   {OUT NY VDDH}
    drv_MP2   {VDDH REL NY}
    drv_MP1   {NY Y VDDH}
    core_MP5  {VDDH Y QE}
    core_MP3  {VDDH Y QD}
    core_MP4  {Y QC QP}
    core_MP8  {QP QD VDDH}
    core_MP10 {VDDH VDDL QE}
    core_MD3  {VDDH VDDH VDDH}
    core_MP7A {VDDH QE QC}
    core_MP6  {VDDH QE QE}
    core_MP7B {VDDH QE QC}
    core_MD1  {VDDH VDDH VDDH}
    core_MP2A {VDDH QA QP}
    core_MP1  {VDDH QA QA}
    core_MP2B {VDDH QA QP}
    core_MD2  {VDDH VDDH VDDH}
}

# FLOORPLAN
# Each entry is a rail, a row, a channel or a gap in um. A row has its gates up and its routing
# channel above it. A face row is turned over with its gates down into the channel below it, so
# the thick NMOS and PMOS share one channel and the mirrors have one of their own. A number in a
# row is extra space in um. Tracks are listed from the bottom of the channel up, and nets grouped
# in braces share one track end to end. In the thin rows the gates rise in metal1 between the
# source and drain jumpers, so every gate track must lie beyond the tracks of its own device's
# source and drain.
set floorplan {
    rail VDDL tap ntap
    row  lv_p {8.4 in_MP1 in_MP2 in_MP3} {A EN AB IN}
    rail VSSL tap none
    row  lv_n {8.4 in_MN1 in_MN2 in_MN3} {A EN AB IN}
    rail VSSH tap mvptap
    row  hv_n {drv_MN3 drv_MN2 drv_MN1 core_MN3 core_MN6 core_MN7 core_MN2 core_MN5 core_MN1 core_MN4 core_MN8}
        {{NY AB QA} QC {Y A} {REL QE VDDL QP} {OUT QD}}
    face hv_p {drv_MP3 drv_MP2 drv_MP1 core_MP5 core_MP3 core_MP4 core_MP8}
    rail VDDH tap mvntap
    channel mirror {REL VDDL {QC QP} {QE QA}}
    face hv_m {core_MP10 core_MD3 core_MP7A core_MP6 core_MP7B core_MD1 core_MP2A core_MP1 core_MP2B core_MD2}
    rail VDDH tap mvntap
    gap 0.4
}

# MATCHED GROUPS
# MP1 against MP2A and MP2B: the 1:2 ratio sets the mirror current that the core's delay and
# energy rest on, so the three share one row, one orientation and one gate line.
# MP6 against MP7A and MP7B: the same 1:2 ratio sets the current that lifts QC on a falling
# edge, so they are drawn the same way.
set gate_lines {
    QA {core_MP1 core_MP2A core_MP2B}
    QE {core_MP6 core_MP7A core_MP7B}
}

# SHARED GATES
# Neighbours on one gate net share a metal1 line at pad height in the same way, so that Y and A
# rise once in each row instead of once at every gate. The first device of each line carries the
# riser, and for Y it is one whose source and drain do not rise beside it.
set shared_gates {
    {core_MN6 drv_MN1 core_MN3}
    {core_MN1 core_MN5}
    {core_MP5 drv_MP1 core_MP3}
    {core_MN4 core_MN8}
}
set lines [concat [dict values $gate_lines] $shared_gates]

# PORTS ON TRACKS
# EN and REL run across the whole cell in these channels, shared by abutted channels.
set port_tracks {IN lv_n EN lv_p REL mirror OUT hv_n}
set full_width {EN REL}

# A and AB climb at these pins, which keeps their tracks clear of Y's. The thin rows are pushed
# right to meet them there. QP climbs right of QC, which shares its track in the mirror
# channel, and VDDL climbs at MN8 to keep its NMOS channel track clear of QE and QP.
set link_at {A 13.58 AB 9.29 QP 13.46 VDDL 17.34}
set port_order {IN EN REL OUT VDDL VSSL VDDH VSSH}

# RULES
set edge_well 1.0            ;# half of the 2.0 um spacing of HV n-wells
set row_start 1.6
set device_gap 0.35
set rail_height 0.6
set rail_to_diff 0.6
set track_pitch 0.8
set track_height 0.38
set track_space 0.3
set track_length 0.7          ;# metal3 area 0.24 um2
set channel_margin 0.45
set link_space 0.4
set rail_link_x 0.5

# HELPERS
source layout/geometry.tcl

# Place one kit device with its lower left corner at (x, y) and return its pin geometry:
# left and right pin x, gate x, diffusion bottom and top, gate pad centre y and the bounding box.
# A device facing down has its gate contact below the diffusion.
proc place {name x y {facing up}} {
    global device
    lassign $device($name) type width length fingers
    set down [expr {$facing eq "down"}]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $length nf $fingers m 1 \
        guard 0 topc [expr {!$down}] botc $down viasrc 100 viadrn 100 viagate 100 full_metal 1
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
    if {$down} {
        set top [expr {[um $m1_top] + $dy}]
        set bottom [expr {$top - $width}]
        set pad [expr {[um $m1_bottom] + $dy + $strip/2}]
    } else {
        set bottom [expr {[um $m1_bottom] + $dy}]
        set top [expr {$bottom + $width}]
        set pad [expr {[um $m1_top] + $dy - $strip/2}]
    }
    return [dict create \
        left [expr {[um $m1_left] + $dx + $strip/2}] \
        right [expr {[um $m1_right] + $dx - $strip/2}] \
        gate [expr {([um $m1_left] + [um $m1_right])/2 + $dx}] \
        bottom $bottom top $top pad $pad facing $facing \
        outline [lmap value $outline {um $value}] \
        thin [string match *01v8 $type]]
}

# Heights of a channel's tracks from its first, one group of nets a track, and the channel's top
proc track_levels {level tracks} {
    global track_pitch channel_margin
    set track_y {}
    foreach group $tracks {
        foreach net $group {
            lappend track_y $net $level
        }
        set level [expr {$level + $track_pitch}]
    }
    return [list $track_y [expr {$level - $track_pitch + $channel_margin}]]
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
        channel {
            lassign [lrange $items $index+1 $index+2] row tracks
            lassign [track_levels [expr {$y + $channel_margin}] $tracks] track_y y
            lappend rows [list $row {} $track_y {} {} up $row]
            incr index 3
        }
        row - face {
            if {$kind eq "row"} {
                lassign [lrange $items $index+1 $index+3] row members tracks
                set facing up
                set channel $row
                set rail [lindex $rails end 0]
                incr index 4
            } else {
                lassign [lrange $items $index+1 $index+2] row members
                set facing down
                lassign [lindex $rows end] channel - track_y
                set rail [lindex $items $index+4]
                incr index 3
            }

            # The outline of a device is not centred on its diffusion, so each is placed once at
            # a trial height to measure it.
            set widest 0.0
            set reach 0.0
            foreach name $members {
                if {[string is double -strict $name]} {
                    continue
                }
                set trial($name) [place $name 0.0 0.0 $facing]
                select cell $name
                delete
                set widest [expr {max($widest, [lindex $device($name) 1])}]
                set reach [expr {max($reach, [dict get $trial($name) bottom] - \
                    [lindex [dict get $trial($name) outline] 1])}]
            }

            # Diffusions line up on the channel side, so the risers of small devices stay short
            # and the longer drops to the rail are in metal1 on the rail net.
            if {$facing eq "up"} {
                set rail_edge [lindex $rails end 3]
                set edge [expr {$rail_edge + $rail_to_diff + $widest}]
            } else {
                set edge [expr {$y + $reach}]
                set rail_edge [expr {$edge + $widest + $rail_to_diff}]
            }

            set x $row_start
            set top $edge
            set placed {}
            foreach name $members {
                if {[string is double -strict $name]} {
                    set x [expr {$x + $name}]
                    continue
                }
                if {$facing eq "up"} {
                    set lift [expr {$edge - [dict get $trial($name) top]}]
                } else {
                    set lift [expr {$edge - [dict get $trial($name) bottom]}]
                }
                set pin [place $name $x $lift $facing]
                set geometry($name) $pin
                lappend placed $name
                set x [expr {[lindex [dict get $pin outline] 2] + $device_gap}]
                set top [expr {max($top, [lindex [dict get $pin outline] 3])}]
            }
            set cell_right [expr {max($cell_right, $x - $device_gap)}]

            if {$facing eq "down"} {
                lappend rows [list $row $placed $track_y $rail $rail_edge $facing $channel]
                set y [expr {$rail_edge - 0.2}]
                continue
            }
            lassign [track_levels [expr {$top + $channel_margin}] $tracks] track_y y
            lappend rows [list $row $placed $track_y $rail $rail_edge $facing $channel]
        }
    }
}
set cell_top $y
set cell_width [expr {$cell_right + $row_start}]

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
    set prefix [expr {[string match mv* $tap] ? "mv" : ""}]
    set diffusion [expr {[string match *ntap $tap] ? "nsubdiff" : "psubdiff"}]
    tap_strip $prefix$diffusion $inset [expr {$cell_width - $inset}] $middle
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
set hv_p [row_outline hv_p]
rect nwell $edge_well [lindex $hv_p 1] \
    [expr {$cell_width - $edge_well}] [expr {[lindex [rail_bounds VDDH] end 1] + 0.25}]

# DEVICE WIRING
# Sources and drains on the row's own rail drop to it in metal1, and a dummy is covered in
# metal1 from its diffusion to its gate pad. Neighbours that share a net are strapped in metal1
# and rise once. On a gate line only the first device rises, the others hang on the line.
set risers {}
set track_x {}
foreach entry $rows {
    lassign $entry row members track_y rail rail_edge facing channel
    set strapped_left {}
    set strapped_right {}
    foreach left_name [lrange $members 0 end-1] right_name [lrange $members 1 end] {
        set net [lindex [dict get $pins $left_name] 2]
        if {$net eq $rail || $net ne [lindex [dict get $pins $right_name] 0]} {
            continue
        }
        set left_pin $geometry($left_name)
        set right_pin $geometry($right_name)
        rect metal1 [expr {[dict get $left_pin right] - 0.115}] \
            [expr {max([dict get $left_pin bottom], [dict get $right_pin bottom])}] \
            [expr {[dict get $right_pin left] + 0.115}] \
            [expr {min([dict get $left_pin top], [dict get $right_pin top])}]
        lappend strapped_left $right_name
        lappend strapped_right $left_name
    }

    foreach name $members {
        set pin $geometry($name)
        if {$facing eq "up"} {
            set near [expr {[dict get $pin top] - 0.16}]
            set far [dict get $pin bottom]
            set drop [expr {$rail_edge - 0.1}]
            set drop_end [expr {$far + 0.05}]
        } else {
            set near [expr {[dict get $pin bottom] + 0.16}]
            set far [dict get $pin top]
            set drop [expr {$rail_edge + 0.1}]
            set drop_end [expr {$far - 0.05}]
        }
        lassign [dict get $pins $name] left_net gate_net right_net
        if {$left_net eq $rail && $gate_net eq $rail && $right_net eq $rail} {
            rect metal1 [expr {[dict get $pin left] - 0.115}] $far \
                [expr {[dict get $pin right] + 0.115}] [dict get $pin pad]
        }
        foreach {terminal net} [list left $left_net right $right_net] {
            set x [dict get $pin $terminal]
            if {$net eq $rail} {
                rect metal1 [expr {$x - 0.115}] $drop [expr {$x + 0.115}] $drop_end
                continue
            }
            if {$terminal eq "left" && $name in $strapped_left} {
                continue
            }
            if {![dict exists $track_y $net]} {
                if {$terminal eq "right" && $name in $strapped_right} {
                    continue
                }
                error "$net at $name has no track in $row"
            }
            lappend risers [list $channel $net $x $near contact $row]
            dict lappend track_x $channel:$net $x
        }
        if {$gate_net eq $rail} {
            continue
        }
        set line_members {}
        foreach line $lines {
            if {$name in $line} {
                set line_members $line
            }
        }
        if {$name in $line_members && $name ne [lindex $line_members 0]} {
            continue
        }
        if {![dict exists $track_y $gate_net]} {
            error "$gate_net at $name has no track in $row"
        }
        set kind [expr {[dict get $pin thin] ? "thin" : "gate"}]
        lappend risers [list $channel $gate_net [dict get $pin gate] [dict get $pin pad] $kind $row]
        dict lappend track_x $channel:$gate_net [dict get $pin gate]
    }
}

# LINKS
# A net on more than one channel, or on a rail, climbs in metal4 where its tracks grow least,
# usually at one of its own pins. The longest links are placed first and the rest keep clear.
set link_ends {}
foreach entry $rows {
    lassign $entry row members track_y - - facing
    if {$facing eq "down"} {
        continue
    }
    foreach {net level} $track_y {
        dict lappend link_ends $net [list $row $level]
    }
}
foreach entry $rails {
    lassign $entry net tap bottom top
    if {[dict exists $link_ends $net] || [llength [rail_bounds $net]] > 1} {
        dict lappend link_ends $net [list rail [expr {($bottom + $top)/2}]]
    }
}

proc growth {net ends x} {
    global track_x
    set total 0.0
    foreach end $ends {
        set key [lindex $end 0]:$net
        if {[dict exists $track_x $key]} {
            set spread [dict get $track_x $key]
            set low [tcl::mathfunc::min {*}$spread]
            set high [tcl::mathfunc::max {*}$spread]
            set total [expr {$total + max(0.0, $low - $x, $x - $high)}]
        }
    }
    return $total
}

set order {}
dict for {net ends} $link_ends {
    if {[llength $ends] > 1} {
        set levels [lmap end $ends {lindex $end 1}]
        lappend order [list $net [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
    }
}
set link_x {}
set placed_links {}
set link_pitch [expr {0.33 + $link_space}]
foreach entry [lsort -decreasing -real -command {apply {{a b} {
        expr {[lindex $a 2] - [lindex $a 1] < [lindex $b 2] - [lindex $b 1] ? -1 : 1}}}} $order] {
    lassign $entry net low high
    set ends [dict get $link_ends $net]
    set candidates {}
    foreach end $ends {
        set key [lindex $end 0]:$net
        if {[dict exists $track_x $key]} {
            lappend candidates {*}[dict get $track_x $key]
        }
    }
    if {$candidates eq {}} {
        set candidates [list $rail_link_x]
    }
    set crowding {}
    foreach other $placed_links {
        lassign $other other_x other_low other_high
        if {$other_low <= $high + 0.5 && $low <= $other_high + 0.5} {
            lappend crowding $other_x
            lappend candidates [expr {$other_x - $link_pitch}] [expr {$other_x + $link_pitch}]
        }
    }
    if {[dict exists $link_at $net]} {
        set candidates [list [dict get $link_at $net]]
    }
    set best {}
    foreach x [lsort -real -unique $candidates] {
        if {$x < $rail_link_x || $x > $cell_width - $rail_link_x} {
            continue
        }
        set clear 1
        foreach other_x $crowding {
            if {abs($x - $other_x) < $link_pitch - 1e-6} {
                set clear 0
            }
        }
        if {!$clear} {
            continue
        }
        set cost [growth $net $ends $x]
        if {$best eq {} || $cost < [lindex $best 1] - 1e-6} {
            set best [list $x $cost]
        }
    }
    if {$best eq {}} {
        error "no room for the link of $net"
    }
    lappend placed_links [list [lindex $best 0] $low $high]
    dict set link_x $net [lindex $best 0]
}

# RISERS
# Risers from the two rows of one channel pass each other in metal2 and must keep apart.
foreach riser $risers {
    lassign $riser channel net x from kind row
    set level [dict get [lindex [lsearch -index 0 -inline $rows $channel] 2] $net]
    foreach other $risers {
        lassign $other other_channel other_net other_x other_from - other_row
        if {$other_channel ne $channel || $other_row eq $row || $other_net eq $net || \
                abs($other_x - $x) >= 0.45} {
            continue
        }
        set other_level [dict get [lindex [lsearch -index 0 -inline $rows $channel] 2] $other_net]
        if {min($from, $level) < max($other_from, $other_level) + 0.4 && \
                min($other_from, $other_level) < max($from, $level) + 0.4} {
            error "risers of $net ($row) and $other_net ($other_row) cross at [format %.2f $x]"
        }
    }
}
foreach riser $risers {
    lassign $riser row net x from kind
    set level [dict get [lindex [lsearch -index 0 -inline $rows $row] 2] $net]
    switch $kind {
        contact {
            via12 $x $from 0.26
            rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $level
        }
        thin {
            rect metal1 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $level
            via12 $x $level
        }
        gate {
            via12 $x $from
            rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $level
        }
    }
    via23 $x $level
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

# Gate lines
foreach members $lines {
    foreach name $members {
        if {[lindex [dict get $pins $name] 1] ne [lindex [dict get $pins [lindex $members 0]] 1]} {
            error "$name is on a gate line of another net"
        }
    }
    foreach entry $rows {
        set devices [lsearch -all -inline -not -regexp [lindex $entry 1] {^[0-9.]+$}]
        set found [lsort -integer [lmap name $members {lsearch $devices $name}]]
        if {[lindex $found 0] >= 0 && [lindex $found end] - [lindex $found 0] != [llength $members] - 1} {
            error "gate line of [lindex $members 0] passes over another device"
        }
    }
    set gates [lmap name $members {dict get $geometry($name) gate}]
    set pad [dict get $geometry([lindex $members 0]) pad]
    rect metal1 [tcl::mathfunc::min {*}$gates] [expr {$pad - 0.115}] \
        [tcl::mathfunc::max {*}$gates] [expr {$pad + 0.115}]
}

# TRACKS
# Nets that share a track must keep metal3 spacing end to end.
foreach entry $rows {
    lassign $entry row members track_y - - facing
    if {$facing eq "down"} {
        continue
    }
    set spans {}
    foreach {net level} $track_y {
        set spread {}
        if {[dict exists $track_x $row:$net]} {
            set spread [dict get $track_x $row:$net]
        }
        if {[dict exists $link_x $net]} {
            lappend spread [dict get $link_x $net]
        }
        if {$spread eq {}} {
            error "$net has a track in $row but nothing on it"
        }
        set left [expr {[tcl::mathfunc::min {*}$spread] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$spread] + 0.2}]
        if {$right - $left < $track_length} {
            set middle [expr {($left + $right)/2}]
            set left [expr {$middle - $track_length/2}]
            set right [expr {$middle + $track_length/2}]
        }
        set home [expr {[dict exists $port_tracks $net] && [dict get $port_tracks $net] eq $row}]
        if {$home && $net in $full_width} {
            set left 0
            set right $cell_width
        }
        rect metal3 $left [expr {$level - $track_height/2}] $right [expr {$level + $track_height/2}]
        if {$home} {
            set label_at($net) [list [expr {($left + $right)/2}] $level metal3]
        }
        foreach {other other_level other_left other_right} $spans {
            if {abs($level - $other_level) < 1e-6 && $left < $other_right + $track_space && \
                    $other_left < $right + $track_space} {
                error "$net and $other overlap on one track in $row ([format %.2f $left] to [format %.2f $right], [format %.2f $other_left] to [format %.2f $other_right])"
            }
        }
        lappend spans $net $level $left $right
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
foreach net [lsort [dict keys $link_x]] {
    puts "link $net at [format %.2f [dict get $link_x $net]]"
}
file mkdir build/layout
gds write build/layout/ls_chan.gds
quit -noprompt
