# Block benches of the model: the trip search of all 60 comparators, and the short decks of
# benches/blocks run with the bench's models and mismatch draw

namespace eval ::adc4model {
    variable search_steps 8
    variable search_span 179.2e-3
}

# Every comparator on its own input, all enabled in conversion, so each group's four comparators
# are clocked as in calibration. Each input follows a binary search about its comparator's
# threshold, one step every two cycles: a 1 pF integrator, charged by a current pulse 2.3 ns after
# the decision edge whose sign is the latch output's, sets the level, so that each level has a
# whole cycle to settle behind the slice's input switch before it is decided. A latch still
# resolving at the pulse moves its integrator less than a full step, so the bench takes every level
# from the integrator itself.
#
# At ss_cold a decision within a millivolt of the trip reaches the latch output as late as 2.1 ns
# after the edge, so the pulse waits until 2.3 ns, and the decision is read at the pulse's end.
# The next edge's decision reaches the latch output no earlier than 2.9 ns (ff_hot).
# The deck stops at the edge after the last step, since the last level is read just before it.
proc ::adc4model::step_size {i} {
    variable search_span
    return [expr {$search_span / 2 ** ($i + 2)}]
}

proc ::adc4model::decision_edge {i} {
    return [expr {2 * $i + 2}]
}

proc ::adc4model::write_trip_deck {path root vdd period refn refp} {
    variable search_steps
    set lsb [expr {($refp - $refn) / 16.0}]
    set inputs [names in 0 59]
    set taps [lrepeat 64 0]
    lappend taps vsupply
    set parks [concat [lrepeat 15 0] [lrepeat 12 vsupply] [lrepeat 3 0]]
    set stop [expr {[decision_edge $search_steps] * $period}]
    set text [deck_head "adc4 trip points of all 60 comparators in conversion" $root]
    append text "
* the core whole and first, so that the seed draws the same devices as in the other decks
[wrapped [concat Xcore vsupply 0 $inputs refp refn clk $taps $parks [lrepeat 60 vsupply] 0 [names q 0 59] clkl adc4_core]]

[supplies $vdd $period]
* search steps: a current density in V/ns on the 1 pF integrators, 0.25 ns wide in all
"
    set points {0 0}
    for {set i 0} {$i < $search_steps} {incr i} {
        set start [expr {[decision_edge $i] * $period + 2.3e-9}]
        set height [expr {[step_size $i] / 0.25}]
        lappend points $start 0 [expr {$start + 50e-12}] $height \
            [expr {$start + 250e-12}] $height [expr {$start + 300e-12}] 0
    }
    append text "[wrapped [concat Vstep step 0 pwl( $points )]]\n"
    append text "
* each input from 50 ohm with the rest of the VIN bus as its load; the integrator starts at the
* threshold through 1 Gohm and moves down after a high decision, up after a low one
"
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {$refn + ($k / 4 + 1) * $lsb}]
        append text "Vmid$k mid$k 0 $middle\nRlvl$k lvl$k mid$k 1g\nClvl$k lvl$k 0 1p\n"
        append text "Bstep$k 0 lvl$k I = -1e-3*v(step)*tanh(10*(2*v(q$k)/$vdd - 1))\n"
        append text "Bin$k in${k}_src 0 V = v(lvl$k)\nRin$k in${k}_src in$k 50\nCbus$k in$k 0 150f\n"
    }
    set saved [concat [names q 0 59] [names lvl 0 59]]
    write_transient_deck $path $text trips $saved $stop
}

# Each channel's levels are read from its integrator just before each decision edge, and its
# latch output just before the next step. A level must move the way its decision says, by at least
# half a step. The trip lies between the highest level read low and the lowest read high, and a
# channel whose levels all read high (or all low) has its trip below (above) the span.
proc ::adc4model::trips {dir root vdd period refn refp} {
    variable search_steps
    set lsb [expr {($refp - $refn) / 16.0}]
    write_trip_deck [file join $dir trips.sp] $root $vdd $period $refn $refp
    run_deck $dir trips
    set run [read_table [file join $dir trips.txt]]
    set trips {}
    set beyond {}
    set widest 0.0
    for {set k 0} {$k < 60} {incr k} {
        set low ""
        set high ""
        for {set i 0} {$i < $search_steps} {incr i} {
            set edge [expr {[decision_edge $i] * $period}]
            set level [sample $run lvl$k [expr {$edge - 0.1e-9}]]
            set next [sample $run lvl$k [expr {[decision_edge [expr {$i + 1}]] * $period - 0.1e-9}]]
            set move [expr {$next - $level}]
            if {[sample $run q$k [expr {$edge + 2.6e-9}]] > $vdd / 2.0} {
                if {$high eq "" || $level < $high} { set high $level }
                set move [expr {-$move}]
            } else {
                if {$low eq "" || $level > $low} { set low $level }
            }
            if {$move < 0.5 * [step_size $i]} {
                error "comparator $k, step $i: its level moved [format %.3f [expr {1e3 * $move}]] mV the way of its decision, less than half of [format %.3f [expr {1e3 * [step_size $i]}]] mV"
            }
        }
        if {$low ne "" && $high ne "" && $low >= $high} {
            error "comparator $k read [format %.5f $low] V low and [format %.5f $high] V high: its decisions disagree"
        }
        if {$low eq "" || $high eq ""} {
            lappend trips [expr {$low eq "" ? $high - [step_size 0] : $low + [step_size 0]}]
            lappend beyond $k
        } else {
            lappend trips [expr {($low + $high) / 2.0}]
            set widest [expr {max($widest, $high - $low)}]
        }
    }
    return [dict create trips $trips beyond $beyond widest_mv [expr {1e3 * $widest}]]
}

