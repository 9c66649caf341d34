# Simulator log scan: co-simulation lag and error lines

test log_clean {
    set figures [adc4meas::simulator_log [adc4meas::ReadText [case log_clean.txt]]]
    same reports [dict get $figures cosim_reports] 0
    near lag [dict get $figures cosim_lag_max_ps] 0.0 0.0
}

test log_cosim_lag_is_the_worst_report {
    set figures [adc4meas::simulator_log [adc4meas::ReadText [case log_cosim_lag.txt]]]
    same reports [dict get $figures cosim_reports] 2
    same reversals [dict get $figures cosim_reversals] 2
    near lag [dict get $figures cosim_lag_max_ps] 12.0 1e-6
}

test log_cosim_lag_in_either_order {
    set text [adc4meas::ReadText [case log_cosim_lag.txt]]
    set lines [split $text \n]
    # the 4 ps report first, then the 12 ps one
    set swapped [join [concat [lrange $lines 0 2] [lrange $lines 7 10] [lrange $lines 3 6] [lrange $lines 11 end]] \n]
    set figures [adc4meas::simulator_log $swapped]
    near lag [dict get $figures cosim_lag_max_ps] 12.0 1e-6
}

foreach {file pattern} {
    log_error_line.txt        "*Error: no such vector q61*"
    log_timestep.txt          "*Timestep too small*"
    log_cosim_truncated.txt   "*without its XSPICE and Cosim times*"
    log_cosim_garbled.txt     "*'1,0264e-08' is not a number*"
} {
    test log_rejects_[file rootname $file] [list apply {{file pattern} {
        fails {adc4meas::simulator_log [adc4meas::ReadText [case $file]]} $pattern
    }} $file $pattern]
}

test log_rejects_error_at_line_start {
    # a word-boundary pattern written as \b in Tcl never matched this
    fails {adc4meas::simulator_log "Circuit: x\nError: unknown subckt: xfoo\n"} "*unknown subckt*"
}

test log_rejects_reversal_without_report {
    fails {adc4meas::simulator_log "Error: time reversal (10264->10252) in Icarus Shim VPI!\n"} "*1 time reversals but only 0*"
}

test log_rejects_logic_behind {
    fails {adc4meas::simulator_log "Message: XSPICE time is behind vtime:\nXSPICE 2e-09\nCosim  1e-09\n"} "*behind the analog time*"
}
