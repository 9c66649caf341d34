# deck writers of the adc bench

proc names {prefix first last} {
    set result {}
    for {set i $first} {$i <= $last} {incr i} { lappend result $prefix$i }
    return $result
}

proc names_down {prefix first last} {
    set result {}
    for {set i $last} {$i >= $first} {incr i -1} { lappend result $prefix$i }
    return $result
}

# continuation lines of at most about 100 characters
proc wrapped {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 98} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [string trimleft [join $lines \n]]
}

proc deck_head {title root} {
    set text "* $title\n"
    append text ".include $::env(SIGNOFF_HEADER)\n"
    append text ".include $::env(SIGNOFF_NETLIST)\n"
    foreach part {slice code_group end_cells clock_tree adc4_core adc4_analog} {
        append text ".include [file join $root spice $part.spice]\n"
    }
    return $text
}

proc supplies {vdd period} {
    set half [expr {$period / 2.0 - 50e-12}]
    return "Vdd vsupply 0 $vdd
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}

* sample clock from 50 ohm, 50 ps edges
Vclk clk_src 0 pulse(0 $vdd 0 50p 50p $half $period)
Rclk clk_src clk 50
"
}

proc write_function_deck {path root vvp vdd period release_edge stop} {
    set release [expr {($release_edge + 0.5) * $period}]
    set text [deck_head "adc4 function: reset, calibration and conversion with the logic" $root]
    append text "
* the instance first, so that a seed draws the same devices as in deck 2
[wrapped [concat Xadc vsupply 0 vin refp refn clk [names tap 0 64] [names park_lo 1 15] [names park_hi 1 15] [names en 0 59] calmode [names q 0 59] clkl adc4_analog]]

[supplies $vdd $period]
* reset released between edges $release_edge and [expr {$release_edge + 1}]
Vrst rst_n 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] $vdd)

* 47 MHz full-scale sine from 50 ohm
Vsin vin_src 0 sin({(vrefp + vrefn)/2} {(vrefp - vrefn)/2} 47e6 0)
Rin vin_src vin 50

* logic in Icarus, outputs 0.5 ns after the edge through 75 ps bridges
* d_cosim adds 1 ns of its own to every output unless its delay is set, so it is zeroed here
[wrapped [concat ain \[ clkl rst_n [names q 0 59] \] \[ dclk drst [names dq 0 59] \] to_logic]]
.model to_logic adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)
[wrapped [concat alogic \[ [names_down dq 0 59] drst dclk \] \[ [names_down dout 0 161] \] logic]]
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-12
[wrapped [concat aout \[ [names dout 0 161] \] \[ [names tap 0 64] [names en 0 59] calmode cal_done cal_err [names d 0 3] [names park_lo 1 15] [names park_hi 1 15] \] from_logic]]
.model from_logic dac_bridge(out_low=0 out_high=$vdd t_rise=75p t_fall=75p)

.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
[wrapped [concat save vin refp refn cal_done cal_err calmode [names d 0 3] [names q 0 59] [names tap 0 64] [names en 0 59] [names xadc.xcore.cal 1 15] [names xadc.xcore.lad 1 63] xadc.xcore.xg1.xs0.outp xadc.xcore.xg1.xs0.outn xadc.xcore.xg1.xs0.inp xadc.xcore.xg1.xs0.inn]]
tran 0.25n $stop
rusage time
linearize
[wrapped [concat wrdata [file join [file dirname $path] deck1.txt] vin refp refn cal_done cal_err calmode [names d 0 3] [names q 0 59] [names tap 0 64] [names en 0 59] [names xadc.xcore.cal 1 15] [names xadc.xcore.lad 1 63]]]
[wrapped [concat wrdata [file join [file dirname $path] deck1_nodes.txt] vin xadc.xcore.cal1 xadc.xcore.lad4 xadc.xcore.xg1.xs0.outp xadc.xcore.xg1.xs0.outn xadc.xcore.xg1.xs0.inp xadc.xcore.xg1.xs0.inn q0 tap4 calmode]]
.endc
.end
"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_trip_deck {path root vdd period assigned starts step steps name} {
    set stop [expr {($steps + 2) * $period}]
    set text [deck_head "adc4 fine trip points of the assigned comparators" $root]
    set inputs {}
    set enables {}
    for {set k 0} {$k < 60} {incr k} {
        lappend inputs [expr {$k in $assigned ? "in$k" : "park"}]
        lappend enables [expr {$k in $assigned ? "vsupply" : "0"}]
    }
    set taps [lrepeat 64 0]
    lappend taps vsupply
    set parks [concat [lrepeat 15 0] [lrepeat 12 vsupply] [lrepeat 3 0]]
    append text "
* the core whole and first, so that the seed draws the same devices as in deck 1
[wrapped [concat Xcore vsupply 0 $inputs refp refn clk $taps $parks $enables 0 [names q 0 59] clkl adc4_core]]

[supplies $vdd $period]
Vpark park 0 {(vrefp + vrefn)/2}

* a staircase on each assigned input, stepped in 50 ps while the clock is low, from 50 ohm
* with the rest of the VIN bus as its load; a bare slice input stopped ngspice on 'timestep too small'
"
    foreach k $assigned {
        set start [dict get $starts $k]
        set points [list 0 $start]
        for {set i 1} {$i <= $steps} {incr i} {
            set t [expr {($i - 0.4) * $period}]
            lappend points $t [expr {$start + ($i - 1) * $step}] [expr {$t + 50e-12}] [expr {$start + $i * $step}]
        }
        append text "[wrapped [concat Vin$k in${k}_src 0 pwl( $points )]]\n"
        append text "Rin$k in${k}_src in$k 50\n"
        append text "Cbus$k in$k 0 150f\n"
    }
    set saved {}
    foreach k $assigned { lappend saved q$k }
    write_transient_deck $path $text $name $saved $stop
}

# a deck's text with a transient to stop, its saved vectors written to NAME.txt beside it
proc write_transient_deck {path text name saved stop} {
    append text "
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
[wrapped [concat save $saved]]
tran 0.25n $stop
rusage time
linearize
[wrapped [concat wrdata [file join [file dirname $path] $name.txt] $saved]]
.endc
.end
"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
