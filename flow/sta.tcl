# Sign-off style STA of the routed quench_timer, one corner per run:
#   openroad -exit -no_init flow/sta.tcl  with env RESULTS, LIB, CORNER
#   (and SDF, optional, empty for none: the file to write the delays to)
# Prints "sta <corner> setup <ws> hold <ws> drv <count>", then
# "sdf <corner> <file>" once the SDF is written.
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

# Delays for the gate-level run (tb/run_gatesim.sh), after the figures above:
# OpenSTA leaves the flops' asynchronous set/clear arcs out of timing by
# default and would write them as zero; enabled here for the SDF only.
# The SDF carries the cells' IOPATH and the routed wires' INTERCONNECT
# delays from the SPEF, and the timing checks, but not the derate.
if {[info exists ::env(SDF)] && $::env(SDF) ne ""} {
    set sta_preset_clear_arcs_enabled 1
    write_sdf -no_timestamp -no_version -digits 4 $::env(SDF)
    puts [format "sdf %s %s" $::env(CORNER) $::env(SDF)]
}
