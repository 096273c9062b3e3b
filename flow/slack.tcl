# ==============================================================================
# slack.tcl: routed logic timed at one Liberty corner
# ==============================================================================

set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)

# ------------------------------------------------------------------------------
# Design, parasitics and constraints
# ------------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)

# The SDC carries the 5 % derate. It is set again so that a constraint file
# without it can't pass unnoticed.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set core  [$block getCoreArea]
set unit  [expr {double([$block getDbUnitsPerMicron])}]
set area  [expr {[$core dx] / $unit * [$core dy] / $unit}]

# Fill and tap cells carry no logic
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE" && ![string match sg13g2_fill_* [$master getName]]} {
        incr cells
    }
}

# ------------------------------------------------------------------------------
# Figures and paths
# ------------------------------------------------------------------------------

puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [sta::worst_slack -min]]
puts [format "core_area_um2 = %.1f" $area]
puts "cell_count = $cells"

set channel [open $report w]
puts $channel "corner $corner, derate 0.95 / 1.05, routed parasitics"
close $channel
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -from [get_ports {q_rise q_fall}] -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
