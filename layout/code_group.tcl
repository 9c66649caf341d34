# adc4 code group: four slices above their ladder segment and the threshold tap's MIM

source [file join [file dirname [info script]] rows.tcl]
load code_group -force

# device sizes (um), as in cells/*.sch; wide devices are split into equal fingers
set w_tg_n 1.5
set w_tg_p 1.5
set w_ground 0.3
set w_logic_n 0.15
set w_logic_p 0.3
set w_nor_p 0.6
set w_gate_n 2.0
set w_gate_p 2.0
set w_gate_pull 0.3
set gate_fingers 2
set w_tail 6.0
set tail_fingers 3
set w_pair 6.0
set l_pair 0.13
set pair_fingers 4
set w_cross_n 0.6
set w_cross_p 0.45
set w_pre 0.3
set w_latch_n 0.6
set w_latch_p 0.8
set w_latch_fn 1.0
set w_latch_fp 0.45
# The kit's smallest MIM, 1.14 um square, is 1.2996 um2 and fails MIM.f (1.30 um2), so
# the kick capacitors are drawn 0.01 um longer, which LVS takes within its 1%.
set kick_cap_w 1.14
set kick_cap_l 1.15
set w_calmb_n 0.3
set w_calmb_p 0.6
set w_calm_n 0.6
set w_calm_p 1.2
set ladder_w 14.8
# rppd is at least 0.5 um long in this kit (Rppd.e)
set ladder_l 0.5
set mim_side 10

# floorplan (um)
set row_heights {4.5 5.5 5.0 5.5}
set slice_pitch 17.0
set slice_margin 2.8
set group_width [expr {4 * $slice_pitch}]
set ladder_y 1.0
set rows_y 12.0
set row_count 4
set top_edge [expr {$rows_y + [tcl::mathop::+ {*}$row_heights] + 0.6}]
set ladder_pitch 2.0
set ladder_x [expr {$group_width / 2.0 - (5 * $ladder_pitch + 1.36) / 2.0}]

# n-well edge of each row, above its tallest n-channel device
set well_edge {2.25 2.75 3.0 3.2}

# row frames: offsets from the slice origin, so that the core, the latch and the
# gates line up on one axis
set frame_offset {0 1.0 0.5 0}

proc row_y {row} {
    global rows_y row_heights
    return [expr {$rows_y + [tcl::mathop::+ 0 {*}[lrange $row_heights 0 [expr {$row - 1}]]]}]
}

proc slice_x {slice} {
    global slice_pitch slice_margin
    return [expr {$slice * $slice_pitch + $slice_margin}]
}

# one row of one slice
proc place {slice row spec tracks {pads {}}} {
    rows::frame [expr {[slice_x $slice] + [lindex $::frame_offset $row]}] [row_y $row] [expr {$row % 2}] \
        [lindex $::row_heights $row]
    rows::row $spec $tracks $pads
}

# local x span of a bus track in a row: to the slice edges, and short of the group's
# edges unless the bus runs through abutting groups
proc bus_span {slice row {edges 0}} {
    global slice_pitch slice_margin
    set offset [expr {$slice_margin + [lindex $::frame_offset $row]}]
    set left [expr {$slice == 0 ? -$offset + ($edges ? 0.15 : 0.3) : -$offset}]
    set right [expr {$slice == 3 ? $slice_pitch - $offset - ($edges ? 0.15 : 0.3) : $slice_pitch - $offset}]
    return [list $left $right]
}

# a gate column and a multi-finger device as column lists
proc gate {n_net n_w p_net p_w {length 0.13}} {
    return [list $n_net $n_w $length $p_net $p_w $length]
}

