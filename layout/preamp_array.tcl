drc off
units microns
snap internal
cellname rename (UNNAMED) preamp_array
load preamp_array

source layout/draw.tcl

# devices
# one finger each, with the drain on the right strip, which Magic extracts as the drain. Fingers
# extracted the other way round made every .dc point of the array take hundreds of Newton iterations.
set nfet sky130_fd_pr__nfet_01v8
set pair_w 16
set tail_w 7.5
set pair [device $nfet [list w $pair_w l 1 nf 1 botc 0 viagb 100]]
set pair_dummy [device $nfet [list w $pair_w l 1 nf 1 topc 0 viagb 100]]
set tail [device $nfet [list w $tail_w l 1 nf 1 botc 0 viagb 100]]
set tail_dummy [device $nfet [list w $tail_w l 1 nf 1 topc 0 viagb 100]]
set load [device sky130_fd_pr__res_high_po_2p85 {l 34.12 nx 2}]
set average [device sky130_fd_pr__res_high_po_1p41 {l 34.12 nx 2}]
set closure [device sky130_fd_pr__res_high_po_1p41 {l 32.81 nx 2}]

# resistor heads, from the centre of a turned cell
set load_head [expr {34.12 / 2 + 1.0}]
set load_strip 1.665
set average_head [expr {34.12 / 2 + 1.0}]
set closure_head [expr {32.81 / 2 + 1.0}]
set thin_strip 0.945

# the loads abut, so their outline sets the pitch
set pitch [lindex $size($load) 1]
set x0 [expr {$pitch + 0.5}]
set strip 0.645
set column [lindex $size($pair) 0]
set xr [expr {$x0 + 16 * $pitch + 24.5}]

set y_vss 2.0
set y_closure 5.215
set y_tap 21.0
set y_tail 29.13
set y_nb 35.8
set y_pair 46.13
set y_vinn 56.0
set y_vinp 56.8
set y_refn 57.6
set y_refp 58.4
set y_average 62.215
set y_load 68.655
set y_vdd 73.5
set y_top 75.5

set y_outn [expr {$y_pair + 5.6}]
set y_outp [expr {$y_pair + 2.8}]
set y_ta [expr {$y_pair - 2.8}]
set y_tb [expr {$y_pair - 5.6}]
set y_tail_ta [expr {$y_tail + 2.0}]
set y_tail_tb [expr {$y_tail - 2.0}]
set y_pair_ring [expr {$y_pair - [lindex $size($pair) 1] / 2.0}]
set y_tail_ring [expr {$y_tail - [lindex $size($tail) 1] / 2.0}]

# columns of the verticals in each slot, on the boundaries between devices
set x_outp [expr {-$column}]
set x_outn $column
set x_ta [expr {-2 * $column}]
set x_tb [expr {2 * $column}]
set x_refp [expr {-3 * $column}]
set x_refn [expr {3 * $column}]

proc slot {s} {
    return [expr {$::x0 + $s * $::pitch}]
}

# each tap T(2k) has its own track, and T16 only joins the two references of the middle preamp
proc tap_track {k} {
    if {$k == 8} {
        set index 16
    } elseif {$k < 8} {
        set index [expr {2 * $k}]
    } else {
        set index [expr {2 * (16 - $k) + 1}]
    }
    return [expr {$::y_tap - 0.8 * $index}]
}

# a via onto a track, remembered so that the track can span its vias
proc land {track x} {
    via1 $x [set ::$track]
    lappend ::reach($track) $x
}

proc gate {x y_device w track} {
    set y_pad [expr {$y_device + $w / 2.0}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pad + 0.005}] [expr {$x + 0.15}] [expr {[set ::$track] + 0.16}]
    land $track $x
}

# a dummy is tied whole to the ring under it
proc tie_dummy {x y_device w y_ring} {
    rect metal1 [expr {$x - 0.76}] [expr {$y_ring - 0.115}] [expr {$x + 0.76}] [expr {$y_device - $w / 2.0 + 0.455}]
}

# preamp row: A = xm1 (INP), B = xm2 (REFP), C = xm4 (INN), D = xm5 (REFN), each pair common-centroid
set order {dummy A C B D D B C A dummy}
array set gate_of {A y_vinp B y_refp C y_vinn D y_refn}
array set drain_of {A y_outn B y_outp C y_outp D y_outn}
array set source_of {A y_ta B y_ta C y_tb D y_tb}
set tail_order {dummy E F F E E F F E dummy}
array set tail_drain_of {E y_tail_ta F y_tail_tb}

