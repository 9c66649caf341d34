# Row drawing procs for the code group, sourced by code_group.tcl

namespace eval rows {
    # column pitch and row geometry (um)
    variable half 0.5
    variable height 6.5
    variable n_base 0.6
    variable rail 0.24

    # current frame
    variable x0 0
    variable y0 0
    variable flip 0

    # drawn wires, for the overlap check
    variable stubs {}
    variable tracks {}
    variable cuts {}
    variable risers {}
    variable bars {}
}

proc rows::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rows::frame {x y {mirror 0} {high ""}} {
    variable x0
    variable y0
    variable flip
    variable height
    set x0 $x
    set y0 $y
    set flip $mirror
    if {$high ne ""} {
        set height $high
    }
}

# local to global
proc rows::gx {x} {
    variable x0
    return [expr {$x0 + $x}]
}

proc rows::gy {y} {
    variable y0
    variable flip
    variable height
    if {$flip} {
        return [expr {$y0 + $height - $y}]
    }
    return [expr {$y0 + $y}]
}

proc rows::paint_box {layer xa ya xb yb} {
    set left [snap [expr {min($xa, $xb)}]]
    set right [snap [expr {max($xa, $xb)}]]
    set bottom [snap [expr {min($ya, $yb)}]]
    set top [snap [expr {max($ya, $yb)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# a rectangle in the row's frame
proc rows::rect {layer xa ya xb yb} {
    paint_box $layer [gx $xa] [gy $ya] [gx $xb] [gy $yb]
}

# Contacts and vias are painted last, so that no later diffusion or metal
# rectangle paints over them.
proc rows::cut {layer xa ya xb yb} {
    variable cuts
    lappend cuts [list $layer [gx $xa] [gy $ya] [gx $xb] [gy $yb]]
}

proc rows::finish {} {
    variable cuts
    foreach one $cuts {
        paint_box {*}$one
    }
    set cuts {}
}

# Vias are 0.2 um squares in Magic (cut plus border); wires reach 0.05 past them.
proc rows::via {layer x y} {
    cut $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical metal2 from a via1 point to a track, stretched to the minimum area
proc rows::stub {net x ya yb} {
    variable stubs
    set low [expr {min($ya, $yb)}]
    set high [expr {max($ya, $yb)}]
    # short stubs grow past the terminal, away from the track
    if {$high - $low < 0.42} {
        if {$ya <= $yb} {
            set low [expr {$high - 0.42}]
        } else {
            set high [expr {$low + 0.42}]
        }
    }
    rect m2 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    set ga [gy $low]
    set gb [gy $high]
    lappend stubs [list $net [gx $x] [expr {min($ga, $gb)}] [expr {max($ga, $gb)}]]
}

# Rows are strings of columns. Even columns are diffusion {nNet pNet}, odd
# ones gates {nGate nW nL pGate pW pL}; "-" leaves a side empty. Nets with a
# track in the row's table get a metal2 stub to it; VSS and VDD diffusions
# strap to their rail. pads gives the side (n or p) from which a net's shared
# gate pads and its stubs from shared diffusions leave, or "strap" for a via on
# the n-to-p strap itself where the net's track crosses it.
proc rows::row {spec tracklist {pads {}}} {
    variable half
    variable height
    variable n_base

    array set track $tracklist
    array set pad_side $pads
    set count [llength $spec]

    # heights of the two strips
    set n_high 0.3
    set p_high 0.3
    for {set i 1} {$i < $count} {incr i 2} {
        lassign [lindex $spec $i] ng nw nl pg pw pl
        if {$ng ne "-" && $ng ne ""} { set n_high [expr {max($n_high, $nw)}] }
        if {$pg ne "-" && $pg ne ""} { set p_high [expr {max($p_high, $pw)}] }
    }
    set n_top [expr {$n_base + $n_high}]
    set p_top [expr {$height - $n_base}]
    set p_bottom [expr {$p_top - $p_high}]
    set n_pad [expr {$n_top + 0.29}]
    set p_pad [expr {$p_bottom - 0.29}]

    # track spans: net -> list of x
    array set reach {}

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $half}]
        set entry [lindex $spec $i]
        if {$i % 2 == 0} {
            # diffusion column
            lassign $entry nn pn
            set left [expr {$i > 0 ? [lindex $spec [expr {$i - 1}]] : {- 0 0 - 0 0}}]
            set right [expr {$i < $count - 1 ? [lindex $spec [expr {$i + 1}]] : {- 0 0 - 0 0}}]
            set mid(n) {}
            set mid(p) {}
            foreach side {n p} net [list $nn $pn] {
                if {$net eq "-" || $net eq ""} continue
                set widths {}
                foreach gate [list $left $right] {
                    lassign $gate ng nw nl pg pw pl
                    if {$side eq "n" && $ng ne "-" && $ng ne ""} { lappend widths $nw }
                    if {$side eq "p" && $pg ne "-" && $pg ne ""} { lappend widths $pw }
                }
                set contact_high [expr {max(0.3, [tcl::mathfunc::min {*}$widths])}]
                if {$side eq "n"} {
                    set base $n_base
                    set sign 1
                    set type ndiff
                    set contact ndc
                } else {
                    set base $p_top
                    set sign -1
                    set type pdiff
                    set contact pdc
                }
                set far [expr {$base + $sign * $contact_high}]
                rect $type [expr {$x - 0.15}] $base [expr {$x + 0.15}] $far
                set cut_a [expr {min($base + $sign * 0.07, $far - $sign * 0.07)}]
                set cut_b [expr {max($base + $sign * 0.07, $far - $sign * 0.07)}]
                set middle [expr {($cut_a + $cut_b) / 2.0}]
                set strap_a [expr {min($cut_a - 0.05, $middle - 0.225)}]
                set strap_b [expr {max($cut_b + 0.05, $middle + 0.225)}]
                rect m1 [expr {$x - 0.105}] $strap_a [expr {$x + 0.105}] $strap_b
                cut $contact [expr {$x - 0.08}] $cut_a [expr {$x + 0.08}] $cut_b
                set mid($side) $middle
                if {$net eq "VSS" && $side eq "n"} {
                    rect m1 [expr {$x - 0.105}] 0 [expr {$x + 0.105}] $strap_b
                } elseif {$net eq "VDD" && $side eq "p"} {
                    rect m1 [expr {$x - 0.105}] $strap_a [expr {$x + 0.105}] $height
                }
            }

            # stubs to tracks; a net on both sides gets one strap across
            if {$nn eq $pn && [info exists track($nn)]} {
                rect m1 [expr {$x - 0.105}] $mid(n) [expr {$x + 0.105}] $mid(p)
                set from [expr {abs($track($nn) - $mid(n)) <= abs($track($nn) - $mid(p)) ? $mid(n) : $mid(p)}]
                if {[info exists pad_side($nn)]} {
                    set from [expr {$pad_side($nn) eq "p" ? $mid(p) : $mid(n)}]
                    # "strap": the via sits on the strap at the track, with no stub along it
                    if {$pad_side($nn) eq "strap"} {
                        set from $track($nn)
                    }
                }
                via via1 $x $from
                stub $nn $x $from $track($nn)
                lappend reach($nn) $x
            } else {
                foreach side {n p} net [list $nn $pn] {
                    if {$mid($side) ne "" && [info exists track($net)]} {
                        via via1 $x $mid($side)
                        stub $net $x $mid($side) $track($net)
                        lappend reach($net) $x
                    }
                }
            }
        } else {
            # gate column
            lassign $entry ng nw nl pg pw pl
            set shared [expr {$ng ne "-" && $ng ne "" && $ng eq $pg}]
            if {$ng ne "-" && $ng ne ""} {
                rect ndiff [expr {$x - $half}] $n_base [expr {$x + $half}] [expr {$n_base + $nw}]
                rect nfet [expr {$x - $nl / 2.0}] $n_base [expr {$x + $nl / 2.0}] [expr {$n_base + $nw}]
                rect poly [expr {$x - $nl / 2.0}] [expr {$n_base - 0.18}] [expr {$x + $nl / 2.0}] $n_base
            }
            if {$pg ne "-" && $pg ne ""} {
                rect pdiff [expr {$x - $half}] [expr {$p_top - $pw}] [expr {$x + $half}] $p_top
                rect pfet [expr {$x - $pl / 2.0}] [expr {$p_top - $pw}] [expr {$x + $pl / 2.0}] $p_top
                rect poly [expr {$x - $pl / 2.0}] $p_top [expr {$x + $pl / 2.0}] [expr {$p_top + 0.18}]
            }
            if {$shared} {
                set where [expr {[info exists pad_side($ng)] && $pad_side($ng) eq "p" ? $p_pad : $n_pad}]
                rect poly [expr {$x - $nl / 2.0}] [expr {$n_base + $nw}] [expr {$x + $nl / 2.0}] [expr {$p_top - $pw}]
                gate_pad $ng $x $where track reach
            } else {
                if {$ng ne "-" && $ng ne ""} {
                    rect poly [expr {$x - $nl / 2.0}] [expr {$n_base + $nw}] [expr {$x + $nl / 2.0}] $n_pad
                    gate_pad $ng $x $n_pad track reach
                }
                if {$pg ne "-" && $pg ne ""} {
                    rect poly [expr {$x - $pl / 2.0}] $p_pad [expr {$x + $pl / 2.0}] [expr {$p_top - $pw}]
                    gate_pad $pg $x $p_pad track reach
                }
            }
        }
    }

    # Supply tracks (VSS, VSS.2, VDD...) are fed from their rail at the x listed
    # under @, and stretched to those under =; they shield one net from another.
    foreach key [array names track] {
        if {![regexp {^(VSS|VDD)(\.[0-9]+)?$} $key -> net] || ![info exists track(@$key)]} continue
        set rail [expr {$net eq "VSS" ? 0 : $height}]
        foreach x $track(@$key) {
            via via1 $x $rail
            stub $net $x $rail $track($key)
            lappend reach($key) $x
        }
        unset track(@$key)
    }

    # tracks
    variable tracks
    foreach net [array names reach] {
        set xs $reach($net)
        if {[info exists track(@$net)]} {
            lappend xs {*}$track(@$net)
        }
        if {[info exists track(=$net)]} {
            lappend xs {*}$track(=$net)
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$high - $low < 0.42} {
            set high [expr {$low + 0.42}]
        }
        set name [lindex [split $net .] 0]
        if {[info exists track(~$net)]} {
            # a short local net joined on metal2 alone, with no track above
            rect m2 [expr {$low - 0.15}] [expr {$track($net) - 0.1}] [expr {$high + 0.15}] [expr {$track($net) + 0.1}]
            variable bars
            lappend bars [list $name [gy $track($net)] [gx $low] [gx $high]]
            continue
        }
        rect m3 [expr {$low - 0.15}] [expr {$track($net) - 0.1}] [expr {$high + 0.15}] [expr {$track($net) + 0.1}]
        foreach x $reach($net) {
            via via2 $x $track($net)
        }
        lappend tracks [list $name [gy $track($net)] [gx $low] [gx $high]]
    }
}

proc rows::gate_pad {net x y trackname reachname} {
    variable height
    upvar $trackname track
    upvar $reachname reach
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]

    # a gate tied to the rail on its own side needs no track
    if {![info exists track($net)]} {
        if {$net eq "VSS" && $y < $height / 2.0} {
            rect m1 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
            return
        }
        if {$net eq "VDD" && $y > $height / 2.0} {
            rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $height
            return
        }
        error "gate net $net has no track"
    }
    via via1 $x $y
    stub $net $x $y $track($net)
    lappend reach($net) $x
}

# rails, taps and the n-well of one row across the given width
proc rows::rails {width {well ""}} {
    variable height
    variable rail
    variable n_base
    if {$well eq ""} {
        set well [expr {$height / 2.0}]
    }
    rect m1 0 [expr {-$rail}] $width $rail
    rect m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    rect psd 0.3 -0.15 [expr {$width - 0.3}] 0.15
    cut psc 0.4 -0.08 [expr {$width - 0.4}] 0.08
    rect nwell 0 $well $width [expr {$height + 0.6}]
    rect nsd 0.3 [expr {$height - 0.15}] [expr {$width - 0.3}] [expr {$height + 0.15}]
    cut nsc 0.4 [expr {$height - 0.08}] [expr {$width - 0.4}] [expr {$height + 0.08}]
}

# metal4 riser joining one net's tracks, with via3 at each (global coordinates)
proc rows::riser {x ys {net ""}} {
    variable cuts
    variable risers
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    lappend risers [list $net $x $low $high]
    paint_box m4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    foreach y $ys {
        lappend cuts [list via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    }
}

# wires of different nets that overlap on one layer
proc rows::check {} {
    variable stubs
    variable tracks
    variable risers
    set problems 0
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x low high
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other ox olow ohigh
            if {$net ne $other && abs($x - $ox) < 0.41 && $low - 0.15 < $ohigh + 0.36 && $olow - 0.15 < $high + 0.36} {
                puts "stub clash: $net and $other at x=$x ($low..$high, $olow..$ohigh)"
                incr problems
            }
        }
    }
    # metal2 bars against stubs and each other
    variable bars
    foreach bar $bars {
        lassign $bar net y low high
        foreach one $stubs {
            lassign $one other x olow ohigh
            if {$net ne $other && $x > $low - 0.56 && $x < $high + 0.56 && $y > $olow - 0.56 && $y < $ohigh + 0.56} {
                puts "bar clash: $net and $other at ($x, $y)"
                incr problems
            }
        }
    }
    foreach kind {tracks risers bars} {
        set wires [set $kind]
        set count [llength $wires]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $wires $i] net y low high
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $wires $j] other oy olow ohigh
                if {$net ne $other && $net ne "" && $other ne "" && abs($y - $oy) < 0.41
                    && $low - 0.15 < $ohigh + 0.36 && $olow - 0.15 < $high + 0.36} {
                    puts "$kind clash: $net and $other at $y ($low..$high, $olow..$ohigh)"
                    incr problems
                }
            }
        }
    }
    return $problems
}


