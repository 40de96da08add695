proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# one generated cell for each device, placed by the centre of its fixed outline
proc device {generator changes} {
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $changes {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$parameters
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    set ::size($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    return $cell
}

proc place {cell x y {turned 0}} {
    lassign $::size($cell) width height
    if {$turned} {
        lassign [list $height $width] width height
    }
    set x1 [um [expr {$x - $width / 2.0}]]
    set y1 [um [expr {$y - $height / 2.0}]]
    box values $x1 $y1 $x1 $y1
    if {$turned} {
        getcell $cell 90
    } else {
        getcell $cell
    }
}
