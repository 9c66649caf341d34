# adc4 code group: four slices above their ladder segment and the threshold tap's MIM

source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] comparator.tcl]
load code_group -force

# device sizes (um), as netlisted from cells/*.sch
# input switch
set w_tg 0.6
set w_ground 0.3
set w_logic_n 0.15
set w_logic_p 0.3
set w_nor_p 0.6

# comparator clock gate; the core's sizes are drawn in comparator.tcl
set w_clock_n 0.3
set w_clock_p 0.6
set w_gate_n 0.3
set w_gate_p 1.2

# comparator output inverters
set w_first_n 0.15
set w_first_p 0.6
set w_out_n 0.6
set w_out_p 0.4

# SR latch
set w_latch_n 1.0
set w_latch_p 0.8

# ladder and MIMs
set ladder_w 14.8
# rppd is at least 0.5 um long in this kit (Rppd.e)
set ladder_l 0.5
set mim_side 10
set cal_mim_side 7

# floorplan (um)
set row_heights {4.5 5.5 5.5 5.5}
set slice_pitch 17.0
set slice_margin 2.8
set group_width [expr {4 * $slice_pitch}]
set ladder_y 1.0
set rows_y 17.0
set row_count 4
set top_edge [expr {$rows_y + [tcl::mathop::+ {*}$row_heights] + 0.6}]
set ladder_pitch 2.0
set ladder_x [expr {$group_width / 2.0 - (5 * $ladder_pitch + 1.36) / 2.0}]

# n-well edge of each row, above its tallest n-channel device
set well_edge {2.25 2.75 2.75 3.2}

# row frames: offsets from the slice origin, so that the switches, the core and the
# latch are mirror images about one axis, 6 um into the slice
set frame_offset {0 2.0 0 4.0}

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

# a gate column: n and p gate nets, widths and lengths
proc gate {n_net n_w p_net p_w {n_l 0.13} {p_l 0.13}} {
    return [list $n_net $n_w $n_l $p_net $p_w $p_l]
}

proc brk {} {
    return {- 0 0 - 0 0}
}