for {set s 0} {$s <= 16} {incr s} {
    set xs [slot $s]
    array unset reach

    # loads and averaging resistors, each head on the column of its output
    place $load [expr {$xs - $pitch / 2.0}] $y_load 1
    if {$s > 0} {
        place $average [expr {$xs - $pitch / 2.0}] $y_average 1
    }
    set x_vdd [expr {$xs - $pitch / 2.0 - $load_head}]
    rect metal1 [expr {$x_vdd - 1.02}] [expr {$y_load - $load_strip - 1.4}] [expr {$x_vdd + 1.02}] [expr {$y_vdd + 0.1}]
    set x_load [expr {$xs - $pitch / 2.0 + $load_head}]
    set x_left [expr {$xs - $pitch / 2.0 + $average_head}]
    set x_right [expr {$xs + $pitch / 2.0 - $average_head}]
    foreach sign {1 -1} x_spine [list [expr {$xs + $x_outp}] [expr {$xs + $x_outn}]] own {y_outp y_outn} {
        set y_load_strip [expr {$y_load + $sign * $load_strip}]
        set y_average_strip [expr {$y_average + $sign * $thin_strip}]
        hwire metal2 $x_spine $x_load $y_load_strip
        via1 $x_load $y_load_strip
        via2 $x_spine $y_load_strip
        set ends [list $x_spine]
        if {$s > 0} {
            via1 $x_left $y_average_strip
            lappend ends $x_left
        }
        if {$s < 16} {
            via1 $x_right $y_average_strip
            lappend ends $x_right
        }
        hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y_average_strip
        via2 $x_spine $y_average_strip
        via2 $x_spine [set $own]
        lappend reach($own) $x_spine
        vwire metal3 $x_spine [set $own] [expr {$y_top - 0.2}]
    }

    # input quads
    for {set n 0} {$n < 10} {incr n} {
        set x [expr {$xs + ($n - 4.5) * $column}]
        set kind [lindex $order $n]
        if {$kind eq "dummy"} {
            place $pair_dummy $x $y_pair
            tie_dummy $x $y_pair $pair_w $y_pair_ring
            continue
        }
        place $pair $x $y_pair
        gate $x $y_pair $pair_w $gate_of($kind)
        land $drain_of($kind) [expr {$x + $strip}]
        land $source_of($kind) [expr {$x - $strip}]
    }

    # tails, sources down to the ring
    for {set n 0} {$n < 10} {incr n} {
        set x [expr {$xs + ($n - 4.5) * $column}]
        set kind [lindex $tail_order $n]
        if {$kind eq "dummy"} {
            place $tail_dummy $x $y_tail
            tie_dummy $x $y_tail $tail_w $y_tail_ring
            continue
        }
        place $tail $x $y_tail
        gate $x $y_tail $tail_w y_nb
        land $tail_drain_of($kind) [expr {$x + $strip}]
        set x_source [expr {$x - $strip}]
        rect metal1 [expr {$x_source - 0.115}] [expr {$y_tail_ring - 0.115}] [expr {$x_source + 0.115}] [expr {$y_tail - $tail_w / 2.0}]
    }
    foreach {track x_link} [list y_ta $x_ta y_tail_ta $x_ta y_tb $x_tb y_tail_tb $x_tb] {
        via2 [expr {$xs + $x_link}] [set $track]
        lappend reach($track) [expr {$xs + $x_link}]
    }
    vwire metal3 [expr {$xs + $x_ta}] $y_ta $y_tail_ta
    vwire metal3 [expr {$xs + $x_tb}] $y_tb $y_tail_tb

    # references down to the tap tracks, and each REFP column on to the bottom edge
    set y_p [tap_track $s]
    set y_n [tap_track [expr {16 - $s}]]
    via2 [expr {$xs + $x_refp}] $y_refp
    via2 [expr {$xs + $x_refp}] $y_p
    vwire metal3 [expr {$xs + $x_refp}] $y_refp 0.2
    via2 [expr {$xs + $x_refn}] $y_refn
    via2 [expr {$xs + $x_refn}] $y_n
    vwire metal3 [expr {$xs + $x_refn}] $y_refn $y_n
    lappend reach(y_refp) [expr {$xs + $x_refp}]
    lappend reach(y_refn) [expr {$xs + $x_refn}]
    if {$s <= 8} {
        hwire metal2 [expr {$xs + $x_refp}] [expr {[slot [expr {16 - $s}]] + $x_refn}] $y_p
    }
    if {$s < 8} {
        hwire metal2 [expr {$xs + $x_refn}] [expr {[slot [expr {16 - $s}]] + $x_refp}] $y_n
    }
    pin T[format %02d [expr {2 * $s}]] metal3 [expr {$xs + $x_refp - 0.2}] 0 [expr {$xs + $x_refp + 0.2}] 0.4

    # local tracks span their vias, and the input and bias tracks run the whole row
    foreach track [array names reach] {
        if {$track ni {y_vinp y_vinn y_nb}} {
            hwire metal2 [tcl::mathfunc::min {*}$reach($track)] [tcl::mathfunc::max {*}$reach($track)] [set $track]
        }
    }

    # outputs at the top edge
    if {$s == 0} {
        set names {DP DN}
    } else {
        set names [list OP[expr {$s - 1}] ON[expr {$s - 1}]]
    }
    pin [lindex $names 0] metal3 [expr {$xs + $x_outp - 0.2}] [expr {$y_top - 0.4}] [expr {$xs + $x_outp + 0.2}] $y_top
    pin [lindex $names 1] metal3 [expr {$xs + $x_outn - 0.2}] [expr {$y_top - 0.4}] [expr {$xs + $x_outn + 0.2}] $y_top
}

