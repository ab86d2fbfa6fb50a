# Boxes, via stacks and tap strips in um on a 5 nm grid, for the layout scripts of this directory.
set grid 200                 ;# internal units per um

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

proc centred {layer x y width {height {}}} {
    if {$height eq ""} {
        set height $width
    }
    rect $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# VIAS
# Sizes are Magic's contact sizes, with the metal ends stretched where the rules ask.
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

# Substrate or well tap along a rail centred at middle, from left to right
proc tap_strip {diffusion left right middle} {
    rect $diffusion $left [expr {$middle - 0.205}] $right [expr {$middle + 0.205}]
    rect ${diffusion}cont [expr {$left + 0.13}] [expr {$middle - 0.085}] \
        [expr {$right - 0.13}] [expr {$middle + 0.085}]
    rect locali [expr {$left + 0.05}] [expr {$middle - 0.085}] \
        [expr {$right - 0.05}] [expr {$middle + 0.085}]
    rect viali [expr {$left + 0.2}] [expr {$middle - 0.085}] \
        [expr {$right - 0.2}] [expr {$middle + 0.085}]
}