proc fingers {side outer inner gate count width {length 0.13}} {
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        set here [expr {$k % 2 ? $inner : $outer}]
        lappend columns [expr {$side eq "n" ? [list $here -] : [list - $here]}]
        lappend columns [expr {$side eq "n" ? [gate $gate $width - 0] : [gate - 0 $gate $width]}]
    }
    lappend columns [expr {$side eq "n" ? [list [expr {$count % 2 ? $inner : $outer}] -] : [list - [expr {$count % 2 ? $inner : $outer}]]}]
    if {$length != 0.13} {
        set columns [lmap column $columns {
            expr {[llength $column] == 6 ? [lreplace $column 2 2 $length] : $column}
        }]
    }
    return $columns
}

proc brk {} {
    return {- 0 0 - 0 0}
}

# Every slice: switch logic (row 0), transmission gates of the input switch and its
# reference copy (row 1), StrongARM core (row 2), clock gate, latch and tail (row 3).
proc draw_slice {slice} {
    global w_tg_n w_tg_p w_ground w_logic_n w_logic_p w_nor_p w_gate_n w_gate_p w_gate_pull gate_fingers
    global w_tail tail_fingers w_pair l_pair pair_fingers w_cross_n w_cross_p w_pre
    global w_latch_n w_latch_p w_latch_fn w_latch_fp w_calmb_n w_calmb_p w_calm_n w_calm_p top_edge
    set x [slice_x $slice]
    set en EN$slice
    set q Q$slice
    set in VIN$slice
    set tail_w [expr {$w_tail / $tail_fingers}]
    set pair_w [expr {$w_pair / $pair_fingers}]
    set gate_n [expr {$w_gate_n / $gate_fingers}]
    set gate_p [expr {$w_gate_p / $gate_fingers}]

    # row 3: clock gate, NAND latch (centred on the slice's axis), tail fingers
    set row {}
    for {set k 0} {$k < $gate_fingers} {incr k} {
        lappend row [expr {$k % 2 ? {CLK CLK} : {ckin ckin}}] [gate $en $gate_n PD $gate_p]
    }
    lappend row [expr {$gate_fingers % 2 ? {CLK CLK} : {ckin ckin}}] [gate PD $w_gate_pull - 0] {VSS -} [brk] \
        "$q VDD" [gate QN $w_latch_fn QN $w_latch_fp] "qs $q" [gate OUTN $w_latch_n OUTN $w_latch_p] {VSS VDD} [brk] \
        {VSS VDD} [gate OUTP $w_latch_n OUTP $w_latch_p] {qr QN} [gate $q $w_latch_fn $q $w_latch_fp] {QN VDD} [brk]
    lappend row {*}[fingers n VSS tail ckin $tail_fingers $tail_w]
    place $slice 3 $row [list CLK 1.0 $en 1.5 $q 2.0 QN 2.5 tail 3.0 PD 4.0 ckin 4.5 OUTN 5.0 OUTP 5.0 \
        @tail 6.5 @CLK [bus_span $slice 3] @ckin {6.0 7.0} @PD -0.75 @$en -1.25] {OUTN p OUTP p}

    # row 2: StrongARM core, mirror-symmetric about the slice's axis
    set row [lrange [fingers n xn tail INP $pair_fingers $pair_w $l_pair] 0 end-1]
    lappend row {xn VDD} [gate OUTP $w_cross_n OUTP $w_cross_p] {OUTN OUTN} [gate - 0 ckin $w_pre] {- VDD} \
        [gate - 0 ckin $w_pre] {OUTP OUTP} [gate OUTN $w_cross_n OUTN $w_cross_p] {xp VDD}
    lappend row {*}[lrange [lreverse [fingers n xp tail INN $pair_fingers $pair_w $l_pair]] 1 end]
    place $slice 2 $row [list tail 0.5 xn 1.5 xp 1.5 VSS.2 1.5 OUTN 2.0 OUTP 2.5 INP 3.0 INN 3.0 VDD.2 3.0 ckin 4.5 \
        @tail 6.0 @ckin {5.5 6.5} @INP 3.0 @INN 9.0 \
        @VSS.2 6.0 =VSS.2 {4.75 7.25} @VDD.2 6.0 =VDD.2 {4.75 7.25}]
    rows::join tail [expr {$x + 6.5}]
    rows::join ckin [expr {$x + 6.0}]
    rows::join ckin [expr {$x + 7.0}]
    rows::join OUTN [expr {$x + 5.5}]
    rows::join OUTP [expr {$x + 7.5}]

    # row 1: input switch (left) and its reference copy (right), mirror images
    set row [list \
        {CAL CAL} [gate CALM $w_tg_n CALMB $w_tg_p] {INP INP} [gate selv $w_tg_n selvb $w_tg_p] "$in $in" [brk] \
        {INP -} [gate PD $w_ground - 0] {gs -} [gate CALMB $w_ground - 0] {VSS -} [brk] \
        {VSS -} [gate VSS $w_ground - 0] {rgs -} [gate VSS $w_ground - 0] {INN -} [brk] \
        {REF REF} [gate VDD.2 $w_tg_n VSS.2 $w_tg_p] {INN INN} [gate VSS $w_tg_n VDD $w_tg_p] {REF REF}]
    place $slice 1 $row [list $in 0.5 CAL 1.0 INP 1.5 INN 1.5 CALM 2.0 selv 2.5 VDD.2 2.5 PD 3.0 \
        selvb 4.0 VSS.2 4.0 CALMB 4.5 REF 5.0 \
        @$in [lmap end [bus_span $slice 1 1] sign {0.3 -0.3} {expr {$end + $sign}}] @CAL [bus_span $slice 1] \
        @REF [bus_span $slice 1] @CALM [bus_span $slice 1] @CALMB [bus_span $slice 1] \
        @INP 2.5 @INN 8.5 @selv 1.25 @selvb 1.75 @PD -1.75 @VDD.2 8.5 @VSS.2 5.5]
    rows::join INP [expr {$x + 3.5}]
    rows::join INN [expr {$x + 9.5}]

    # row 0: EN inverter, the NOR that selects VIN, its inverter; CALMODE's inverters in slice 0
    set n $w_logic_n
    set p $w_logic_p
    set row [list {PD PD} [gate $en $n $en $p] {VSS VDD} [gate CALM $n CALM $w_nor_p] {selv nv} \
        [gate PD $n PD $w_nor_p] {VSS selv} [brk] {VSS VDD} [gate selv $n selv $p] {selvb selvb}]
    set tracks [list CALMODE 0.5 CALM 1.5 $en 2.0 PD 2.5 selv 3.0 selvb 3.5 \
        @CALMODE [bus_span $slice 0 1] @CALM [bus_span $slice 0] @$en -1.25 @PD -0.75 @selv 2.25 @selvb 2.75]
    if {$slice == 0} {
        lappend row [brk] {CALMB CALMB} [gate CALMODE $w_calmb_n CALMODE $w_calmb_p] {VSS VDD} \
            [gate CALMB $w_calm_n CALMB $w_calm_p] {CALM CALM}
        lappend tracks CALMB 4.0 @CALMB 6.75
    }
    place $slice 0 $row $tracks
    rows::join selv [expr {$x + 2.25}]
    rows::join selvb [expr {$x + 2.75}]
    rows::join PD [expr {$x - 0.75}]
    if {$slice == 0} {
        rows::join CALMB [expr {$x + 6.75}]
        rows::join CALM [expr {$x + 8.25}]
    }

    # EN down to the clock gate and the switch, Q up to the top edge
    rows::spur $en [expr {$x - 1.25}] $top_edge
    rows::join $en [expr {$x - 1.25}]
    rows::spur $q [expr {$x + 5.75}] $top_edge
}

