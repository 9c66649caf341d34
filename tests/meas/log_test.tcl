# Simulator log scan: co-simulation lag and error lines

test log_clean {
    set figures [adc4meas::simulator_log [adc4meas::ReadText [case log_clean.txt]]]
    same reports [dict get $figures cosim_reports] 0
    near lag [dict get $figures cosim_lag_max_ps] 0.0 0.0
}

# reports of 6.5605, 12 and 2.0595 ps
test log_cosim_lag_is_the_worst_report {
    set figures [adc4meas::simulator_log [adc4meas::ReadText [case log_cosim_lag.txt]]]
    same reports [dict get $figures cosim_reports] 3
    near lag [dict get $figures cosim_lag_max_ps] 12.0 1e-6
}

test log_cosim_lag_in_either_order {
    set lines [split [adc4meas::ReadText [case log_cosim_lag.txt]] \n]
    # the 12 ps report last instead of in the middle
    set reordered [join [concat [lrange $lines 0 3] [lrange $lines 7 7] [lrange $lines 4 6] [lrange $lines 8 end]] \n]
    set figures [adc4meas::simulator_log $reordered]
    near lag [dict get $figures cosim_lag_max_ps] 12.0 1e-6
    same reports [dict get $figures cosim_reports] 3
}

foreach {file pattern} {
    log_error_line.txt        "*Error: no such vector q61*"
    log_timestep.txt          "*Timestep too small*"
    log_cosim_truncated.txt   "*without its XSPICE and Cosim times*"
    log_cosim_garbled.txt     "*'1,059109405e-07' is not a number*"
} {
    test log_rejects_[file rootname $file] [list apply {{file pattern} {
        fails {adc4meas::simulator_log [adc4meas::ReadText [case $file]]} $pattern
    }} $file $pattern]
}

test log_rejects_error_at_line_start {
    # a word-boundary pattern written as \b in Tcl never matched this
    fails {adc4meas::simulator_log "Circuit: x\nError: unknown subckt: xfoo\n"} "*unknown subckt*"
}

test log_rejects_reversal_without_times {
    fails {adc4meas::simulator_log "Error: time reversal () in Icarus Shim VPI!\n"} "*without its two times*"
}

test log_rejects_logic_behind {
    fails {adc4meas::simulator_log "Message: XSPICE time is behind vtime:\nXSPICE 2e-09\nCosim  1e-09\n"} "*behind the analog time*"
    fails {adc4meas::simulator_log "Error: time reversal (1e-09->2e-09) in Icarus Shim VPI!\n"} "*behind the analog time*"
}
