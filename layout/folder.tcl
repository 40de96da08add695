drc off
units microns
snap internal
cellname rename (UNNAMED) folder
load folder

source layout/draw.tcl

# devices
# one finger each, drain on the right strip as in the preamp array. Each 8/0.5 device of a pair is two
# 4/0.5 fingers, so that the pair can be drawn common-centroid in a row no taller than its tracks need.
set nfet sky130_fd_pr__nfet_01v8
set pair_w 4
set tail_w 16
set pair [device $nfet [list w $pair_w l 0.5 nf 1 botc 0 viagb 100]]
set pair_dummy [device $nfet [list w $pair_w l 0.5 nf 1 topc 0 viagb 100]]
set tail [device $nfet [list w $tail_w l 1 nf 1 botc 0 viagb 100]]
set tail_dummy [device $nfet [list w $tail_w l 1 nf 1 topc 0 viagb 100]]
# the loads are straight: folded in two (snake 1), Magic extracts a 77.9 um body as 73.85 um
set load [device sky130_fd_pr__res_high_po_5p73 {l 77.9 nx 2}]

set pair_strip 0.395
set tail_strip 0.645
set pair_column [lindex $size($pair) 0]
set tail_column [lindex $size($tail) 0]

# load heads, from the centre of the turned cell
set load_head [expr {77.9 / 2 + 1.0}]
set load_strip 3.105

set pitch 16.0
set x0 11.0
set x_load [expr {$x0 + 2 * $pitch}]
set xr [expr {$x_load + [lindex $size($load) 1] / 2.0 + 2.5}]

set y_vss 2.2
set y_tail_ring 1.9
set y_tail [expr {$y_tail_ring + [lindex $size($tail) 1] / 2.0}]
set y_tail_s [expr {$y_tail + 3.0}]
set y_tail_t [expr {$y_tail - 3.0}]
set y_nb [expr {$y_tail + 8.6}]
set y_pair_ring [expr {$y_tail + 10.6}]
set y_pair [expr {$y_pair_ring + [lindex $size($pair) 1] / 2.0}]
# FP and FN run the whole row 3 um apart, because 0.8 um apart they coupled 9 fF
set y_fp [expr {$y_pair + 1.4}]
set y_fn [expr {$y_pair - 1.6}]
set y_s [expr {$y_pair - 0.1}]
set y_ip [expr {$y_pair + 3.6}]
set y_in [expr {$y_pair + 4.4}]
set y_load [expr {$y_in + 1.0 + [lindex $size($load) 0] / 2.0 + 0.1}]
set y_vdd [expr {$y_load + [lindex $size($load) 0] / 2.0 + 0.6}]
set y_top [expr {$y_vdd + 2.0}]