# The comparator's two kick capacitors, INP and INN to ckin, are small MIMs over the
# core. Their shared bottom plate is ckin's and drops onto its risers; each top plate
# leaves outward on TopMetal1 to a TopVia1 and comes down to its input's track.
proc draw_kick_caps {slice} {
    global kick_cap_w kick_cap_l
    set x [slice_x $slice]
    set y [expr {[row_y 3] + 0.25}]
    set half [expr {$kick_cap_w / 2.0}]
    set high [expr {$kick_cap_l / 2.0}]
    set left [expr {$x + 4.5}]
    set right [expr {$x + 8.5}]
    rows::paint_box m5 [expr {$left - $half - 0.6}] [expr {$y - $high - 0.6}] [expr {$right + $half + 0.6}] [expr {$y + $high + 0.6}]
    foreach cx [list $left $right] drop [list [expr {$x + 2.0}] [expr {$x + 11.0}]] net {INP INN} {
        rows::paint_box mimcap [expr {$cx - $half}] [expr {$y - $high}] [expr {$cx + $half}] [expr {$y + $high}]
        lappend rows::cuts [list mimcc [expr {$cx - $half}] [expr {$y - $high}] [expr {$cx + $half}] [expr {$y + $high}]]
        rows::paint_box m6 [expr {min($cx, $drop) - 0.82}] [expr {$y - 0.82}] [expr {max($cx, $drop) + 0.82}] [expr {$y + 0.82}]
        rows::paint_box m5 [expr {$drop - 0.41}] [expr {$y - 0.41}] [expr {$drop + 0.41}] [expr {$y + 0.41}]
        lappend rows::cuts [list via5 [expr {$drop - 0.31}] [expr {$y - 0.31}] [expr {$drop + 0.31}] [expr {$y + 0.31}]]
        lappend rows::cuts [list via4 [expr {$drop - 0.1}] [expr {$y - 0.1}] [expr {$drop + 0.1}] [expr {$y + 0.1}]]
        rows::paint_box m4 [expr {$drop - 0.1}] [expr {$y - 0.2}] [expr {$drop + 0.1}] [expr {$y + 0.2}]
        rows::riser $drop [list [rows::track_y_at $net $drop]] $net
        rows::paint_box m4 [expr {$drop - 0.1}] [rows::track_y_at $net $drop] [expr {$drop + 0.1}] $y
    }
    foreach riser {6.0 7.0} {
        lappend rows::cuts [list via4 [expr {$x + $riser - 0.1}] [expr {$y - 0.1}] [expr {$x + $riser + 0.1}] [expr {$y + 0.1}]]
    }
}

