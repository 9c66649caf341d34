# Logic bench: the engine and encoder around the real-number model, and the reset test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source benches/model/model_lib.tcl

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir build/logic/bench
}
file mkdir $dir

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# The testbenches set their own figures through the model's arrays, so this file only has to load.
set trips {}
for {set k 0} {$k < 60} {incr k} {
    lappend trips [expr {0.6 + 0.025 * ($k / 4 + 1) + 0.005 * ($k % 4 - 1.5)}]
}
set taps {}
for {set t 0} {$t <= 64} {incr t} {
    lappend taps [expr {$t / 64.0}]
}
set figures [dict create trip $trips kick [lrepeat 15 0.0004] cal_error [lrepeat 15 0.001] \
    aperture [lrepeat 15 0.15] tap $taps noise 0.0 clk_to_q 0.8 clock_delay 0.25]
::adc4model::write_params $dir/nominal.params $figures

# build
set rtl {rtl/cal_engine.sv rtl/encoder.sv rtl/adc4_logic.sv}
foreach bench {tb_logic tb_reset} {
    if {[catch {exec iverilog -g2012 -I tests/logic -s $bench -o $dir/$bench.vvp \
                    benches/logic/$bench.sv model/adc4_model.sv {*}$rtl 2>@1} output]} {
        fail "$bench does not compile: $output"
    }
}

# Runs one testbench and returns its log. A non-zero exit, a fatal line or a missing
# closing line fails the bench.
proc simulate {dir bench} {
    set log $dir/$bench.log
    set start [clock milliseconds]
    if {[catch {exec vvp -N $dir/$bench.vvp +adc4_params=$dir/nominal.params +adc4_seed=1 >& $log}]} {
        fail "$bench did not run to its end, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR|.*[Ee]rror:).*$} $text line]} {
        fail "$bench reported: $line"
    }
    puts [format "%s: %.1f s" $bench [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

set text [simulate $dir tb_logic]
if {![regexp -line {^(\d+) instances .*, (\d+) checks$} $text summary instances checks] || $checks == 0} {
    fail "tb_logic ran no checks"
}
if {[llength [regexp -all -inline -line {^failures = \d+$} $text]] != 1
        || ![regexp -line {^failures = (\d+)$} $text -> failures]} {
    fail "tb_logic printed no single failure count"
}
puts "tb_logic: $summary"
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} { puts $line }
}

set text [simulate $dir tb_reset]
if {![regexp -line {^(\d+) checks of (\d+) output bits$} $text summary reset_checks bits]
        || $reset_checks == 0 || $bits != 162} {
    fail "tb_reset ran no checks"
}
if {[llength [regexp -all -inline -line {^unknown_bits = \d+$} $text]] != 1
        || ![regexp -line {^unknown_bits = (\d+)$} $text -> unknown_bits]} {
    fail "tb_reset printed no single count of unknown bits"
}
puts "tb_reset: $summary"
foreach line [split $text \n] {
    if {[string match "UNKNOWN *" $line]} { puts $line }
}

puts "failures = $failures"
puts "unknown_bits = $unknown_bits"
