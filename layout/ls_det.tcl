# DEVICES
# All thick-oxide g5v0d10v5. Columns: name, n or p, W and L in um, drain, gate, source.
set devices {
    MP1   p  0.42  20    PS1     VSSH    VDDH
    MP2   p  0.42  20    PS2     VSSH    PS1
    MP3   p  0.42  20    PS3     VSSH    PS2
    MP4   p  0.42  20    PS4     VSSH    PS3
    MP5   p  0.42  20    PS5     VSSH    PS4
    MP6   p  0.42  20    PS6     VSSH    PS5
    MP7   p  0.42  20    PS7     VSSH    PS6
    MP8   p  0.42  20    PS8     VSSH    PS7
    MP9   p  0.42  20    PS9     VSSH    PS8
    MP10  p  0.42  20    PS10    VSSH    PS9
    MP11  p  0.42  20    PS11    VSSH    PS10
    MP12  p  0.42  20    PS12    VSSH    PS11
    MP13  p  0.42  20    PS13    VSSH    PS12
    MP14  p  0.42  20    PS14    VSSH    PS13
    MP15  p  0.42  20    PS15    VSSH    PS14
    MP16  p  0.42  20    PS16    VSSH    PS15
    MP17  p  0.42  20    D       VSSH    PS16
    MN1   n  2.55  11.2  D       VDDL    NS1
    MN2   n  2.55  11.2  NS1     VDDL    NS2
    MN3   n  2.55  11.2  NS2     VDDL    NS3
    MN4   n  2.55  11.2  NS3     VDDL    NS4
    MN5   n  0.6   4     NS4     VDDL    VSSH
    MN6   n  0.42  1     NS4     VALID   VSSH
    MP18  p  0.42  1     Y       D       NT
    MP19  p  0.42  1     S       D       Y
    MN7   n  0.42  14    S       D       X
    MN8   n  0.42  14    X       D       VSSH
    MP21  p  1     0.5   VALIDB  S       NB
    MN10  n  0.42  0.5   VALIDB  S       VSSH
    MP22  p  1     0.5   VALID   VALIDB  NR
    MN11  n  0.42  8     VALID   VALIDB  VSSH
    MP23  p  1     0.5   YL      VALIDB  VDDL
    MN12  n  0.42  0.5   VALIDL  VALIDB  VSSL
    MN13  n  0.42  0.5   VALIDL  VALID   YL
    MP24  p  0.42  20    T1      VSSH    VDDH
    MP25  p  0.42  20    T2      VSSH    T1
    MP26  p  0.42  20    NT      VSSH    T2
    MP27  p  0.42  20    B1      VSSH    VDDH
    MP28  p  0.42  20    B2      VSSH    B1
    MP29  p  0.42  20    B3      VSSH    B2
    MP30  p  0.42  20    B4      VSSH    B3
    MP31  p  0.42  20    NB      VSSH    B4
    MP32  p  0.42  20    R1      VSSH    VDDH
    MP33  p  0.42  20    R2      VSSH    R1
    MP34  p  0.42  20    R3      VSSH    R2
    MP35  p  0.42  20    R4      VSSH    R3
    MP36  p  0.42  20    NR      VSSH    R4
    MN14  n  2.55  20    VSSH    NR      VSSH
    MP37  p  4     1     C1      C1      VDDH
    MP38  p  4     1     PG      PG      C1
    MP39  p  0.42  4     PG      PGB     VDDH
    MP40  p  1.2   0.5   PGB     PG      VDDH
    MP41  p  0.42  1     D       PG      VDDH
    MN15  n  0.42  20    PG      PGB     VSSH
    MN16  n  2.5   0.5   PGB     PG      VSSH
    MN17  n  2.55  8     VSSH    PG      VSSH
    MN18  n  2     0.5   PG      VSSH    VSSH
    MN19  n  1     0.5   VALID   PGB     VSSH
    MP42  p  0.42  1     HOLD    VALID   VDDL
    MN20  n  0.42  20    HOLD    VALID   VSSH
    MN21  n  1     0.5   VALIDL  HOLD    VSSL
    MN24  n  1     0.5   VALIDL  NH      VSSL
    MN25  n  2     1     VALIDL  VSSL    VSSL
    MP43  p  1.5   0.5   NH      VDDH    VDDL
    MN22  n  1     0.5   VALID   NH      VSSH
    MN23  n  0.42  1     NH      VDDH    VSSH
    MN26  n  0.42  0.5   PG      NH      VSSH
    MP44  p  4     4.4   VDDH    D       VDDH
}

