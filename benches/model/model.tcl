# adc4 model bench: the block benches at this corner and seed, then the logic around the
# real-number model on coherent full-scale sines

set root [pwd]
source [file join $root meas adc4meas.tcl]
source [file join $root benches adc decks.tcl]
source [file join $root benches adc runs.tcl]
source [file join $root benches model blocks.tcl]
source [file join $root benches model model_lib.tcl]

set dir [env_value SIGNOFF_DIR]
set vdd [env_value SIGNOFF_VDD]
set refp [env_value SIGNOFF_VREFP]
set refn [env_value SIGNOFF_VREFN]
set seed [env_value SIGNOFF_SEED]
set nominal [expr {$seed eq ""}]
if {$nominal} {
    set seed 0
}
set vvp [file join $root build logic tb_model.vvp]

set figures [::adc4model::block_figures $dir $root $vdd $refn $refp]
set params [file join $dir model_params.txt]
::adc4model::write_params $params $figures

# coherent records of 4,096 conversions: 481 and 1,945 periods, near 47 and 190 MHz
set samples 4096
foreach {name cycles} {47 481 190 1945} {
    set run [::adc4model::run $vvp $params [expr {$seed + 1}] $samples $cycles [file join $dir codes_$name.txt]]
    set fit [::adc4meas::sine_fit [dict get $run codes] $cycles]
    puts [format "sndr_%s_db = %.4g" $name [dict get $fit sndr_db]]
    puts [format "enob_%s = %.4g" $name [dict get $fit enob]]
}
puts "cal_err = [dict get $run cal_err]"

# linearity from the code density of a slow ramp, about 1,000 conversions a code
set ramp [::adc4model::run $vvp $params [expr {$seed + 1}] 16384 ramp [file join $dir codes_ramp.txt]]
set density [::adc4meas::histogram_figures [::adc4meas::code_histogram [dict get $ramp codes]]]
puts "model_histogram_dnl_lsb = [format %.4g [dict get $density dnl_lsb]]"
puts "model_histogram_missing_codes = [dict get $density missing_codes]"

# static figures of the model's own calibration
set trips [::adc4model::conversion_trips $figures [dict get $run en]]
if {[llength $trips] != 15} {
    error "the model's calibration enabled [llength $trips] comparators"
}
set static [::adc4meas::trip_figures $refn $refp $trips]
foreach name {dnl_lsb missing_codes inl_lsb} {
    puts "model_$name = [format %.4g [dict get $static $name]]"
}

# The two seeds are two instances of a distribution. To show the yield behind them, the model is
# calibrated on 100 more instances of this corner: every comparator redrawn about its threshold
# with the mean and spread of this instance's offsets, the other figures kept. Nominal devices
# have no spread to draw from.
if {$nominal} {
    exit 0
}
set lsb [expr {($refp - $refn) / 16.0}]
set offsets {}
for {set k 0} {$k < 60} {incr k} {
    lappend offsets [expr {[lindex [dict get $figures trip] $k] - $refn - ($k / 4 + 1) * $lsb}]
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / 60.0}]
set squares 0.0
foreach offset $offsets {
    set squares [expr {$squares + ($offset - $mean) ** 2}]
}
set spread [expr {sqrt($squares / 59.0)}]
puts "offset_sigma_lsb = [format %.4g [expr {$spread / $lsb}]]"

expr {srand(1)}
set instances 100
set passed 0
set worst {}
set drawn $figures
for {set i 0} {$i < $instances} {incr i} {
    set trips {}
    for {set k 0} {$k < 60} {incr k} {
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
        lappend trips [expr {$refn + ($k / 4 + 1) * $lsb + $mean + $spread * $gauss}]
    }
    dict set drawn trip $trips
    ::adc4model::write_params [file join $dir instance.txt] $drawn
    set run [::adc4model::run $vvp [file join $dir instance.txt] [expr {$i + 1}] 0 0 [file join $dir instance_result.txt]]
    set enabled [::adc4model::conversion_trips $drawn [dict get $run en]]
    if {[llength $enabled] != 15} continue
    set static [::adc4meas::trip_figures $refn $refp $enabled]
    lappend worst [dict get $static dnl_lsb]
    if {[dict get $static dnl_lsb] <= 0.7 && [dict get $static missing_codes] == 0} {
        incr passed
    }
}
puts "model_instances = $instances"
puts "model_dnl_yield_pct = [format %.4g [expr {100.0 * $passed / $instances}]]"
puts "model_dnl_median_lsb = [format %.4g [lindex [lsort -real $worst] [expr {[llength $worst] / 2}]]]"
