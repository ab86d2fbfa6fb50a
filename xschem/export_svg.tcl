lassign [xschem get bbox] x1 y1 x2 y2

# xschem leaves free texts out of its bounding box, so their extent is estimated from the file.
set file [open [xschem get schname]]
foreach line [split [read $file] \n] {
    if {[regexp {^T \{([^\}]*)\} (\S+) (\S+) 0 0 (\S+)} $line -> text x y size]} {
        set x1 [expr {min($x1, $x)}]
        set y1 [expr {min($y1, $y)}]
        set x2 [expr {max($x2, $x + 30.0 * $size * [string length $text])}]
        set y2 [expr {max($y2, $y + 50.0 * $size)}]
    }
}
close $file

# PAGE
set margin 30
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
# 0.8 pixel a unit keeps the kit's device texts legible, within 1000 to 1600 pixels of width
set width [expr {round(min(1600, max(1000, 0.8 * ($x2 - $x1))))}]
set scale [expr {$width / ($x2 - $x1)}]
set height [expr {round($scale * ($y2 - $y1))}]
xschem print svg $svg_file $width $height $x1 $y1 $x2 $y2