# FLOORPLAN
# From the bottom up. A row lists its devices from the left and then the tracks of the routing
# channel above it. A stack lists columns of series devices, which snake up and down with
# alternate columns. NMOS bodies are the substrate and PMOS bodies the well of the rail below.
# MN1 to MN5 share one row and one orientation, because the trip and its mismatch rest on
# their matching. D is the high-impedance threshold node, so its tracks and link lie beside
# quiet nets to keep VALID and S from coupling into it. MN14, the gate capacitor on NR, ends the
# threshold row, where its source and drain sit on the VSSH rail.
set floorplan {
    rail  VSSH ptap
    row   threshold {MN6 MN5 MN4 MN3 MN2 MN1 MN14} {D VDDL NS4 VALID NR}
    rail  VSSH ptap
    row   schmitt_n {MN8 MN7 MN10 MN11 MN12 MN13 MN25 MN21 MN24 MN20 MN22 MN23 MN26 MN19 MN16 MN15 MN18 MN17}
          {PG VSSH PGB VDDH NH HOLD X S VALIDB YL VALID VALIDL VSSL D}
    rail  VDDL ntap
    row   buffer_l {MP23 MP42 MP43} {VALIDB YL HOLD VALID NH VDDH}
    rail  VDDH ntap
    row   schmitt_p {MP18 MP19 MP21 MP22 MP37 MP38 MP39 MP40 MP41 MP44} {PG C1 PGB Y S NT NB NR VALIDB VALID D}
    rail  VDDH ntap
    stack bias {{MP1 MP2 MP3 MP4 MP5 MP6 MP7 MP8 MP9} {MP10 MP11 MP12 MP13 MP14 MP15 MP16 MP17}
          {MP24 MP25 MP26} {MP27 MP28 MP29 MP30 MP31} {MP32 MP33 MP34 MP35 MP36}} {D VSSH NT NB NR}
}

set port_order {VALID VALIDL VDDL VSSL VDDH VSSH}
set track_ports {VALID VALIDL VSSL}   ;# labelled on the last channel's track that holds them

# RULES
set side 1.0              ;# wells stop here, half of the 2.0 um HV n-well spacing
set well_spacing 2.0
set rail_width 0.6
set diff_clearance 0.6    ;# rail to the diffusion of its row
set gap 0.35              ;# between device outlines in a row
set stack_gap 0.2         ;# between devices of a stack column
set margin 0.45           ;# device tops to the first track, last track to the next rail
set pitch 0.7
set link_pitch 0.8
set strip 0.23            ;# source and drain metal1 of the kit devices

# GEOMETRY
source layout/geometry.tcl

# DEVICE PLACEMENT
# Gate contacts of long devices cover 40 % of the gate, so that the stack's straps can pass
# the ends of the gate pads.
proc place {name x base {flipped 0}} {
    global device grid strip
    lassign $device($name) polarity width length
    set coverage [expr {$length > 4 ? 40 : 100}]
    box values [internal $x] 0 [internal $x] 0
    magic::gencell sky130::sky130_fd_pr__${polarity}fet_g5v0d10v5 $name w $width l $length \
        nf 1 m 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate $coverage full_metal 1

    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] frame_left frame_bottom frame_right frame_top
    select area metal1
    lassign [select bbox] metal_left metal_bottom metal_right metal_top
    select clear
    load ls_det

    set lift [internal [expr {$base - double($metal_bottom - $frame_bottom) / $grid}]]
    select cell $name
    move up ${lift}i
    if {$flipped} {
        sideways
    }
    select clear

    set dx [expr {[internal $x] - $frame_left}]
    set dy [expr {$lift - $frame_bottom}]
    set left [expr {double($metal_left + $dx) / $grid + $strip/2}]
    set right [expr {double($metal_right + $dx) / $grid - $strip/2}]
    set source [expr {$flipped ? $right : $left}]
    set drain [expr {$flipped ? $left : $right}]
    return [dict create source $source drain $drain \
        gate [expr {($left + $right) / 2}] \
        bottom $base top [expr {$base + $width}] \
        pad [expr {double($metal_top + $dy) / $grid - $strip/2}] \
        right [expr {$x + double($frame_right - $frame_left) / $grid}] \
        bottom_edge [expr {double($lift) / $grid}] \
        top_edge [expr {double($lift + $frame_top - $frame_bottom) / $grid}]]
}

proc terminal {name which} {
    global device
    lassign $device($name) - - - drain gate source
    return [set $which]
}

# Metal1 joining two terminals of one net, level in a row and upright in a stack column
proc strap {x1 x2 y1 y2} {
    global strip
    rect metal1 [expr {min($x1, $x2) - $strip/2}] $y1 [expr {max($x1, $x2) + $strip/2}] $y2
}

# DRAWING
load ls_det
snap internal

foreach {name polarity width length drain gate source} $devices {
    set device($name) [list $polarity $width $length $drain $gate $source]
}

