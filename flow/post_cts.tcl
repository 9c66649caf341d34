# Port delays move to the built tree's mean arrival, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(ADC4_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
