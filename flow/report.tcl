# Figures of the routed layout at both corners
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
set_propagated_clock [all_clocks]

# The SPEF comes last, because a set_load read after it is timed wrongly.
# The flow extracts once, and that extraction serves both corners.
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}

# ELECTRICAL LIMITS
# The violation counters crash unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts [format "electrical_violations = %d" $electrical]

# Cells and their area, filler left out
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}
set die [[ord::get_db_block] getDieArea]
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / 1e6}]]
