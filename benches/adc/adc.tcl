# adc4 function and linearity bench: calibration and a short sine with the logic, then fine trip points

set root [pwd]
source [file join $root meas adc4meas.tcl]
namespace import ::adc4meas::trip_figures
source [file join $root benches adc decks.tcl]
source [file join $root benches adc runs.tcl]
source [file join $root benches model blocks.tcl]
source [file join $root benches model model_lib.tcl]

set dir [env_value SIGNOFF_DIR]
set vdd [env_value SIGNOFF_VDD]
set refp [env_value SIGNOFF_VREFP]
set refn [env_value SIGNOFF_VREFN]
set lsb [expr {($refp - $refn) / 16.0}]
set vvp [file join $root build logic adc4_logic.vvp]
set model_vvp [file join $root build logic tb_model.vvp]
foreach path [list $vvp $model_vvp] {
    if {![file exists $path]} {
        error "$path is missing: run make first"
    }
}

# timing of both decks
set period 2.5e-9
set release_edge 3
set latency 3

proc high {table name t} {
    return [expr {[sample $table $name $t] > $::vdd / 2.0}]
}

# bench clock edge n after reset release (edge 1 is the first rising edge after it)
proc edge_time {n} {
    return [expr {($::release_edge + $n) * $::period}]
}

# deck 1: reset, calibration and 16 conversions
set conversions 16
set first_decision 73
set last_edge [expr {$first_decision + $conversions - 1 + $latency}]
set stop [expr {[edge_time $last_edge] + 2.0e-9}]
write_function_deck [file join $dir deck1.sp] $root $vvp $vdd $period $release_edge $stop
set log1 [run_deck $dir deck1]
set run1 [read_table [file join $dir deck1.txt]]

# calibration windows: group j sees taps 4j-12 to 4j+12 on its own CAL node
proc window_low {group} { return [expr {max(0, 4 * $group - 12)}] }
proc window_high {group} { return [expr {min(64, 4 * $group + 12)}] }

proc cal_node {group} { return xadc.xcore.cal$group }
proc tap_node {tap} {
    if {$tap == 0} { return refn }
    if {$tap == 64} { return refp }
    return xadc.xcore.lad$tap
}

# recorded trip taps, inside each comparator's window; TAP must be one-hot at every decision.
# A comparator already high at its window's lowest tap is marked below it, one never high up to
# its highest tap above it: the engine takes neither.
set trip_tap [dict create]
set outside_window [dict create]
set cal_path_error 0.0
set cal_path_worst ""
set cal_error_sum [lrepeat 16 0.0]
set cal_error_count [lrepeat 16 0]
for {set n 3} {$n <= 67} {incr n} {
    set decided [expr {[edge_time $n] - 0.25e-9}]
    set selected {}
    for {set tap 0} {$tap <= 64} {incr tap} {
        if {[high $run1 tap$tap $decided]} { lappend selected $tap }
    }
    if {[llength $selected] != 1} {
        error "edge $n: TAP is not one-hot ([llength $selected] high: $selected)"
    }
    set tap [lindex $selected 0]

    # each local CAL node against its selected tap at the bench clock edge, just before the
    # slices decide
    for {set group 1} {$group <= 15} {incr group} {
        if {$tap < [window_low $group] || $tap > [window_high $group]} continue
        set signed_mv [expr {1e3 * ([sample $run1 [cal_node $group] [edge_time $n]]
                                    - [sample $run1 [tap_node $tap] [edge_time $n]])}]
        set error_mv [expr {abs($signed_mv)}]
        lset cal_error_sum $group [expr {[lindex $cal_error_sum $group] + $signed_mv}]
        lset cal_error_count $group [expr {[lindex $cal_error_count $group] + 1}]
        if {$error_mv > $cal_path_error} {
            set cal_path_error $error_mv
            set cal_path_worst "group $group, tap $tap, edge $n"
        }
    }

    set latched [expr {[edge_time $n] + 2.25e-9}]
    for {set k 0} {$k < 60} {incr k} {
        set group [expr {$k / 4 + 1}]
        if {[dict exists $trip_tap $k] || [dict exists $outside_window $k]} continue
        if {$tap < [window_low $group] || $tap > [window_high $group]} continue
        if {[high $run1 q$k $latched]} {
            if {$tap == [window_low $group]} {
                dict set outside_window $k below
            } else {
                dict set trip_tap $k $tap
            }
        } elseif {$tap == [window_high $group]} {
            dict set outside_window $k above
        }
    }
}

