# ------------------------------------------------------------------
# draw.tcl  drawing procedures shared by the leaf layout scripts
# ------------------------------------------------------------------
# Coordinates in um, snapped to the 5 nm grid.

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li to m1 (mcon): 0.06 of m1 around the cut
proc via0 {x y} {
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

# m1 to m2: m1 runs along the stripe (y), m2 along the bus (x)
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# m2 to m3
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

# m3 to m4
proc via3 {x y} {
    square m3 $x $y 0.44
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

# guard ring bar to an m2 bus: li, m1 and m2 stacked
proc ringtap {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    via1 $x $y
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient == ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc device {gen args} {
    return [magic::gencell_makecell sky130::$gen {*}$args]
}

# port label on metal
proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# port label that Magic also marks as a port
proc portpin {name layer x y} {
    pin $name $layer $x $y
    port make
}

# one unit of a matched group in a cell of its own, NAME; with tie, a dummy whose gate,
# drain and source meet its guard ring; with pad, short gate pads lengthened to the m1
# minimum area
proc matchedunit {name dev {tie {}} {pad {}}} {
    load $name
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
    if {$pad != {}} {
        lassign $pad px py
        rect m1 -$px [expr {$py - 0.23}] $px [expr {$py + 0.12}]
        rect m1 -$px [expr {-$py - 0.12}] $px [expr {-$py + 0.23}]
    }
    if {$tie != {}} {
        lassign $tie sx stop pad ring
        rect m1 [expr {-$sx - 0.115}] [expr {$stop - 0.2}] [expr {$sx + 0.115}] $pad
        rect m1 -0.2 [expr {$pad - 0.2}] 0.2 [expr {$ring + 0.15}]
        square mcon 0 $ring 0.17
    }
}