# a plain deck with the bench's header, run in the bench's folder; returns its figures
proc ::adc4model::block_deck {dir root source} {
    set name [file rootname [file tail $source]]
    set channel [open $source r]
    set title [gets $channel]
    set body [read $channel]
    close $channel
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [string map [list \$ROOT $root \$PDK_ROOT $::env(PDK_ROOT)] $body]
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {run_deck $dir $name} message]
    cd $here
    if {$failed} {
        error $message
    }
    set figures [dict create]
    foreach line [split [read_text [file join $dir $name.log]] \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: figure $key is '$value', not a number"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# every block bench of the model at this corner and seed, as the model's figures; each figure is
# printed under its own name as well. A static calibration needs neither the sampling instants nor
# the noise, so with static set the aperture and noise decks are left out and the model samples
# at the clock tree's 0.3 ns insertion budget; cal_error, when given, stands in for the CAL-path
# deck with one signed error a group.
proc ::adc4model::block_figures {dir root vdd refn refp {static 0} {cal_error {}}} {
    set lsb [expr {($refp - $refn) / 16.0}]
    set period 2.5e-9
    set decks [expr {$static ? {kick ladder} : {kick aperture noise ladder}}]
    set found [dict create]
    foreach deck $decks {
        set found [dict merge $found [block_deck $dir $root [file join $root benches blocks $deck.sp]]]
    }
    if {![llength $cal_error]} {
        set found [dict merge $found [block_deck $dir $root [file join $root benches cal_path.sp]]]
    } elseif {[llength $cal_error] != 15} {
        error "cal_error needs 15 values, one a group"
    }
    if {$static} {
        dict set found aperture_low_ps 300.0
        dict set found aperture_high_ps 300.0
        dict set found noise_uv_rms 0.0
    }
    dict for {name value} $found {
        puts "$name = $value"
    }
    foreach name {kick_low_mv kick_high_mv aperture_low_ps aperture_high_ps noise_uv_rms} {
        if {![dict exists $found $name]} {
            error "no figure $name from the block benches"
        }
    }
    if {![llength $cal_error]} {
        foreach name {cal_error_g3_mv cal_error_g13_mv cal_error_g15_mv} {
            if {![dict exists $found $name]} {
                error "no figure $name from the CAL-path bench"
            }
        }
    }

    set search [trips $dir $root $vdd $period $refn $refp]
    puts "trips_beyond_search = [llength [dict get $search beyond]]"
    puts "trip_bracket_max_mv = [format %.3g [dict get $search widest_mv]]"

    # by threshold level between the two ends of the range, and the CAL error by group between
    # the three groups that the CAL-path bench clocks
    set kick {}
    set aperture {}
    set interpolated {}
    for {set g 1} {$g <= 15} {incr g} {
        set share [expr {$g * $lsb / ($refp - $refn)}]
        lappend kick [expr {1e-3 * ((1 - $share) * [dict get $found kick_low_mv] + $share * [dict get $found kick_high_mv])}]
        lappend aperture [expr {1e-3 * ((1 - $share) * [dict get $found aperture_low_ps] + $share * [dict get $found aperture_high_ps])}]
        if {[llength $cal_error]} continue
        set g3 [dict get $found cal_error_g3_mv]
        set g13 [dict get $found cal_error_g13_mv]
        set g15 [dict get $found cal_error_g15_mv]
        if {$g <= 3} {
            set error_mv $g3
        } elseif {$g <= 13} {
            set error_mv [expr {$g3 + ($g - 3) / 10.0 * ($g13 - $g3)}]
        } else {
            set error_mv [expr {$g13 + ($g - 13) / 2.0 * ($g15 - $g13)}]
        }
        lappend interpolated [expr {1e-3 * $error_mv}]
    }
    if {![llength $cal_error]} {
        set cal_error $interpolated
    }

    set ratios [ladder_ratios [file join $dir ladder_taps.txt] $refn $refp]

    # The model's figures do not depend on clock-to-Q while it stays below a cycle, so it takes
    # the timing budget's 1.0 ns, and the logic branch the tree's 0.3 ns insertion budget.
    return [dict create trip [dict get $search trips] kick $kick cal_error $cal_error \
                aperture $aperture tap $ratios noise [expr {1e-6 * [dict get $found noise_uv_rms]}] \
                clk_to_q 1.0 clock_delay 0.3]
}

# tap voltages written by the ladder deck, as shares of REFP - REFN
proc ::adc4model::ladder_ratios {path refn refp} {
    set channel [open $path r]
    set volts [dict create]
    set header [gets $channel]
    if {$header ne "tap_index tap_volts" && [string trim [regsub -all {\s+} $header " "]] ne "tap_index tap_volts"} {
        close $channel
        error "$path does not start with the ladder deck's header"
    }
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        lassign $line index value
        if {[llength $line] != 2 || ![string is double -strict $index] || ![string is double -strict $value]
            || $index != round($index)} {
            close $channel
            error "$path: '$line' is not a tap and a voltage"
        }
        dict set volts [expr {int(round($index))}] $value
    }
    close $channel
    set ratios {}
    for {set t 0} {$t <= 64} {incr t} {
        if {![dict exists $volts $t]} {
            error "$path has no voltage for tap $t"
        }
        lappend ratios [expr {([dict get $volts $t] - $refn) / ($refp - $refn)}]
    }
    return $ratios
}
