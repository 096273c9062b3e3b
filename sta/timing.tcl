# ==============================================================================
# timing.tcl: OpenSTA of one logic netlist at one Liberty corner
# ==============================================================================

set corner   $::env(STA_CORNER)
set top      $::env(STA_TOP)
set clocks   $::env(STA_CLOCKS)
set library  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty  [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# ------------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------------

read_liberty $library/$liberty
read_verilog build/$top/$top.v
link_design $top
read_sdc sta/$top.sdc

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Worst slack for each clock
# ------------------------------------------------------------------------------

proc worst_slack {delay clock} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1] {
        set target [$path_end target_clk]
        if {$target eq "NULL" || [get_name $target] ne $clock} continue
        set slack [$path_end slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { return "none" }
    return [format "%.3f" [expr {$worst * 1e9}]]
}

puts "corner = $corner ($liberty, derate 0.95 / 1.05)"
foreach clock $clocks {
    puts [format "%-10s setup_slack_ns = %-8s hold_slack_ns = %s" \
        $clock [worst_slack max $clock] [worst_slack min $clock]]
}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
