# Drawing helpers that every layout script sources. A script that draws one half and then its mirror
# image sets flip to -1 for the second half, and rect negates x while it is.
set flip 1

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    global flip
    set x1 [grid [expr {$flip * $x1}]]; set x2 [grid [expr {$flip * $x2}]]
    set y1 [grid $y1]; set y2 [grid $y2]
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# orient is 0, h (mirrored left to right), v (upside down) or 180; while flip is -1 the cell takes the
# mirror of it
proc place {cell x y {orient 0}} {
    global flip
    if {$flip < 0} { set orient [dict get {0 h h 0 v 180 180 v} $orient] }
    set x [grid [expr {$flip * $x}]]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# m2 track at y from x1 to x2
proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
