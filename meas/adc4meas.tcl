# adc4 static and dynamic figures: DNL, INL, missing codes, SNDR

package require Tcl 8.6
package provide adc4meas 1.0

namespace eval ::adc4meas {
    namespace export worst read_trips trip_figures trip_file_figures \
        read_histogram code_histogram histogram_figures \
        histogram_file_figures sine_fit sndr simulator_log
}

# Value checks

# Files and lists take plain decimal numbers only. We avoid [string is
# double] and [expr] on the raw text because they accept hex, Inf and NaN,
# and treat a leading zero as octal.
proc ::adc4meas::Number {text where} {
    if {![regexp {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    scan $text %g value
    if {abs($value) == Inf} {
        error "$where: '$text' is out of range"
    }
    return $value
}

proc ::adc4meas::Count {text where} {
    if {![regexp {^[0-9]{1,15}$} $text]} {
        error "$where: '$text' is not a count (a non-negative integer)"
    }
    scan $text %d value
    return $value
}

proc ::adc4meas::Code {text where} {
    if {![regexp {^[0-9]{1,2}$} $text]} {
        error "$where: '$text' is not a code"
    }
    scan $text %d value
    if {$value > 15} {
        error "$where: code $value is outside 0 to 15"
    }
    return $value
}

proc ::adc4meas::ReadText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Worst entry

# Returns {value index} of the entry with the largest magnitude, sign kept.
# The index counts from $first. On a tie of magnitudes the earlier entry wins.
proc ::adc4meas::worst {values {first 0}} {
    if {[llength $values] == 0} {
        error "worst: empty list"
    }
    set index $first
    set best ""
    set at ""
    foreach text $values {
        set value [Number $text "worst: entry $index"]
        if {$best eq "" || abs($value) > abs($best)} {
            set best $value
            set at $index
        }
        incr index
    }
    return [list $best $at]
}

# Statement lines of a record file as {where fields} pairs, with whether 'end' came and how many
# statement lines there were; comments and blank lines are skipped
proc ::adc4meas::Statements {path} {
    set statements {}
    set ended 0
    set lines 0
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        incr lines
        if {$ended} {
            error "$where: text after 'end'"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "end"} {
            if {[llength $fields] != 1} {
                error "$where: expected 'end' alone"
            }
            set ended 1
        } else {
            lappend statements $where $fields
        }
    }
    return [list $statements $ended $lines]
}

proc ::adc4meas::Finished {path ended lines} {
    if {$lines == 0} {
        error "$path: empty file"
    }
    if {!$ended} {
        error "$path: no 'end' line, file truncated"
    }
}

# Trip record reader

# One trip record per file, one statement per line:
#
#     # comment (whole lines only; blank lines are ignored)
#     refn 0.6
#     refp 1.0
#     trip 1 0.62513
#     ...
#     trip 15 0.97488
#     end
#
# refn and refp are given once each, in volts. Every threshold 1 to 15 has
# exactly one trip line, in any order, with its trip voltage in volts.
# Numbers are plain decimals (0.625, -1.5e-3). The record must close with
# end, and only comments may follow it. Anything else raises an error, so
# a truncated or garbled file never yields figures.
proc ::adc4meas::read_trips {path} {
    set refn ""
    set refp ""
    set trips [dict create]
    lassign [Statements $path] statements ended lines

    foreach {where fields} $statements {
        set keyword [lindex $fields 0]
        switch -- $keyword {
            refn - refp {
                if {[llength $fields] != 2} {
                    error "$where: expected '$keyword VOLTAGE'"
                }
                if {[set $keyword] ne ""} {
                    error "$where: $keyword given twice"
                }
                set $keyword [Number [lindex $fields 1] $where]
            }
            trip {
                if {[llength $fields] != 3} {
                    error "$where: expected 'trip INDEX VOLTAGE'"
                }
                lassign $fields - index voltage
                if {![regexp {^(?:[1-9]|1[0-5])$} $index]} {
                    error "$where: threshold '$index' is not 1 to 15"
                }
                if {[dict exists $trips $index]} {
                    error "$where: threshold $index given twice"
                }
                dict set trips $index [Number $voltage $where]
            }
            default {
                error "$where: unknown statement '$keyword'"
            }
        }
    }

    Finished $path $ended $lines
    foreach keyword {refn refp} {
        if {[set $keyword] eq ""} {
            error "$path: no $keyword line"
        }
    }
    set absent {}
    for {set index 1} {$index <= 15} {incr index} {
        if {![dict exists $trips $index]} {
            lappend absent $index
        }
    }
    if {[llength $absent]} {
        error "$path: no trip line for threshold [join $absent {, }]"
    }

    set voltages {}
    for {set index 1} {$index <= 15} {incr index} {
        lappend voltages [dict get $trips $index]
    }
    return [dict create refn $refn refp $refp trips $voltages]
}

# Static figures from trip voltages

# The code is the ones-count of the 15 comparators, so transition k is the
# k-th smallest trip voltage, whatever comparator it came from. Code k
# spans transitions k and k+1 (code 0 is below transition 1, code 15 above
# transition 15). Figures are in ideal LSB, Q = (refp - refn)/16, unless the
# name says otherwise.
#
# INL follows IEEE Std 1241-2010, "IEEE Standard for Terminology and Test
# Methods for Analog-to-Digital Converters", in its section on integral
# nonlinearity (independently based and terminal-based INL). We implement the
# usual reading of it: the independently based INL of transition k is its
# distance from the least-squares line through (k, T[k]), which takes out
# offset and gain, and the terminal-based (end-point) INL is its distance from
# the line through T[1] and T[15]. Both are divided by the ideal Q, not by
# the fitted slope, so they differ from the gain-corrected form by the factor
# slope/Q (1 + gain error).
#
# offset_lsb is the first transition from its ideal place refn + Q.
# gain_error_pct is the end-point span T[15] - T[1] against the ideal 14 Q,
# so a positive value means the transitions are spread wider than ideal.
# fit_offset_lsb and fit_gain_error_pct are the same two figures taken from
# the least-squares line instead.
proc ::adc4meas::trip_figures {refn refp trips} {
    set refn [Number $refn refn]
    set refp [Number $refp refp]
    if {!($refn < $refp)} {
        error "refn ($refn) must be below refp ($refp)"
    }
    if {[llength $trips] != 15} {
        error "expected 15 trip voltages, got [llength $trips]"
    }
    set values {}
    set index 1
    foreach text $trips {
        lappend values [Number $text "trip $index"]
        incr index
    }
    set lsb [expr {($refp - $refn) / 16.0}]
    set edges [lsort -real $values]
    set first [lindex $edges 0]
    set last [lindex $edges end]

    # DNL of codes 1 to 14
    set dnl {}
    for {set code 1} {$code <= 14} {incr code} {
        set width [expr {[lindex $edges $code] - [lindex $edges $code-1]}]
        lappend dnl [expr {$width / $lsb - 1.0}]
    }
    lassign [worst $dnl 1] dnl_signed dnl_code

    # Missing codes
    # A code is missing when its span clipped to [refn, refp] has no width.
    # This covers coinciding transitions, end codes pushed out of range and
    # inner codes that lie wholly outside the range.
    set missing {}
    for {set code 0} {$code <= 15} {incr code} {
        set low $refn
        set high $refp
        if {$code > 0} {
            set low [expr {max($low, [lindex $edges $code-1])}]
        }
        if {$code < 15} {
            set high [expr {min($high, [lindex $edges $code])}]
        }
        if {$high <= $low} {
            lappend missing $code
        }
    }

    # Least-squares line against k
    set mean [expr {[tcl::mathop::+ {*}$edges] / 15.0}]
    set moment 0.0
    set k 1
    foreach edge $edges {
        set moment [expr {$moment + ($k - 8) * ($edge - $mean)}]
        incr k
    }
    # sum of (k - 8)^2 over k = 1..15
    set slope [expr {$moment / 280.0}]
    set intercept [expr {$mean - 8.0 * $slope}]

    # INL, independently based and end-point
    set span [expr {($last - $first) / 14.0}]
    set inl {}
    set inl_endpoint {}
    set k 1
    foreach edge $edges {
        lappend inl [expr {($edge - $intercept - $slope * $k) / $lsb}]
        lappend inl_endpoint [expr {($edge - $first - $span * ($k - 1)) / $lsb}]
        incr k
    }
    lassign [worst $inl 1] inl_signed inl_code
    lassign [worst $inl_endpoint 1] endpoint_signed endpoint_code

    # Offset and gain
    set ideal_first [expr {$refn + $lsb}]
    set offset [expr {($first - $ideal_first) / $lsb}]
    set gain [expr {100.0 * ($span / $lsb - 1.0)}]
    set fit_offset [expr {($intercept + $slope - $ideal_first) / $lsb}]
    set fit_gain [expr {100.0 * ($slope / $lsb - 1.0)}]

    return [dict create \
        refn $refn refp $refp lsb_v $lsb transitions $edges \
        dnl $dnl dnl_lsb [expr {abs($dnl_signed)}] \
        dnl_signed_lsb $dnl_signed dnl_worst_code $dnl_code \
        missing_codes [llength $missing] missing_list $missing \
        inl $inl inl_lsb [expr {abs($inl_signed)}] \
        inl_signed_lsb $inl_signed inl_worst_code $inl_code \
        inl_endpoint $inl_endpoint \
        inl_endpoint_lsb [expr {abs($endpoint_signed)}] \
        inl_endpoint_signed_lsb $endpoint_signed \
        inl_endpoint_worst_code $endpoint_code \
        offset_lsb $offset gain_error_pct $gain \
        fit_offset_lsb $fit_offset fit_gain_error_pct $fit_gain]
}

proc ::adc4meas::trip_file_figures {path} {
    set record [read_trips $path]
    return [trip_figures [dict get $record refn] [dict get $record refp] \
        [dict get $record trips]]
}

# Histogram reader

# One code histogram per file, one statement per line:
#
#     # comment (whole lines only; blank lines are ignored)
#     count 0 37
#     count 1 100
#     ...
#     count 15 52
#     end
#
# Every code 0 to 15 has exactly one count line, in any order, with a
# non-negative integer count. The record must close with end, and only
# comments may follow it.
proc ::adc4meas::read_histogram {path} {
    set counts [dict create]
    lassign [Statements $path] statements ended lines

    foreach {where fields} $statements {
        set keyword [lindex $fields 0]
        switch -- $keyword {
            count {
                if {[llength $fields] != 3} {
                    error "$where: expected 'count CODE COUNT'"
                }
                lassign $fields - code count
                if {![regexp {^(?:[0-9]|1[0-5])$} $code]} {
                    error "$where: code '$code' is not 0 to 15"
                }
                if {[dict exists $counts $code]} {
                    error "$where: code $code given twice"
                }
                dict set counts $code [Count $count $where]
            }
            default {
                error "$where: unknown statement '$keyword'"
            }
        }
    }

    Finished $path $ended $lines
    set absent {}
    for {set code 0} {$code <= 15} {incr code} {
        if {![dict exists $counts $code]} {
            lappend absent $code
        }
    }
    if {[llength $absent]} {
        error "$path: no count line for code [join $absent {, }]"
    }

    set result {}
    for {set code 0} {$code <= 15} {incr code} {
        lappend result [dict get $counts $code]
    }
    return $result
}

# Code-density figures

proc ::adc4meas::code_histogram {codes} {
    set counts [lrepeat 16 0]
    set index 0
    foreach text $codes {
        set code [Code $text "sample $index"]
        lset counts $code [expr {[lindex $counts $code] + 1}]
        incr index
    }
    return $counts
}

# DNL from a ramp histogram. The end codes collect the over-range part of
# the ramp, so they are left out and the mean count of codes 1 to 14 is
# taken as one LSB. The DNL is therefore referred to the mean code width,
# not to the ideal Q as in trip_figures, and the two differ by the gain
# error. A code with no samples (0 to 15) counts as missing.
proc ::adc4meas::histogram_figures {counts} {
    if {[llength $counts] != 16} {
        error "expected 16 code counts, got [llength $counts]"
    }
    set values {}
    set code 0
    foreach text $counts {
        lappend values [Count $text "code $code"]
        incr code
    }
    set inner [tcl::mathop::+ {*}[lrange $values 1 14]]
    if {$inner == 0} {
        error "no samples in codes 1 to 14"
    }
    set per_lsb [expr {$inner / 14.0}]

    set dnl {}
    foreach count [lrange $values 1 14] {
        lappend dnl [expr {$count / $per_lsb - 1.0}]
    }
    lassign [worst $dnl 1] dnl_signed dnl_code

    set missing {}
    for {set code 0} {$code <= 15} {incr code} {
        if {[lindex $values $code] == 0} {
            lappend missing $code
        }
    }

    return [dict create \
        counts $values samples [tcl::mathop::+ {*}$values] \
        counts_per_lsb $per_lsb \
        dnl $dnl dnl_lsb [expr {abs($dnl_signed)}] \
        dnl_signed_lsb $dnl_signed dnl_worst_code $dnl_code \
        missing_codes [llength $missing] missing_list $missing]
}

proc ::adc4meas::histogram_file_figures {path} {
    return [histogram_figures [read_histogram $path]]
}

# Sine fit and SNDR

# Fits dc + a cos(w n) + b sin(w n), w = 2 pi cycles / N, to a record of N
# codes. The cycle count must be an integer with 0 < cycles < N/2, so the
# three columns are orthogonal over the record and plain projections give
# the least-squares fit. SNDR is the fitted sine power over the mean square
# residual, so the DC term is excluded from both.
proc ::adc4meas::sine_fit {codes cycles} {
    set total [llength $codes]
    if {![regexp {^[0-9]{1,9}$} $cycles]} {
        error "cycles '$cycles' is not a positive integer"
    }
    scan $cycles %d cycles
    if {$cycles < 1 || 2 * $cycles >= $total} {
        error "need 0 < cycles < N/2, got $cycles cycles in $total samples"
    }
    set values {}
    set index 0
    foreach text $codes {
        lappend values [Code $text "sample $index"]
        incr index
    }

    # Phase is taken modulo N to keep the argument small
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $total} {incr n} {
        set angle [expr {2.0 * $pi * (($cycles * $n) % $total) / $total}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # Projections
    set dc [expr {double([tcl::mathop::+ {*}$values]) / $total}]
    set a 0.0
    set b 0.0
    foreach value $values c $cosines s $sines {
        set a [expr {$a + $value * $c}]
        set b [expr {$b + $value * $s}]
    }
    set a [expr {2.0 * $a / $total}]
    set b [expr {2.0 * $b / $total}]

    # Residual
    set square 0.0
    foreach value $values c $cosines s $sines {
        set residual [expr {$value - $dc - $a * $c - $b * $s}]
        set square [expr {$square + $residual * $residual}]
    }
    set noise [expr {$square / $total}]
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    # Rounding leaves about 1e-30 code^2 where the true value is zero
    if {$signal < 1e-20} {
        error "no sine at $cycles cycles in the record"
    }
    if {$noise < 1e-20} {
        error "residual power is zero, SNDR is unbounded"
    }
    set sndr [expr {10.0 * log10($signal / $noise)}]

    return [dict create \
        samples $total cycles $cycles dc $dc \
        amplitude [expr {hypot($a, $b)}] \
        signal_power $signal noise_power $noise \
        sndr_db $sndr enob [expr {($sndr - 1.76) / 6.02}]]
}

proc ::adc4meas::sndr {codes cycles} {
    return [dict get [sine_fit $codes $cycles] sndr_db]
}

# Simulator log

# ngspice's d_cosim cannot roll back. When ngspice rejects a time step after
# Icarus has advanced, the Icarus shim reports the time reversal with both
# times in seconds, and d_cosim may report them over three lines. We accept
# exactly those, take the lag of the logic from each, and refuse every other
# error line.
proc ::adc4meas::simulator_log {text} {
    set lines [split $text \n]
    set count [llength $lines]
    set reports 0
    set lag_max 0.0
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        set where "line [expr {$i + 1}]"
        if {[string match "*XSPICE time is behind vtime:*" $line]} {
            if {![regexp {^\s*XSPICE\s+(\S+)\s*$} [lindex $lines [expr {$i + 1}]] -> analog]
                || ![regexp {^\s*Cosim\s+(\S+)\s*$} [lindex $lines [expr {$i + 2}]] -> logic]} {
                error "$where: a co-simulation report without its XSPICE and Cosim times"
            }
            set lag [expr {[Number $logic $where] - [Number $analog $where]}]
            incr i 2
        } elseif {[regexp {Error: time reversal \(([^)]*)\) in Icarus Shim VPI} $line -> times]} {
            if {![regexp {^\s*(\S+)->(\S+)\s*$} $times -> logic analog]} {
                error "$where: a time reversal without its two times"
            }
            set lag [expr {[Number $logic $where] - [Number $analog $where]}]
        } elseif {[regexp -nocase {(^|[^[:alnum:]_])(error|fatal)\y} $line]
                  || [regexp -nocase {timestep too small|aborted|no such vector} $line]} {
            error "$where: $line"
        } else {
            continue
        }
        if {$lag < 0} {
            error "$where: the logic is behind the analog time, not ahead"
        }
        set lag_max [expr {max($lag_max, $lag * 1e12)}]
        incr reports
    }
    return [dict create cosim_reports $reports cosim_lag_max_ps $lag_max]
}
