drc off
units microns
snap internal
cellname rename (UNNAMED) interp_ring
load interp_ring

source layout/draw.tcl

# units
# every unit lies turned, its body along the row, with a met1 strip on each long side of its guard ring
set generator sky130_fd_pr__res_high_po_5p73
set unit_w 5.73
set outer_l 6.22
set inner_l 4.72
set outer [device $generator [list l $outer_l viagl 100 viagr 100]]
set inner [device $generator [list l $inner_l viagl 100 viagr 100]]

# grades by unit index: 4s and 4s + 3 lie beside a folder node
proc unit_cell {k} {
    if {$k % 4 == 0 || $k % 4 == 3} {
        return $::outer
    }
    return $::inner
}

proc unit_l {k} {
    if {[unit_cell $k] eq $::outer} {
        return $::outer_l
    }
    return $::inner_l
}

# geometry
# columns -2 and 17 hold only dummies. The tracks lie one guard ring apart, so that the rails of
# neighbouring tracks coincide. From the top they hold units 0 to 7, 8 to 15, 16 to 23 and 24 to 31,
# so that the ring winds inwards and only unit 31's line runs round the outside, crossing no join.
# Straps are 1 um wide: at the heads' full width they put about 4 fF more on every node.
set pitch 16.0
set ring_half [expr {[lindex $size($outer) 0] / 2.0}]
set rail_half 0.115
set head_half 1.0
set join_half 0.5
set jump_w 0.8
set pad_half 0.5
set x0 [expr {2 * $pitch + [lindex $size($outer) 1] / 2.0 + 1.5}]
set x_end [expr {$x0 + 17 * $pitch + [lindex $size($outer) 1] / 2.0 + 2.5}]
set track_pitch [expr {2 * $ring_half}]
set y(bottom_odd) [expr {$ring_half + 0.25}]
set y(bottom_even) [expr {$y(bottom_odd) + $track_pitch}]
set y(top_odd) [expr {$y(bottom_even) + $track_pitch}]
set y(top_even) [expr {$y(top_odd) + $track_pitch}]
set y_low [expr {$y(bottom_odd) - $ring_half - $rail_half}]
set y_high [expr {$y(top_even) + $ring_half + $rail_half}]

proc column {c} {
    return [expr {$::x0 + $c * $::pitch}]
}

# folded order: pair j sits in column 2j for j < 8 and in column 31 - 2j above that
proc pair_column {j} {
    if {$j < 8} {
        return [expr {2 * $j}]
    }
    return [expr {31 - 2 * $j}]
}

# node N(i) and unit i lie on one track
proc track {index} {
    set row [expr {$index < 16 ? "top" : "bottom"}]
    set parity [expr {$index % 16 < 8 ? "even" : "odd"}]
    return ${row}_$parity
}

# units 0 to 6 step right along the even track, 8 to 14 step left along the odd one. Unit 7 takes the
# even track's last place and unit 15 the odd track's first.
proc unit_column {k} {
    set i [expr {$k % 16}]
    if {$i < 8} {
        return [expr {2 * $i + 1}]
    }
    return [expr {30 - 2 * $i}]
}

proc head {k side} {
    return [expr {[column [unit_column $k]] + $side * ([unit_l $k] / 2.0 + 1.0)}]
}

# join on met1 along a track
proc strap {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - $::join_half}] [expr {max($x1, $x2)}] [expr {$y + $::join_half}]
}

proc pad {x y} {
    set x1 [expr {$x - $::jump_w / 2.0}]
    set x2 [expr {$x + $::jump_w / 2.0}]
    set y1 [expr {$y - $::pad_half}]
    set y2 [expr {$y + $::pad_half}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# met2 line across the tracks, from a turning unit's far head to its node
proc jump {x y1 y2} {
    pad $x $y1
    pad $x $y2
    rect metal2 [expr {$x - $::jump_w / 2.0}] [expr {min($y1, $y2) - $::pad_half}] [expr {$x + $::jump_w / 2.0}] [expr {max($y1, $y2) + $::pad_half}]
}

# units
for {set k 0} {$k < 32} {incr k} {
    set y_unit $y([track $k])
    place [unit_cell $k] [column [unit_column $k]] $y_unit 1
    foreach side {-1 1} {
        set c [expr {[unit_column $k] + $side}]
        if {$c >= 0 && $c <= 15} {
            strap [head $k $side] [column $c] $y_unit
        }
    }
}

# turning units
# units 7, 23 and 15 reach the next track down from their far head. Unit 31 climbs three tracks to N00
# on a line set 3 um out from its head, clear of unit 15's head and of N16's strap.
foreach k {7 23 15 31} side {1 1 -1 -1} reach {0 0 0 3.0} {
    set node [expr {($k + 1) % 32}]
    set x_head [head $k $side]
    set x_line [expr {$x_head + $side * $reach}]
    set y_unit $y([track $k])
    set y_node $y([track $node])
    if {$reach > 0} {
        rect metal1 [expr {min($x_head, $x_line)}] [expr {$y_unit - $pad_half}] [expr {max($x_head, $x_line)}] [expr {$y_unit + $pad_half}]
    }
    strap [column [pair_column [expr {$node % 16}]]] [expr {$x_line + $side * $jump_w / 2.0}] $y_node
    jump $x_line $y_unit $y_node
}

# dummies of the outer grade at both ends of every track, heads shorted to the rails
foreach track {top_even bottom_even top_odd bottom_odd} columns {{-1 17} {-1 17} {-2 16} {-2 16}} {
    foreach c $columns {
        set x [column $c]
        place $outer $x $y($track) 1
        foreach side {-1 1} {
            set x_head [expr {$x + $side * ($outer_l / 2.0 + 1.0)}]
            rect metal1 [expr {$x_head - $head_half}] [expr {$y($track) - $ring_half - $rail_half}] [expr {$x_head + $head_half}] [expr {$y($track) + $ring_half + $rail_half}]
        }
    }
}

# rails over the guard rings
foreach track {bottom_odd bottom_even top_odd top_even} {
    foreach side {-1 1} {
        set y_rail [expr {$y($track) + $side * $ring_half}]
        rect metal1 0 [expr {$y_rail - $rail_half}] $x_end [expr {$y_rail + $rail_half}]
    }
}
foreach x [list 0 [expr {$x_end - 1.0}]] {
    rect metal1 $x $y_low [expr {$x + 1.0}] $y_high
}

# ports, in the order of cells/interp_ring.spice
for {set n 0} {$n < 32} {incr n} {
    set x [column [pair_column [expr {$n % 16}]]]
    set y_node $y([track $n])
    pin N[format %02d $n] metal1 [expr {$x - 0.2}] [expr {$y_node - 0.2}] [expr {$x + 0.2}] [expr {$y_node + 0.2}]
}
pin VSS metal1 0 $y_low 1 $y_high

select top cell
gds write build/layout/interp_ring.gds
quit -noprompt
