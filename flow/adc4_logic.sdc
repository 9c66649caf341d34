# adc4_logic: 400 MHz clock branch from the core's clock tree
source /opt/signoff/sdc.tcl

set period 2.5
create_clock -name CLK -period $period [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

set q_ports [get_ports {Q[*]}]
set core_outputs [get_ports {TAP[*] PARK_LO[*] PARK_HI[*] EN[*] CALMODE}]
set pin_outputs [get_ports {D[*] CAL_DONE CAL_ERR}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N Q[*]}]
set_load 0.010 [get_ports {EN[*] D[*] CAL_DONE CAL_ERR}]
set_load 0.020 [get_ports {TAP[*] PARK_LO[*] PARK_HI[*]}]
set_load 0.050 [get_ports CALMODE]

# The core's outputs count from the mean clock arrival at the logic's registers, which the core's
# tree matches to the slices within 0.05 ns.
set outside [at_mean_arrival CLK]
set branch_skew 0.05
set clock_to_q_min 0.256

# comparator outputs
set_input_delay {*}$outside -max 1.4 $q_ports
set_input_delay {*}$outside -min [expr {$clock_to_q_min - $branch_skew}] $q_ports

# core controls and pins, at most 0.5 ns after the edge
set_output_delay {*}$outside -max [expr {$period - 0.5}] [concat $core_outputs $pin_outputs]
set_output_delay {*}$outside -min 0 [concat $core_outputs $pin_outputs]

# RST_N is asynchronous and reaches only the synchroniser, so it keeps a one-cycle bound and no
# hold check.
set_input_delay {*}$outside 0 [get_ports RST_N]
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