# calibration done
set done_time ""
foreach t [dict get $run1 time] v [dict get $run1 cal_done] {
    if {$v > $vdd / 2.0} {
        set done_time $t
        break
    }
}
if {$done_time eq ""} {
    error "CAL_DONE never rose"
}
set cal_cycles 0
for {set n 1} {[edge_time $n] < $done_time} {incr n} {
    incr cal_cycles
}
set cal_err [high $run1 cal_err [expr {$stop - 0.1e-9}]]

# assignment: the comparators left enabled
set assigned {}
for {set k 0} {$k < 60} {incr k} {
    if {[high $run1 en$k [expr {$stop - 0.1e-9}]]} { lappend assigned $k }
}

puts "recorded trip taps (comparator: tap, * assigned)"
set line ""
for {set k 0} {$k < 60} {incr k} {
    if {[dict exists $trip_tap $k]} {
        set tap [dict get $trip_tap $k]
    } elseif {[dict exists $outside_window $k]} {
        set tap [expr {[dict get $outside_window $k] eq "below" ? "<" : ">"}]
    } else {
        error "comparator $k has neither a trip tap nor an outside mark"
    }
    append line [format "%3d:%-4s%s " $k $tap [expr {$k in $assigned ? "*" : " "}]]
    if {$k % 4 == 3} {
        puts "  group [expr {$k / 4 + 1}]  $line"
        set line ""
    }
}
puts "calibration done [format %.2f [expr {$done_time * 1e9}]] ns, cycle $cal_cycles after release"
puts "cal_path_error_mv = [format %.4g $cal_path_error]"
puts "cal_path_error worst at $cal_path_worst"
puts "cosim_lag_max_ps = [format %.4g [dict get $log1 cosim_lag_max_ps]]"
puts "cosim_reports = [dict get $log1 cosim_reports]"

# spread of the comparator offsets from the recorded taps (quarter-LSB resolution)
set sum 0.0
set squares 0.0
dict for {k tap} $trip_tap {
    set offset [expr {($tap - 0.5) / 4.0 - ($k / 4 + 1)}]
    set sum [expr {$sum + $offset}]
    set squares [expr {$squares + $offset * $offset}]
}
set count [dict size $trip_tap]
if {$count > 1} {
    set mean [expr {$sum / $count}]
    puts "offset_mean_taps_lsb = [format %.4g $mean]"
    puts "offset_sigma_taps_lsb = [format %.4g [expr {sqrt(max(0.0, ($squares - $count * $mean * $mean) / ($count - 1)))}]]"
}

# conversions against the ideal quantizer at each decision edge
set code_errors 0
set codes {}
for {set n $first_decision} {$n < $first_decision + $conversions} {incr n} {
    set vin [sample $run1 vin [expr {[edge_time $n] + 0.12e-9}]]
    set ideal [expr {max(0, min(15, int(floor(($vin - $refn) / $lsb))))}]
    set read_at [expr {[edge_time [expr {$n + $latency}]] + 1.5e-9}]
    set code 0
    foreach bit {0 1 2 3} {
        incr code [expr {[high $run1 d$bit $read_at] << $bit}]
    }
    lappend codes $code
    if {abs($code - $ideal) > 1} { incr code_errors }
    puts [format "  edge %2d  vin %.4f V  ideal %2d  code %2d" $n $vin $ideal $code]
}