# crossed closure under the row, OP15 to DN on the upper strips and ON15 to DP on the lower
set y_upper [expr {$y_closure + $thin_strip}]
set y_lower [expr {$y_closure - $thin_strip}]
set ends_upper [list [expr {[slot 16] + $x_outp}]]
set ends_lower [list [expr {[slot 16] + $x_outn}]]
foreach s {14 10 6 2} {
    set x [slot $s]
    place $closure $x $y_closure 1
    foreach y [list $y_upper $y_lower] {
        via1 [expr {$x + $closure_head}] $y
        via1 [expr {$x - $closure_head}] $y
    }
    lappend ends_upper [expr {$x + $closure_head}] [expr {$x - $closure_head}]
    lappend ends_lower [expr {$x + $closure_head}] [expr {$x - $closure_head}]
}
lappend ends_upper [expr {[slot 0] + $x_outn}]
lappend ends_lower [expr {[slot 0] + $x_outp}]
foreach {x1 x2} $ends_upper {
    hwire metal2 $x1 $x2 $y_upper
}
foreach {x1 x2} $ends_lower {
    hwire metal2 $x1 $x2 $y_lower
}
foreach x [list [expr {[slot 16] + $x_outp}] [expr {[slot 0] + $x_outn}]] {
    via2 $x $y_upper
    vwire metal3 $x $y_upper $y_outn
}
foreach x [list [expr {[slot 16] + $x_outn}] [expr {[slot 0] + $x_outp}]] {
    via2 $x $y_lower
    vwire metal3 $x $y_lower $y_outn
}

# rails and ring ties
rect metal1 0 0 $xr $y_vss
rect metal1 0 $y_vdd $xr $y_top
foreach y [list $y_pair_ring $y_tail_ring] {
    rect metal1 [expr {$x0 - 24}] [expr {$y - 0.115}] [expr {$xr - 0.5}] [expr {$y + 0.115}]
}
foreach x [list [expr {$x0 - 24}] [expr {$xr - 1.5}]] {
    rect metal1 $x 0 [expr {$x + 1}] [expr {$y_pair_ring + 0.115}]
}
foreach y [list $y_nb $y_vinp $y_vinn] {
    hwire metal2 0.2 [expr {[slot 16] + 4 * $column}] $y
}

pin VDD metal1 0 $y_vdd 1 $y_top
pin VSS metal1 0 0 1 $y_vss
pin NB metal2 0 [expr {$y_nb - 0.2}] 0.4 [expr {$y_nb + 0.2}]
pin VINP metal2 0 [expr {$y_vinp - 0.2}] 0.4 [expr {$y_vinp + 0.2}]
pin VINN metal2 0 [expr {$y_vinn - 0.2}] 0.4 [expr {$y_vinn + 0.2}]

select top cell
gds write build/layout/preamp_array.gds
quit -noprompt
