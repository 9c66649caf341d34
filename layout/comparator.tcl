# StrongARM core of one comparator as a mirror-symmetric column, sourced by code_group.tcl
#
# Gates run across the column, so each half is one diffusion finger from the tail up to
# its regeneration node and on into the n-well: tail, input device, cross-coupled NMOS,
# cross-coupled PMOS and the precharge devices, with the tail device below both fingers.
# Coordinates are in the frame of row 2, x from the axis. The NMOS end at 2.42 and the
# PMOS start at 3.06, 0.31 um either side of the row's well edge.

namespace eval core {
    # finger edges (um from the axis), as wide as the devices: pair 0.6, cross-coupled
    # 0.5, precharge 0.3; the tail device is 1.0 wide on the axis
    variable pair {0.76 1.36}
    variable cross {0.81 1.31}
    variable narrow {0.91 1.21}
    variable inner {0.35 0.65}
    variable mid 1.06

    # pad columns
    variable pad 1.75
    variable tail_pad 0.8
    variable vdd_x 2.05

    # levels of the two cross links
    variable on_y 2.23
    variable op_y 3.25
}

# a rectangle and its mirror image about the axis
proc core::both {layer xa ya xb yb} {
    rows::rect $layer $xa $ya $xb $yb
    rows::rect $layer [expr {-$xa}] $ya [expr {-$xb}] $yb
}

proc core::both_cut {layer xa ya xb yb} {
    rows::cut $layer $xa $ya $xb $yb
    rows::cut $layer [expr {-$xa}] $ya [expr {-$xb}] $yb
}

