# The real-number model's parameter file, its runs in Icarus and its figures

namespace eval ::adc4model {}

# figures: dict of trip (60 V), kick, cal_error (15 V each), aperture (15 ns), tap (65 ratios),
# noise (V rms), clk_to_q and clock_delay (ns)
proc ::adc4model::write_params {path figures} {
    set lengths {trip 60 kick 15 cal_error 15 aperture 15 tap 65}
    dict for {name length} $lengths {
        if {[llength [dict get $figures $name]] != $length} {
            error "model parameters: $name has [llength [dict get $figures $name]] values, $length expected"
        }
    }
    set channel [open $path w]
    puts $channel "# adc4 model parameters from the block benches (written by benches/model/model_lib.tcl)"
    set index 0
    foreach value [dict get $figures trip] {
        puts $channel [format "trip %d %.7g" $index $value]
        incr index
    }
    foreach name {kick cal_error aperture} {
        set index 1
        foreach value [dict get $figures $name] {
            puts $channel [format "%s %d %.7g" $name $index $value]
            incr index
        }
    }
    set index 0
    foreach value [dict get $figures tap] {
        puts $channel [format "tap %d %.9g" $index $value]
        incr index
    }
    foreach name {noise clk_to_q clock_delay} {
        puts $channel [format "%s 0 %.7g" $name [dict get $figures $name]]
    }
    puts $channel "end"
    close $channel
}

# one run of the logic around the model; returns dict cal_cycles cal_err en codes
proc ::adc4model::run {vvp params seed samples cycles codes} {
    if {![file exists $vvp]} {
        error "$vvp is missing: run make first"
    }
    if {[catch {exec vvp -N $vvp +adc4_params=$params +adc4_seed=$seed +samples=$samples \
                    +cycles=$cycles +codes=$codes 2>@1} output]} {
        error "the model's run failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|.*[Ee]rror).*$} $output line]} {
        error "the model's run reported: $line"
    }
    return [read_result $codes $samples]
}

proc ::adc4model::read_result {path samples} {
    set channel [open $path r]
    set result [dict create en {} codes {}]
    set ended 0
    while {[gets $channel line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended} {
            close $channel
            error "$path: text after its end line"
        }
        switch -- [lindex $line 0] {
            cal_cycles - cal_err - tap_faults {
                dict set result [lindex $line 0] [lindex $line 1]
            }
            en { dict lappend result en [lindex $line 2] }
            code { dict lappend result codes [lindex $line 1] }
            end { set ended 1 }
            default {
                close $channel
                error "$path: cannot read '$line'"
            }
        }
    }
    close $channel
    if {!$ended} {
        error "$path ends before its end line"
    }
    if {[llength [dict get $result en]] != 60 || [llength [dict get $result codes]] != $samples} {
        error "$path holds [llength [dict get $result en]] enables and [llength [dict get $result codes]] codes"
    }
    if {[dict get $result tap_faults] > 0} {
        error "$path: TAP was not one-hot at [dict get $result tap_faults] decisions"
    }
    return $result
}

# conversion trips of the enabled comparators, as the model takes them: the trip bench's figure
# less the kick of the mates that are gated in conversion
proc ::adc4model::conversion_trips {figures en} {
    set trips {}
    for {set k 0} {$k < 60} {incr k} {
        if {![lindex $en $k]} continue
        set group [expr {$k / 4}]
        set mates 0
        for {set j [expr {4 * $group}]} {$j < 4 * $group + 4} {incr j} {
            if {$j != $k && [lindex $en $j]} { incr mates }
        }
        set kick [lindex [dict get $figures kick] $group]
        lappend trips [expr {[lindex [dict get $figures trip] $k] - $kick * (3 - $mates) / 3.0}]
    }
    return $trips
}