puts "code_errors = $code_errors"
puts "cal_cycles = $cal_cycles"
puts "cal_err = $cal_err"
puts "assigned_comparators = [llength $assigned]"
# a comparator whose offset puts it beyond the ramp's ends never trips, or trips on tap 0
set below 0
dict for {k side} $outside_window {
    if {$side eq "below"} { incr below }
}
puts "comparators_below_window = $below"
puts "comparators_above_window = [expr {[dict size $outside_window] - $below}]"

# deck 2: a staircase of 1 mV steps on each assigned slice input, 0.6 LSB either side of the
# middle of its recorded tap interval. That holds the local CAL node's error and the kick
# difference between calibration and conversion several times over, and one pass of 32 cycles
# costs less than a coarse and a fine pass.
proc staircase_trips {name starts step steps} {
    global dir root vdd period assigned
    write_trip_deck [file join $dir $name.sp] $root $vdd $period $assigned $starts $step $steps $name
    run_deck $dir $name
    set run [read_table [file join $dir $name.txt]]
    set found [dict create]
    foreach k $assigned {
        # the trip follows the last low decision, so a latch left high by the start-up is ignored
        set last_low 0
        for {set n 1} {$n <= $steps} {incr n} {
            if {![high $run q$k [expr {$n * $period + 2.25e-9}]]} {
                set last_low $n
            }
        }
        if {$last_low == 0 || $last_low == $steps} {
            error "comparator $k did not trip within its staircase in $name"
        }
        dict set found $k [expr {[dict get $starts $k] + ($last_low + 0.5) * $step}]
    }
    return $found
}

set step [expr {0.04 * $lsb}]
set steps 30
set starts [dict create]
foreach k $assigned {
    set centre [expr {$refn + ([dict get $trip_tap $k] - 0.5) * $lsb / 4.0}]
    dict set starts $k [expr {$centre - $steps / 2 * $step}]
}
set fine [staircase_trips deck2 $starts $step $steps]

set trips {}
set outside 0
foreach k $assigned {
    set found [dict get $fine $k]
    lappend trips $found
    set tap [dict get $trip_tap $k]
    set low [expr {$refn + ($tap - 1) * $lsb / 4.0}]
    set high [expr {$refn + $tap * $lsb / 4.0}]
    if {$found < $low || $found > $high} { incr outside }
    puts [format "  comparator %2d  trip %.5f V  recorded tap %2d (%.5f to %.5f V)" $k $found $tap $low $high]
}
if {[llength $trips] != 15} {
    error "[llength $trips] thresholds assigned, figures need 15"
}

# linearity after calibration, from the fine trip points
set after [trip_figures $refn $refp $trips]
foreach name {dnl_lsb missing_codes inl_lsb inl_endpoint_lsb offset_lsb gain_error_pct} {
    puts "$name = [format %.4g [dict get $after $name]]"
}
puts "trips_outside_tap = $outside"

# mean shift between calibration and conversion: fine trip less the middle of the recorded tap
# interval, over the assigned comparators
set shift 0.0
foreach k $assigned {
    set middle [expr {$refn + ([dict get $trip_tap $k] - 0.5) * $lsb / 4.0}]
    set shift [expr {$shift + ([dict get $fine $k] - $middle) / $lsb}]
}
puts "cal_shift_lsb = [format %.4g [expr {$shift / [llength $assigned]}]]"

# the same from recorded taps alone, and before calibration (first comparator of each group).
# A comparator outside its window is placed half a tap beyond the window's end, which bounds it.
proc tap_voltages {comparators} {
    set volts {}
    foreach k $comparators {
        set group [expr {$k / 4 + 1}]
        if {[dict exists $::trip_tap $k]} {
            set tap [dict get $::trip_tap $k]
        } elseif {[dict get $::outside_window $k] eq "below"} {
            set tap [window_low $group]
        } else {
            set tap [expr {[window_high $group] + 1}]
        }
        lappend volts [expr {$::refn + ($tap - 0.5) * $::lsb / 4.0}]
    }
    return $volts
}
set from_taps [trip_figures $refn $refp [tap_voltages $assigned]]
puts "dnl_taps_lsb = [format %.4g [dict get $from_taps dnl_lsb]]"
set firsts {}
for {set j 0} {$j < 15} {incr j} { lappend firsts [expr {4 * $j}] }
set before [trip_figures $refn $refp [tap_voltages $firsts]]
foreach name {dnl_lsb missing_codes inl_lsb offset_lsb} {
    puts "[string map {_lsb _before_cal_lsb missing_codes missing_codes_before_cal} $name] = [format %.4g [dict get $before $name]]"
}