# Every slice: switch logic (row 0), the input switch's and the reference switch's
# transmission gates (row 1), the comparator core between its inverters (row 2),
# the SR latch and the clock gate (row 3).
proc draw_slice {slice} {
    global w_tg w_ground w_logic_n w_logic_p w_nor_p w_clock_n w_clock_p w_gate_n w_gate_p
    global w_first_n w_first_p w_out_n w_out_p
    global w_latch_n w_latch_p top_edge row_heights
    set x [slice_x $slice]
    set en EN$slice
    set q Q$slice
    set in VIN$slice
    set n $w_logic_n
    set p $w_logic_p

    # row 0: EN and CALMODE inverters, calm, selvb, the NORs for selv and selg
    set row [list \
        {PD PD} [gate $en $n $en $p] {VSS VDD} [gate CALMODE $n CALMODE $p] {calmb calmb} [brk] \
        {calm calm} [gate calmb $n calmb $p] {VSS VDD} [gate selv $n selv $p] {selvb selvb} [brk] \
        {selv VDD} [gate calm $n calm $w_nor_p] {VSS nv} [gate PD $n PD $w_nor_p] {selv selv} [brk] \
        {selg selg} [gate $en $n $en $w_nor_p] {VSS ng} [gate calm $n calm $w_nor_p] {selg VDD}]
    place $slice 0 $row [list CALMODE 0.5 PD 1.0 $en 1.5 calm 2.0 calmb 2.5 selv 2.5 selg 2.5 selvb 3.0 \
        @CALMODE [bus_span $slice 0 1] @PD 11.5 @$en -1.25]

    # row 1: input switch with VIN at the row's end, ground switch, reference switch. The
    # select tracks start at their gates, so none of them runs beside VIN.
    set row [list \
        "$in $in" [gate selv $w_tg selvb $w_tg] {inp inp} [gate calm $w_tg calmb $w_tg] {CAL CAL} [brk] \
        {inp -} [gate selg $w_ground - 0] {VSS -} [gate VSS $w_ground - 0] {inn -} [brk] \
        {REF REF} [gate VDD.2 $w_tg VSS.2 $w_tg] {inn inn} [gate VSS $w_tg VDD $w_tg] {REF REF}]
    place $slice 1 $row [list inp 0.5 inn 0.5 calm 1.0 selg 1.0 CAL 2.0 selv 2.5 VDD.2 2.5 \
        $in 3.0 selvb 3.5 VSS.2 3.5 calmb 4.0 REF 4.5 \
        @$in -0.42 @CAL [bus_span $slice 1] \
        @REF [bus_span $slice 1] @calm 1.0 @selv 2.5 @selvb 3.0 @selg 7.0 @inp 1.5 @inn 6.5 \
        @VDD.2 7.5 @VSS.2 5.5] [list $in strap]
    rows::join calmb [expr {$x + 3.5}]
    rows::join calm [expr {$x + 3.0}]
    rows::join selv [expr {$x + 4.5}]
    rows::join selvb [expr {$x + 5.0}]
    rows::join selg [expr {$x + 9.0}]

    # VIN lands from the bus on a Metal5 pad straight over its strap
    set pad_x [expr {$x + 2.0}]
    set pad_y [rows::track_y $in]
    rows::paint_box m4 [expr {$pad_x - 0.1}] [expr {$pad_y - 0.36}] [expr {$pad_x + 0.1}] [expr {$pad_y + 0.36}]
    rows::paint_box m5 [expr {$pad_x - 0.21}] [expr {$pad_y - 0.36}] [expr {$pad_x + 0.21}] [expr {$pad_y + 0.36}]
    lappend rows::cuts [list via3 [expr {$pad_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$pad_x + 0.1}] [expr {$pad_y + 0.1}]]
    lappend rows::cuts [list via4 [expr {$pad_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$pad_x + 0.1}] [expr {$pad_y + 0.1}]]

    # The slice's length of the VIN bus, 0.3 um short of the slice's edges, is drawn on Metal5,
    # where nothing else runs: on a Metal3 track among CAL, REF and the select lines it carried
    # 3.4 fF a slice. The level above bridges the gaps.
    lassign [bus_span $slice 1 1] left right
    set frame_x [expr {$x + [lindex $::frame_offset 1]}]
    rows::paint_box m5 [expr {$frame_x + $left + 0.15}] [expr {$pad_y - 0.1}] [expr {$frame_x + $right - 0.15}] [expr {$pad_y + 0.1}]

    # row 2: the StrongARM column on the slice's axis, each first inverter beside the node
    # that drives it and the output inverter beyond. on and op cross to the far half on
    # metal3 levels of their own, and the clock comes down the axis, because the first
    # drawing coupled 1 fF of a clock track to op alone and put the trip 40 mV below the tap.
    set axis [expr {$x + 6.0}]
    core::draw $axis [row_y 2] 3.0

    # The inverters sit 1 um higher than a plain row, next to the well edge, so that bn,
    # bp and the first inverters' gates are short.
    set rows::n_base 1.6
    rows::frame [expr {$axis - 4.5}] [row_y 2] 0 [lindex $row_heights 2]
    rows::row [list {OUTN OUTN} [gate bn $w_out_n bn $w_out_p] {VSS VDD} [gate on $w_first_n on $w_first_p] \
        {bn bn}] [list bn 1.25 on $core::on_y OUTN 4.5 @OUTN 1.5]
    rows::frame [expr {$axis + 2.5}] [row_y 2] 0 [lindex $row_heights 2]
    rows::row [list {bp bp} [gate op $w_first_n op $w_first_p] {VSS VDD} [gate bp $w_out_n bp $w_out_p] \
        {OUTP OUTP}] [list bp 1.25 op $core::op_y OUTP 4.5 @OUTP 0.5] {op p}
    set rows::n_base 0.6
    foreach net {inp inn} side {-1 1} {
        set riser_x [expr {$axis + $side * $core::pad}]
        rows::riser $riser_x [list [rows::track_y_at $net $riser_x] [expr {[row_y 2] + 1.47}]] $net
    }

    # row 3: SR latch, clock gate; two empty columns keep the clock gate under the PD riser
    set row [list \
        "$q VDD" [gate OUTN $w_latch_n OUTN $w_latch_p] "qs $q" [gate QN $w_latch_n QN $w_latch_p] {VSS VDD} \
        [gate $q $w_latch_n $q $w_latch_p] {qr QN} [gate OUTP $w_latch_n OUTP $w_latch_p] {QN VDD} [brk] \
        {- -} [brk] {VSS ck} [gate ckb $w_gate_n ckb $w_gate_p] {ck ckpd} \
        [gate PD $w_gate_n PD $w_gate_p] {VSS VDD} [gate CLK $w_clock_n CLK $w_clock_p] {ckb ckb}]
    place $slice 3 $row [list PD 2.0 $q 2.5 ck 1.5 QN 3.0 ckb 3.0 CLK 4.0 OUTN 4.5 OUTP 4.5 \
        @CLK [bus_span $slice 3] @ck 2.0 @OUTN -1.0 @OUTP 5.0] {OUTN p OUTP p}
    rows::riser $axis [list [expr {[row_y 2] + 0.9}] [expr {[row_y 2] + 3.975}] [rows::track_y_at ck $axis]] ck
    rows::join OUTN [expr {$x + 3.0}]
    rows::join OUTP [expr {$x + 9.0}]
    rows::join PD [expr {$x + 11.5}]

    # EN down to the switch logic, Q up to the top edge
    rows::spur $en [expr {$x - 1.25}] $top_edge
    rows::spur $q [expr {$x + 5.0}] $top_edge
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

# a square kit MIM centred on (cx, cy)
proc place_mim {name side cx cy} {
    box ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sg13g2::cap_cmim $name w $side l $side doports 0
    select cell $name
    set placed [box values]
    set dx [expr {$cx - ([lindex $placed 0] + [lindex $placed 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $placed 1] + [lindex $placed 3]) / 2.0}]
    move ${dx}um ${dy}um
    select clear
}

# MIM on the reference tap; its bottom plate is VSS, its top plate the tap
proc draw_mim {} {
    global mim_side ladder_x ladder_y ladder_w ladder_pitch group_width
    set cx [expr {$group_width / 2.0}]
    set cy [expr {$ladder_y + $ladder_w / 2.0}]
    set half [expr {$mim_side / 2.0}]
    place_mim mim $mim_side $cx $cy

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

# MIM on CAL, left of the ladder under slice 0. Its top plate climbs on TopMetal1
# over the rows and drops onto the CAL track.
proc draw_cal_mim {} {
    global cal_mim_side
    set cx 10.0
    set cy 6.0
    set half [expr {$cal_mim_side / 2.0}]
    place_mim calmim $cal_mim_side $cx $cy

    # bottom plate to the bottom rail
    rows::paint_box m5 [expr {$cx - $half - 0.6}] -0.24 [expr {$cx + $half + 0.6}] [expr {$cy - $half}]
    stack [expr {$cx - 0.4}] -0.2 [expr {$cx + 0.4}] 0.2 1 5

    # top plate up to the CAL track
    set drop [expr {[slice_x 0] + 13.75}]
    set track [rows::track_y CAL]
    rows::paint_box m6 [expr {$cx + $half - 1.0}] [expr {$cy - 0.82}] [expr {$drop + 0.82}] [expr {$cy + 0.82}]
    rows::paint_box m6 [expr {$drop - 0.82}] $cy [expr {$drop + 0.82}] [expr {$track + 0.82}]
    rows::paint_box m5 [expr {$drop - 0.41}] [expr {$track - 0.41}] [expr {$drop + 0.41}] [expr {$track + 0.41}]
    lappend rows::cuts [list via5 [expr {$drop - 0.31}] [expr {$track - 0.31}] [expr {$drop + 0.31}] [expr {$track + 0.31}]]
    lappend rows::cuts [list via4 [expr {$drop - 0.1}] [expr {$track - 0.1}] [expr {$drop + 0.1}] [expr {$track + 0.1}]]
    rows::paint_box m4 [expr {$drop - 0.1}] [expr {$track - 0.4}] [expr {$drop + 0.1}] [expr {$track + 0.4}]
    rows::riser $drop [list $track] CAL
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
}

# the reference tap reaches the REF track at slice 3's right end
rows::riser [expr {[slice_x 3] + 13.75}] [list [expr {$ladder_y + 3.5}] [rows::track_y REF]] REF
draw_cal_mim
draw_supplies

# ports on the bus tracks and at the top edge
for {set slice 0} {$slice < 4} {incr slice} {
    set x [slice_x $slice]
    port_label VIN$slice m5 [expr {$x + 2.0}] [rows::track_y VIN$slice]
    port_label EN$slice m4 [expr {$x - 1.25}] [expr {$top_edge - 0.1}]
    port_label Q$slice m4 [expr {$x + 5.0}] [expr {$top_edge - 0.1}]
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
