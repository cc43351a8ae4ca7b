# Sign-off style STA of the routed quench_timer, one corner per run:
#   openroad -exit -no_init flow/sta.tcl  with env RESULTS, LIB, CORNER
# Prints "sta <corner> setup <ws> hold <ws> drv <count>".
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
# (max_fanout_violation_count crashes OpenROAD here: sky130hd has no fanout limit)
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "sta %s setup %.4f hold %.4f drv %d" $::env(CORNER) $setup $hold $drv]