# FLOORPLAN ENTRIES
set entries {}
set index 0
while {$index < [llength $floorplan]} {
    set kind [lindex $floorplan $index]
    set count [expr {$kind eq "rail" ? 3 : 4}]
    lappend entries [lrange $floorplan $index [expr {$index + $count - 1}]]
    incr index $count
}

# Nets in more than one channel or on more than one rail get a metal4 link at the left.
set reach {}
foreach entry $entries {
    if {[lindex $entry 0] eq "rail"} {
        dict lappend reach [lindex $entry 1] rail
    } else {
        foreach net [lindex $entry 3] {
            dict lappend reach $net [lindex $entry 1]
        }
    }
}
set link_x {}
set link_left 1.4
dict for {net places} $reach {
    if {[llength $places] > 1} {
        dict set link_x $net [expr {$link_left + [dict size $link_x] * $link_pitch}]
    }
}
set row_left [expr {$link_left + [dict size $link_x] * $link_pitch + 0.6}]

# PLACEMENT
set y 0.0
set rails {}
set channels {}
set wells {}
set open_well {}
set well_top -100.0
set cell_right 0.0
foreach entry $entries {
    lassign $entry kind net
    if {$kind eq "rail"} {
        set tap [lindex $entry 2]
        set bottom [expr {$y + 0.2}]
        if {$tap eq "ptap"} {
            set open_well {}
        } elseif {$net ne $open_well} {
            set bottom [expr {max($bottom, $well_top + $well_spacing + 0.25)}]
            lappend wells [list $net [expr {$bottom - 0.25}] 0]
            set open_well $net
        }
        lappend rails [list $net $tap $bottom [expr {$bottom + $rail_width}]]
        set y [expr {$bottom + $rail_width}]
        continue
    }

    lassign $entry kind row members tracks
    lassign [lindex $rails end] rail - - rail_top
    set base [expr {$rail_top + $diff_clearance}]
    set top $base
    set drawn {}
    set tied {}
    set strapped {}
    if {$kind eq "row"} {
        set x $row_left
        set previous {}
        foreach name $members {
            set pin($name) [place $name $x $base]
            set x [expr {[dict get $pin($name) right] + $gap}]
            set top [expr {max($top, [dict get $pin($name) top_edge])}]
            if {$previous ne "" && [terminal $previous drain] eq [terminal $name source]} {
                set overlap [expr {min([dict get $pin($previous) top], [dict get $pin($name) top])}]
                strap [dict get $pin($previous) drain] [dict get $pin($name) source] $base $overlap
                lappend tied $name.source
                lappend strapped $previous.drain
            }
            set previous $name
            lappend drawn $name 0
        }
        set cell_right [expr {max($cell_right, $x - $gap)}]
    } else {
        # Each column runs against the one before it when the chain carries on, so the joint
        # between columns is a level strap at the column ends.
        set x $row_left
        set level 0
        set step 1
        set height 0
        set previous {}
        foreach column $members {
            set continued [expr {$previous ne "" && [terminal $previous drain] eq [terminal [lindex $column 0] source]}]
            if {$continued} {
                set step [expr {-$step}]
                set flipped 0
            } else {
                set level 0
                set step 1
                # An odd column starts with its source on the left, so its last drain faces the next column.
                set flipped [expr {[llength $column] % 2 == 0}]
            }
            set first 1
            foreach name $column {
                if {!$first} {
                    incr level $step
                }
                set pin($name) [place $name $x [expr {$base + $level * $height}] $flipped]
                if {$level == 0} {
                    set height [expr {[dict get $pin($name) top_edge] - [dict get $pin($name) bottom_edge] + $stack_gap}]
                }
                set top [expr {max($top, [dict get $pin($name) top_edge])}]
                if {$previous ne ""} {
                    set from [dict get $pin($previous) drain]
                    set to [dict get $pin($name) source]
                    if {$first && $continued} {
                        strap $from $to [dict get $pin($name) bottom] [dict get $pin($name) top]
                    } elseif {!$first} {
                        set low [expr {min([dict get $pin($previous) top], [dict get $pin($name) top]) - 0.1}]
                        set high [expr {max([dict get $pin($previous) bottom], [dict get $pin($name) bottom]) + 0.1}]
                        strap $to $to $low $high
                    }
                    if {!$first || $continued} {
                        lappend tied $name.source
                        lappend strapped $previous.drain
                    }
                }
                set flipped [expr {!$flipped}]
                set first 0
                set previous $name
                lappend drawn $name $level
            }
            # Gate line through the pads, picked up at the top device
            set pads [lmap name $column {dict get $pin($name) pad}]
            set gate_x [dict get $pin([lindex $column 0]) gate]
            rect metal1 [expr {$gate_x - $strip/2}] [expr {[tcl::mathfunc::min {*}$pads] - $strip/2}] \
                [expr {$gate_x + $strip/2}] [expr {[tcl::mathfunc::max {*}$pads] + $strip/2}]
            foreach name $column {
                if {[dict get $pin($name) pad] < [tcl::mathfunc::max {*}$pads]} {
                    lappend tied $name.gate
                }
            }
            set x [expr {[dict get $pin([lindex $column 0]) right] + $gap}]
        }
        set cell_right [expr {max($cell_right, $x - $gap)}]
    }

    set levels {}
    set track_y [expr {$top + $margin}]
    foreach net $tracks {
        dict set levels $net $track_y
        set track_y [expr {$track_y + $pitch}]
    }
    lappend channels [list $row $drawn $tied $strapped $levels $rail $rail_top]
    set y [expr {$track_y - $pitch + $margin}]
    if {$open_well ne ""} {
        set well_top [expr {$top + 0.35}]
        lset wells end 2 $well_top
    }
}
set cell_top $y
set cell_width [expr {$cell_right + 1.6}]

