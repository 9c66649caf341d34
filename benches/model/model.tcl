# adc4 model bench: the block benches at this corner and seed, then the logic around the
# real-number model on coherent full-scale sines

set root [pwd]
source [file join $root meas adc4meas.tcl]
source [file join $root benches adc decks.tcl]
source [file join $root benches adc runs.tcl]
source [file join $root benches model blocks.tcl]
source [file join $root benches model model_lib.tcl]

proc env_value {name} {
    if {![info exists ::env($name)]} {
        error "environment variable $name is not set: run this bench through signoff"
    }
    return $::env($name)
}

set dir [env_value SIGNOFF_DIR]
set vdd [env_value SIGNOFF_VDD]
set refp [env_value SIGNOFF_VREFP]
set refn [env_value SIGNOFF_VREFN]
set seed [env_value SIGNOFF_SEED]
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

# static figures of the model's own calibration
set trips [::adc4model::conversion_trips $figures [dict get $run en]]
if {[llength $trips] != 15} {
    error "the model's calibration enabled [llength $trips] comparators"
}
set static [::adc4meas::trip_figures $refn $refp $trips]
foreach name {dnl_lsb missing_codes inl_lsb} {
    puts "model_$name = [format %.4g [dict get $static $name]]"
}