# a poly pad with its contact, centred on (x, y)
proc core::poly_pad {x y} {
    rows::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rows::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rows::cut pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# metal1 to metal3 over a square of the given half side
proc core::via_stack {x y {half 0.15}} {
    foreach layer {m1 m2 m3} {
        rows::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach cut {via1 via2} {
        rows::cut $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# reach: distance from the axis to the first inverters' gates, which the links run to
proc core::draw {axis y reach} {
    variable pair
    variable cross
    variable narrow
    variable inner
    variable mid
    variable pad
    variable tail_pad
    variable vdd_x
    variable on_y
    variable op_y
    rows::frame $axis $y 0 5.5
    lassign $pair pair_in pair_out
    lassign $cross cross_in cross_out
    lassign $narrow narrow_in narrow_out
    lassign $inner inner_in inner_out

    # tail device below both fingers, its drain a bar under the pair
    rows::rect ndiff -0.5 0.6 0.5 1.14
    rows::rect nfet -0.5 0.94 0.5 1.07
    rows::rect ndiff -$pair_out 1.14 $pair_out 1.3
    both poly 0.5 0.94 [expr {$tail_pad + 0.15}] 1.07
    rows::cut ndc -0.42 0.67 0.42 0.83
    rows::rect m1 -0.47 0 0.47 0.88

    # NMOS fingers: input device, xn, cross-coupled device, on
    both ndiff $pair_in 1.3 $pair_out 1.82
    both ndiff $cross_in 1.82 $cross_out 2.42
    both nfet $pair_in 1.37 $pair_out 1.57
    both nfet $cross_in 1.95 $cross_out 2.08
    both poly [expr {$pair_in - 0.18}] 1.37 $pair_in 1.57
    both poly $pair_out 1.37 [expr {$pad + 0.15}] 1.57
    both poly [expr {$cross_in - 0.18}] 1.95 $cross_in 2.08
    both poly $cross_out 1.95 [expr {$pad + 0.065}] 2.08

    # PMOS fingers: on, cross-coupled device, VDD, precharge of on; precharge of xn inside
    both pdiff $cross_in 3.06 $cross_out 3.84
    both pdiff $narrow_in 3.84 $narrow_out 4.38
    both pdiff $inner_out 3.6 $cross_in 3.84
    both pdiff $inner_in 3.6 $inner_out 4.38
    both pfet $cross_in 3.4 $cross_out 3.53
    both pfet $narrow_in 3.91 $narrow_out 4.04
    both pfet $inner_in 3.91 $inner_out 4.04
    both poly [expr {$cross_in - 0.18}] 3.4 $cross_in 3.53
    both poly $cross_out 3.4 [expr {$pad + 0.065}] 3.53

    # the clock line across both halves' precharge devices
    both poly $narrow_out 3.91 [expr {$narrow_out + 0.18}] 4.04
    both poly $inner_out 3.91 $narrow_in 4.04
    rows::rect poly -$inner_in 3.91 $inner_in 4.04

    # cross-coupled gates of each half joined outside the finger
    both poly [expr {$pad - 0.065}] 1.95 [expr {$pad + 0.065}] 3.53

    # diffusion contacts: xn, on (NMOS), on (PMOS), VDD, on (top), xn (top)
    set cut_in [expr {$mid - 0.08}]
    set cut_out [expr {$mid + 0.08}]
    foreach {low high} {1.68 1.84 2.19 2.35} {
        both_cut ndc $cut_in $low $cut_out $high
    }
    foreach {low high} {3.13 3.29 3.64 3.8 4.15 4.31} {
        both_cut pdc $cut_in $low $cut_out $high
    }
    set xn_x [expr {($inner_in + $inner_out) / 2.0}]
    both_cut pdc [expr {$xn_x - 0.08}] 4.15 [expr {$xn_x + 0.08}] 4.31

    # metal1: xn, on from the NMOS to the PMOS finger, VDD out to the rail, the top contacts
    both m1 [expr {$xn_x - 0.15}] 1.61 [expr {$mid + 0.15}] 1.91
    both m1 [expr {$mid - 0.15}] 2.09 [expr {$mid + 0.15}] 3.4
    both m1 [expr {$mid - 0.13}] 3.59 [expr {$vdd_x + 0.15}] 3.85
    both m1 [expr {$vdd_x - 0.15}] 3.59 [expr {$vdd_x + 0.15}] 5.5
    both m1 [expr {$mid - 0.15}] 4.08 [expr {$mid + 0.15}] 4.4
    both m1 [expr {$xn_x - 0.15}] 4.08 [expr {$xn_x + 0.15}] 4.4

    # xn and on up the fingers on metal2
    both m2 [expr {$xn_x - 0.1}] 1.61 [expr {$xn_x + 0.1}] 4.39
    both m2 [expr {$mid - 0.1}] [expr {$on_y - 0.15}] [expr {$mid + 0.1}] 4.39
    foreach {x level} [list $xn_x 1.76 $xn_x 4.24 $mid $on_y $mid $op_y $mid 4.24] {
        both_cut via1 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    }

    # Each node crosses to the far half's gates on its own metal3 level, on at on_y and
    # op at op_y, so the two links do not meet.
    rows::cut via2 [expr {-$mid - 0.1}] [expr {$on_y - 0.1}] [expr {-$mid + 0.1}] [expr {$on_y + 0.1}]
    rows::rect m3 [expr {-$mid - 0.15}] [expr {$on_y - 0.15}] [expr {-$mid + 0.15}] [expr {$on_y + 0.15}]
    rows::cut via2 [expr {$mid - 0.1}] [expr {$op_y - 0.1}] [expr {$mid + 0.1}] [expr {$op_y + 0.1}]
    rows::rect m3 [expr {$mid - 0.15}] [expr {$op_y - 0.15}] [expr {$mid + 0.15}] [expr {$op_y + 0.15}]
    poly_pad $pad $on_y
    via_stack $pad $on_y
    rows::rect m2 [expr {$pad - 0.25}] [expr {$on_y - 0.15}] [expr {$pad + 0.25}] [expr {$on_y + 0.15}]
    poly_pad -$pad $op_y
    via_stack -$pad $op_y
    rows::rect m2 [expr {-$pad - 0.25}] [expr {$op_y - 0.15}] [expr {-$pad + 0.25}] [expr {$op_y + 0.15}]
    rows::rect m3 [expr {-$reach - 0.15}] [expr {$on_y - 0.1}] [expr {$pad + 0.15}] [expr {$on_y + 0.1}]
    rows::rect m3 [expr {-$pad - 0.15}] [expr {$op_y - 0.1}] [expr {$reach + 0.15}] [expr {$op_y + 0.1}]

    # pair inputs and tail clock pads
    foreach side {-1 1} {
        poly_pad [expr {$side * $pad}] 1.47
        via_stack [expr {$side * $pad}] 1.47 0.2
        poly_pad [expr {$side * $tail_pad}] 0.9
        rows::cut via1 [expr {$side * $tail_pad - 0.1}] 0.8 [expr {$side * $tail_pad + 0.1}] 1.0
    }

    # clock: a metal2 bar to both tail pads, a pad on the precharge line, joined on the axis
    rows::rect m2 [expr {-$tail_pad - 0.15}] 0.75 [expr {$tail_pad + 0.15}] 1.05
    rows::cut via2 -0.1 0.8 0.1 1.0
    rows::rect m3 -0.25 0.75 0.25 1.05
    poly_pad 0 3.975
    rows::rect m1 -0.15 3.72 0.15 4.23
    rows::rect m2 -0.15 3.72 0.15 4.23
    rows::rect m3 -0.15 3.72 0.15 4.23
    rows::cut via1 -0.1 3.875 0.1 4.075
    rows::cut via2 -0.1 3.875 0.1 4.075
}
