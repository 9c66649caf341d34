# ngspice runs of the command benches and their tables

# a setting that signoff gives the command benches
proc env_value {name} {
    if {![info exists ::env($name)]} {
        error "environment variable $name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# run one deck; any simulator error fails it, and the co-simulation lag is bounded
set cosim_lag_bound_ps 50.0
# The two streams go to separate files: written to one, d_cosim's three-line reports on stderr
# and the Icarus shim's lines on stdout interleaved in the middle of a line.
proc run_deck {dir name} {
    set log [file join $dir $name.log]
    set errors [file join $dir $name.err]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2> $errors} message]} {
        error "ngspice failed on $name: $message (see $log and $errors)"
    }
    set count 0
    set lag 0.0
    foreach path [list $log $errors] {
        if {[catch {::adc4meas::simulator_log [read_text $path]} scan]} {
            error "ngspice log of $name: $scan (see $path)"
        }
        incr count [dict get $scan cosim_reports]
        set lag [expr {max($lag, [dict get $scan cosim_lag_max_ps])}]
    }
    if {$lag > $::cosim_lag_bound_ps} {
        error "the logic ran $lag ps ahead of the analog time in $name, more than $::cosim_lag_bound_ps ps (see $log and $errors)"
    }
    return [dict create cosim_reports $count cosim_lag_max_ps $lag]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# columns of a wrdata file written with one time scale and vector names
proc read_table {path} {
    set channel [open $path r]
    set names {}
    foreach name [string tolower [gets $channel]] {
        lappend names [regsub {^v\((.*)\)$} $name {\1}]
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $channel
            error "$path: a row has [llength $line] columns, the header [llength $names]"
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows: the run ended early"
    }
    set table [dict create]
    set column 0
    foreach name $names {
        set values {}
        foreach row $rows {
            set value [lindex $row $column]
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number in column $name"
            }
            lappend values $value
        }
        dict set table $name $values
        incr column
    }
    return $table
}

# value of a column at time t, linear between grid points
proc sample {table name t} {
    if {![dict exists $table $name]} {
        error "no column $name in the simulation output"
    }
    set times [dict get $table time]
    set values [dict get $table $name]
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the simulated interval"
    }
    set step [expr {([lindex $times $last] - [lindex $times 0]) / double($last)}]
    set index [expr {min($last - 1, int(($t - [lindex $times 0]) / $step))}]
    while {$index > 0 && [lindex $times $index] > $t} { incr index -1 }
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} { incr index }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
}