# via arrays between two metals over a rectangle (global um)
proc stack {xa ya xb yb from to} {
    set cuts {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        rows::paint_box [lindex $metals [expr {$level - 1}]] $xa $ya $xb $yb
    }
    for {set level $from} {$level < $to} {incr level} {
        lappend rows::cuts [list [lindex $cuts [expr {$level - 1}]] [expr {$xa + 0.05}] [expr {$ya + 0.05}] [expr {$xb - 0.05}] [expr {$yb - 0.05}]]
    }
}

proc port_label {name layer x y} {
    set x [rows::snap $x]
    set y [rows::snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ladder segment: four rppd between two dummies, turned so that current runs along x
proc draw_ladder {} {
    global ladder_w ladder_l ladder_x ladder_y ladder_pitch group_width
    set top [expr {$ladder_y + $ladder_w}]
    for {set k 0} {$k < 6} {incr k} {
        set left [expr {$ladder_x + $k * $ladder_pitch}]
        box ${left}um ${ladder_y}um ${left}um ${ladder_y}um
        if {$k == 0} {
            magic::gencell sg13g2::rppd ladder0 w $ladder_w l $ladder_l bar 0 guard 0 vias 0 doports 0
            set cell [instance list celldef ladder0]
            select cell ladder0
            delete
            box ${left}um ${ladder_y}um ${left}um ${ladder_y}um
        }
        getcell $cell 90
        if {$k == 0 || $k == 5} {
            # dummy: both heads on VSS, down to the bottom rail
            rows::paint_box m1 [expr {$left + 0.02}] 0 [expr {$left + 1.34}] [expr {$top - 0.02}]
            stack [expr {$left + 0.4}] -0.2 [expr {$left + 0.96}] 0.2 1 5
        } else {
            rows::paint_box m1 [expr {$left + 0.02}] [expr {$ladder_y + 0.02}] [expr {$left + 0.33}] [expr {$top - 0.02}]
            rows::paint_box m1 [expr {$left + 1.03}] [expr {$ladder_y + 0.02}] [expr {$left + 1.34}] [expr {$top - 0.02}]
        }
    }

    # Magic leaves EXTBlock out of its GDS, so it is drawn from a mask hint.
    set right [expr {$ladder_x + 5 * $ladder_pitch + 1.36}]
    select top cell
    property MASKHINTS_EXTBLOCK "[expr {$ladder_x - 0.18}]um [expr {$ladder_y - 0.18}]um [expr {$right + 0.18}]um [expr {$top + 0.18}]um"

    # inner taps: one bridge each, brought down to the bottom edge on metal2
    foreach k {1 2 3} name {T1 T2 T3} {
        set left [expr {$ladder_x + $k * $ladder_pitch + 1.03}]
        set right [expr {$ladder_x + ($k + 1) * $ladder_pitch + 0.33}]
        rows::paint_box m1 $left [expr {$ladder_y + 0.02}] $right [expr {$top - 0.02}]
        stack $left [expr {$ladder_y + 0.3}] $right [expr {$ladder_y + 1.3}] 1 2
        set middle [expr {($left + $right) / 2.0}]
        rows::paint_box m2 [expr {$middle - 0.3}] -0.24 [expr {$middle + 0.3}] [expr {$ladder_y + 1.3}]
        port_label $name m2 $middle -0.1
    }

    # ends: metal2 and metal3 straps to the group's edges
    set bot [expr {$ladder_x + $ladder_pitch}]
    stack 0 [expr {$ladder_y + 2}] [expr {$bot + 0.33}] [expr {$ladder_y + 5}] 2 3
    stack [expr {$bot + 0.02}] [expr {$ladder_y + 2}] [expr {$bot + 0.33}] [expr {$ladder_y + 5}] 1 2
    port_label BOT m2 0.1 [expr {$ladder_y + 3.5}]
    set end [expr {$ladder_x + 4 * $ladder_pitch + 1.03}]
    stack $end [expr {$ladder_y + 2}] $group_width [expr {$ladder_y + 5}] 2 3
    stack $end [expr {$ladder_y + 2}] [expr {$end + 0.31}] [expr {$ladder_y + 5}] 1 2
    port_label TOP m2 [expr {$group_width - 0.1}] [expr {$ladder_y + 3.5}]
}

# MIM on the reference tap; its bottom plate is VSS, its top plate the tap
proc draw_mim {} {
    global mim_side ladder_x ladder_y ladder_w ladder_pitch group_width
    set cx [expr {$group_width / 2.0}]
    set cy [expr {$ladder_y + $ladder_w / 2.0}]
    set half [expr {$mim_side / 2.0}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sg13g2::cap_cmim mim w $mim_side l $mim_side doports 0
    select cell mim
    set placed [box values]
    set dx [expr {$cx - ([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $placed 1] + [lindex $placed 3]) / 2.0}]
    move ${dx}um ${dy}um
    select clear

    # bottom plate down to the bottom rail, away from the MIM's via keep-out
    rows::paint_box m5 [expr {$cx - $half - 0.6}] -0.24 [expr {$cx + $half + 0.6}] [expr {$cy - $half}]

    # top plate out to a TopVia1 over the TOP strap
    set tap_x [expr {$cx + $half + 2.8}]
    set tap_y [expr {$ladder_y + 3.5}]
    rows::paint_box m6 [expr {$cx + $half - 1.0}] [expr {$tap_y - 0.82}] [expr {$tap_x + 0.82}] [expr {$tap_y + 0.82}]
    rows::paint_box m5 [expr {$tap_x - 0.41}] [expr {$tap_y - 0.41}] [expr {$tap_x + 0.41}] [expr {$tap_y + 0.41}]
    lappend rows::cuts [list via5 [expr {$tap_x - 0.31}] [expr {$tap_y - 0.31}] [expr {$tap_x + 0.31}] [expr {$tap_y + 0.31}]]
    stack [expr {$tap_x - 0.41}] [expr {$tap_y - 0.41}] [expr {$tap_x + 0.41}] [expr {$tap_y + 0.41}] 3 5

}

# supply straps on metal4 at each slice's left edge, with via stacks on every rail
proc draw_supplies {} {
    global slice_pitch row_count top_edge ladder_x ladder_pitch
    for {set slice 0} {$slice < 4} {incr slice} {
        set vss [expr {$slice * $slice_pitch + 0.25}]
        set vdd [expr {$slice * $slice_pitch + 0.95}]
        rows::paint_box m4 [expr {$vss - 0.15}] -0.2 [expr {$vss + 0.15}] [row_y $row_count]
        rows::paint_box m4 [expr {$vdd - 0.15}] [row_y 1] [expr {$vdd + 0.15}] $top_edge

        # the ladder's tap pins cross the bottom rail
        if {$vss < $ladder_x - 0.5 || $vss > $ladder_x + 5 * $ladder_pitch + 1.86} {
            stack [expr {$vss - 0.25}] -0.15 [expr {$vss + 0.25}] 0.15 1 4
        }
        for {set rail 0} {$rail <= $row_count} {incr rail} {
            set y [row_y $rail]
            set x [expr {$rail % 2 ? $vdd : $vss}]
            stack [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] 1 4
        }
    }
    port_label VSS m4 0.25 0
    port_label VDD m4 0.95 [expr {$top_edge - 0.1}]
}

# bottom rail under the ladder, with its substrate tap
proc draw_bottom_rail {} {
    global group_width
    rows::frame 0 0 0
    rows::paint_box m1 0 -0.24 $group_width 0.24
    rows::paint_box psd 0.3 -0.15 [expr {$group_width - 0.3}] 0.15
    lappend rows::cuts [list psc 0.4 -0.08 [expr {$group_width - 0.4}] 0.08]
}

draw_bottom_rail
draw_ladder
draw_mim
for {set row 0} {$row < $row_count} {incr row} {
    rows::frame 0 [row_y $row] [expr {$row % 2}] [lindex $row_heights $row]
    rows::rails $group_width [lindex $well_edge $row]
}
for {set slice 0} {$slice < 4} {incr slice} {
    draw_slice $slice
    draw_kick_caps $slice
}

# the reference tap reaches the REF track at slice 3's right end
rows::riser [expr {[slice_x 3] + 13.75}] [list [expr {$ladder_y + 3.5}] [rows::track_y REF]] REF
draw_supplies

# ports on the bus tracks and at the top edge
for {set slice 0} {$slice < 4} {incr slice} {
    set x [slice_x $slice]
    port_label VIN$slice m3 [expr {$x - $slice_margin + 0.5}] [rows::track_y VIN$slice]
    port_label EN$slice m4 [expr {$x - 1.25}] [expr {$top_edge - 0.1}]
    port_label Q$slice m4 [expr {$x + 5.75}] [expr {$top_edge - 0.1}]
}
port_label CLK m3 0.5 [rows::track_y CLK]
port_label CAL m3 0.5 [rows::track_y CAL]
port_label CALMODE m3 0.1 [rows::track_y CALMODE]

rows::finish
puts "wire clashes: [rows::check]"

# from make: write the GDS and leave
if {[info exists env(CODE_GROUP_GDS)]} {
    select top cell
    gds write $env(CODE_GROUP_GDS)
    quit -noprompt
}