proc slot {k} {
    return [expr {$::x0 + $k * $::pitch}]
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
proc tie_dummy {x y_device w strip y_ring} {
    set half [expr {$strip + 0.115}]
    rect metal1 [expr {$x - $half}] [expr {$y_ring - 0.115}] [expr {$x + $half}] [expr {$y_device - $w / 2.0 + 0.455}]
}

# pair k: A = xp (IP), B = xn (IN), common-centroid. Pairs 0, 2 and 4 rise (xp drains FN), 1 and 3 fall.
set pair_order {dummy A B B A dummy}
array set gate_of {A y_ip B y_in}
set tail_order {dummy a1 a2 b2 b1 dummy}

for {set k 0} {$k < 5} {incr k} {
    set xs [slot $k]
    array unset reach
    if {$k % 2 == 0} {
        array set drain_of {A y_fn B y_fp}
    } else {
        array set drain_of {A y_fp B y_fn}
    }

    # input pair
    for {set n 0} {$n < 6} {incr n} {
        set x [expr {$xs + ($n - 2.5) * $pair_column}]
        set kind [lindex $pair_order $n]
        if {$kind eq "dummy"} {
            place $pair_dummy $x $y_pair
            tie_dummy $x $y_pair $pair_w $pair_strip $y_pair_ring
            continue
        }
        place $pair $x $y_pair
        gate $x $y_pair $pair_w $gate_of($kind)
        land $drain_of($kind) [expr {$x + $pair_strip}]
        land y_s [expr {$x - $pair_strip}]
    }

    # tail, two series branches with the upper devices outside
    for {set n 0} {$n < 6} {incr n} {
        set x [expr {$xs + ($n - 2.5) * $tail_column}]
        set kind [lindex $tail_order $n]
        if {$kind eq "dummy"} {
            place $tail_dummy $x $y_tail
            tie_dummy $x $y_tail $tail_w $tail_strip $y_tail_ring
            continue
        }
        place $tail $x $y_tail
        gate $x $y_tail $tail_w y_nb
        set x_drain [expr {$x + $tail_strip}]
        set x_source [expr {$x - $tail_strip}]
        switch $kind {
            a1 - b1 {
                land y_tail_s $x_drain
                via1 $x_source $y_tail_t
            }
            a2 - b2 {
                via1 $x_drain $y_tail_t
                rect metal1 [expr {$x_source - 0.115}] [expr {$y_tail_ring - 0.115}] [expr {$x_source + 0.115}] [expr {$y_tail - $tail_w / 2.0}]
            }
        }
    }
    set x_a1 [expr {$xs - 1.5 * $tail_column}]
    set x_b1 [expr {$xs + 1.5 * $tail_column}]
    hwire metal2 [expr {$x_a1 - $tail_strip}] [expr {$x_a1 + $tail_column + $tail_strip}] $y_tail_t
    hwire metal2 [expr {$x_b1 - $tail_column + $tail_strip}] [expr {$x_b1 - $tail_strip}] $y_tail_t

    # common source down to the tail, inputs down to the bottom edge
    via2 $xs $y_s
    via2 $xs $y_tail_s
    vwire metal3 $xs $y_s $y_tail_s
    foreach name [list IP$k IN$k] track {y_ip y_in} side {-1 1} {
        set x [expr {$xs + $side * $pair_column}]
        via2 $x [set $track]
        lappend reach($track) $x
        vwire metal3 $x [set $track] 0.2
        pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }

    foreach track {y_s y_ip y_in y_tail_s} {
        hwire metal2 [tcl::mathfunc::min {*}$reach($track)] [tcl::mathfunc::max {*}$reach($track)] [set $track]
    }
}

# loads, VDD on the left heads, FP on the upper body and FN on the lower
place $load $x_load $y_load 1
set x_vdd [expr {$x_load - $load_head}]
rect metal1 [expr {$x_vdd - 1.02}] [expr {$y_load - $load_strip - 2.845}] [expr {$x_vdd + 1.02}] [expr {$y_vdd + 0.1}]
set x_head [expr {$x_load + $load_head}]
set x_fp [expr {$x_head + 0.8}]
set x_fn [expr {$x_head - 0.8}]
foreach spine [list $x_fp $x_fn] head [list $x_fn $x_fp] y_strip [list [expr {$y_load + $load_strip}] [expr {$y_load - $load_strip}]] track {y_fp y_fn} {
    via1 $head $y_strip
    hwire metal2 $head $spine $y_strip
    via2 $spine $y_strip
    via2 $spine [set $track]
    vwire metal3 $spine [set $track] [expr {$y_top - 0.2}]
    hwire metal2 [expr {[slot 0] - 2 * $pair_column}] $spine [set $track]
}

# rails, ring ties and bias
rect metal1 0 0 $xr $y_vss
rect metal1 0 $y_vdd $xr $y_top
set x_tie_left [expr {$x0 - 10.0}]
set x_tie_right [expr {$xr - 1.5}]
rect metal1 $x_tie_left [expr {$y_pair_ring - 0.115}] [expr {$x_tie_right + 1.0}] [expr {$y_pair_ring + 0.115}]
foreach x [list $x_tie_left $x_tie_right] {
    rect metal1 $x 0 [expr {$x + 1.0}] [expr {$y_pair_ring + 0.115}]
}
hwire metal2 0.2 [expr {[slot 4] + 1.5 * $tail_column}] $y_nb

pin VDD metal1 0 $y_vdd 1 $y_top
pin VSS metal1 0 0 1 $y_vss
pin NB metal2 0 [expr {$y_nb - 0.2}] 0.4 [expr {$y_nb + 0.2}]
pin FP metal3 [expr {$x_fp - 0.2}] [expr {$y_top - 0.4}] [expr {$x_fp + 0.2}] $y_top
pin FN metal3 [expr {$x_fn - 0.2}] [expr {$y_top - 0.4}] [expr {$x_fn + 0.2}] $y_top

select top cell
gds write build/layout/folder.gds
quit -noprompt