# metal4 riser through every track of a net that reaches x (global)
proc rows::join {net x} {
    variable tracks
    set ys {}
    foreach one $tracks {
        lassign $one name y low high
        if {$name eq $net && $low - 0.01 <= $x && $x <= $high + 0.01} {
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} {
        error "riser for $net at x=$x meets [llength $ys] track"
    }
    riser $x $ys $net
}

# metal4 from a net's track at x (global) to an edge at y, for a port
proc rows::spur {net x y} {
    variable tracks
    foreach one $tracks {
        lassign $one name track low high
        if {$name eq $net && $low - 0.01 <= $x && $x <= $high + 0.01} {
            variable risers
            riser $x [list $track] $net
            lset risers end [list $net $x [expr {min($track, $y)}] [expr {max($track, $y)}]]
            paint_box m4 [expr {$x - 0.1}] [expr {min($track, $y)}] [expr {$x + 0.1}] [expr {max($track, $y)}]
            return
        }
    }
    error "no track of $net reaches x=$x"
}

# global y of a net's first track
proc rows::track_y {net} {
    variable tracks
    foreach one $tracks {
        if {[lindex $one 0] eq $net} {
            return [lindex $one 1]
        }
    }
    error "no track of $net"
}

# global y of the track of a net that reaches x (global)
proc rows::track_y_at {net x} {
    variable tracks
    foreach one $tracks {
        lassign $one name y low high
        if {$name eq $net && $low - 0.01 <= $x && $x <= $high + 0.01} {
            return $y
        }
    }
    error "no track of $net reaches x=$x"
}