set channel [open [file join $dir assigned_trips.txt] w]
puts $channel "# fine trip points of the assigned comparators, deck 2"
puts $channel "refn $refn"
puts $channel "refp $refp"
set index 1
foreach value [lsort -real $trips] {
    puts $channel "trip $index $value"
    incr index
}
puts $channel "end"
close $channel

# The model of this instance, from its own block benches and calibrated by the engine, against
# the transistors' DNL from deck 2. Deck 1 has every group's CAL node against its tap at each
# decision in its window, so its signed mean stands in for the CAL-path deck, which clocks only
# three groups. The devices are silent in a transient, so the model runs without noise here.
# model_dnl_error is judged on the mismatch seeds, so a run on nominal devices leaves it out.
set model ""
if {[env_value SIGNOFF_SEED] ne ""} {
    set cal_error {}
    for {set group 1} {$group <= 15} {incr group} {
        lappend cal_error [expr {1e-3 * [lindex $cal_error_sum $group] / [lindex $cal_error_count $group]}]
    }
    set figures [::adc4model::block_figures $dir $root $vdd $refn $refp 1 $cal_error]
    set params [file join $dir model_params.txt]
    ::adc4model::write_params $params $figures
    set model_run [::adc4model::run $model_vvp $params 1 0 0 [file join $dir model_calibration.txt]]
    set model_en [dict get $model_run en]
    set model_trips [::adc4model::conversion_trips $figures $model_en]
    if {[llength $model_trips] != 15} {
        error "the model's calibration enabled [llength $model_trips] comparators"
    }
    set model [trip_figures $refn $refp $model_trips]
    set same 0
    foreach k $assigned {
        if {[lindex $model_en $k]} { incr same }
    }
    set difference 0.0
    foreach ours [dict get $model dnl] theirs [dict get $after dnl] {
        set difference [expr {max($difference, abs($ours - $theirs))}]
    }
    puts "model_dnl_lsb = [format %.4g [dict get $model dnl_lsb]]"
    puts "model_inl_lsb = [format %.4g [dict get $model inl_lsb]]"
    puts "model_same_assignment = $same"
    puts "model_dnl_error_lsb = [format %.4g $difference]"
}

# per-code figures for the datasheet's plots
set channel [open [file join $dir linearity.txt] w]
puts $channel "# adc bench: DNL and INL by code after calibration (deck 2), before calibration (first"
puts $channel "# comparator of each group, recorded taps), of the model, and offsets in LSB"
set sets [list after $after before $before]
if {$model ne ""} {
    lappend sets model $model
}
foreach {name figures} $sets {
    set code 1
    foreach value [dict get $figures dnl] {
        puts $channel "dnl_$name $code $value"
        incr code
    }
    set code 1
    foreach value [dict get $figures inl] {
        puts $channel "inl_$name $code $value"
        incr code
    }
}
set k 0
foreach volts [tap_voltages [lsort -integer [concat [dict keys $trip_tap] [dict keys $outside_window]]]] {
    puts $channel "offset_before $k [expr {($volts - $refn) / $lsb - ($k / 4 + 1)}]"
    incr k
}
set threshold 1
foreach value [lsort -real $trips] {
    puts $channel "offset_after $threshold [expr {($value - $refn) / $lsb - $threshold}]"
    incr threshold
}
puts $channel "end"
close $channel
