# painting helpers shared by the block layouts: rectangles, contact stacks and kit devices

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# contacts from layer lo up to layer hi (0 li, 1 to 4 metal1 to metal4)
proc stack {x y lo hi} {
    set metals {locali metal1 metal2 metal3 metal4}
    set pads {0.4 0.6 0.6 0.7 0.7}
    set vias {mcon via1 via2 via3}
    set cuts {0.17 0.3 0.3 0.34}
    for {set k $lo} {$k <= $hi} {incr k} {
        square [lindex $metals $k] $x $y [lindex $pads $k]
        if {$k < $hi} { square [lindex $vias $k] $x $y [lindex $cuts $k] }
    }
}

# a kit device drawn once per parameter set as a subcell of the top cell
proc device_cell {top generator params} {
    set name ${top}_[string map {. p} [join [concat $generator [dict values $params]] _]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__${generator}_draw [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $params]
        load $top
    }
    return $name
}

# place a cell with its origin at (x, y); returns its bounding box in um
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# a port label on a metal rectangle
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