# RAILS AND TAPS
foreach rail $rails {
    lassign $rail net tap bottom top
    set middle [expr {($bottom + $top) / 2}]
    rect metal1 0 $bottom $cell_width $top
    set inset [expr {$tap eq "ntap" ? $side + 0.4 : 0.3}]
    set diffusion [expr {$tap eq "ntap" ? "mvnsubdiff" : "mvpsubdiff"}]
    tap_strip $diffusion $inset [expr {$cell_width - $inset}] $middle
}

# N-WELLS
foreach well $wells {
    lassign $well net bottom top
    rect nwell $side $bottom [expr {$cell_width - $side}] $top
}

# DEVICE WIRING
# Terminals on the row's rail drop to it in metal1, the rest rise in metal2 to their track.
set spread {}
foreach channel $channels {
    lassign $channel row drawn tied strapped levels rail rail_top
    foreach {name level} $drawn {
        foreach which {source drain gate} {
            set net [terminal $name $which]
            if {"$name.$which" in $tied || ("$name.$which" in $strapped && ![dict exists $levels $net])} {
                continue
            }
            set x [dict get $pin($name) $which]
            if {$which ne "gate" && $net eq $rail && $level == 0} {
                rect metal1 [expr {$x - $strip/2}] [expr {$rail_top - 0.1}] \
                    [expr {$x + $strip/2}] [expr {[dict get $pin($name) bottom] + 0.05}]
                continue
            }
            if {![dict exists $levels $net]} {
                error "$name: $which on $net has no track in $row"
            }
            set to [dict get $levels $net]
            if {$which eq "gate"} {
                set from [dict get $pin($name) pad]
            } else {
                set from [expr {[dict get $pin($name) top] - 0.16}]
            }
            via12 $x $from 0.26
            rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
            via23 $x $to
            dict lappend spread $row:$net $x
        }
    }
}

# TRACKS
foreach channel $channels {
    foreach net [dict keys [lindex $channel 4]] {
        set home($net) [lindex $channel 0]
    }
}
foreach channel $channels {
    lassign $channel row drawn tied strapped levels
    dict for {net level} $levels {
        set xs [dict get $spread $row:$net]
        if {[dict exists $link_x $net]} {
            lappend xs [dict get $link_x $net]
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $left + 0.7)}]
        if {$net in $track_ports && $home($net) eq $row} {
            set label($net) [list [expr {$right - 0.2}] $level metal3]
        }
        rect metal3 $left [expr {$level - 0.19}] $right [expr {$level + 0.19}]
    }
}

# LINKS
dict for {net x} $link_x {
    set ends {}
    foreach channel $channels {
        set levels [lindex $channel 4]
        if {[dict exists $levels $net]} {
            lappend ends [dict get $levels $net]
        }
    }
    foreach rail $rails {
        lassign $rail name - bottom top
        if {$name eq $net} {
            set middle [expr {($bottom + $top) / 2}]
            via12 $x $middle 0.26
            via23 $x $middle
            centred metal3 $x $middle 0.5
            lappend ends $middle
        }
    }
    foreach level $ends {
        via34 $x $level
    }
    rect metal4 [expr {$x - 0.165}] [expr {[tcl::mathfunc::min {*}$ends] - 0.165}] \
        [expr {$x + 0.165}] [expr {[tcl::mathfunc::max {*}$ends] + 0.165}]
}

# PORTS
foreach rail $rails {
    lassign $rail net - bottom top
    if {![info exists label($net)]} {
        set label($net) [list [expr {$cell_width / 2}] [expr {$top - 0.08}] metal1]
    }
}
foreach net $port_order {
    lassign $label($net) x y layer
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    port make [expr {[lsearch $port_order $net] + 1}]
}

# OUTPUT
box values 0 0 [internal $cell_width] [internal $cell_top]
puts "ls_det: [format %.2f $cell_width] x [format %.2f $cell_top] um"
file mkdir build/layout
gds write build/layout/ls_det.gds
quit -noprompt
