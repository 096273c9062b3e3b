# ==============================================================================
# post_cts.tcl: pair hand-off delay and timing repair after the clock tree
# ==============================================================================

# ------------------------------------------------------------------------------
# Pair hand-off delay
# ------------------------------------------------------------------------------

# Each pair flop takes the other phase's capture on a divided clock, which
# reaches it late by the divider and its own tree. The repair can't see
# this, because with two corners loaded a divided clock takes the other
# corner's latency up to its divider. Delay is therefore added by hand,
# centred in the window timed one corner at a time. word_clk's tree is one
# level deeper than word_clkb's, so its pairs take the longer cell.
set pair_delays {
    receive.fall_pair* sg13g2_dlygate4sd3_1
    receive.rise_pair* sg13g2_dlygate4sd1_1
}

# insert_buffer makes the names unique with a suffix, and the repair would
# remove a delay cell that it finds on a failing setup path.
foreach {pattern cell} $pair_delays {
    foreach pin [get_pins $pattern/D] {
        insert_buffer -buffer_cell $cell -load_pins $pin \
            -buffer_name pair_delay -net_name pair_delay_net
    }
}

set delays [get_cells pair_delay*]
if {[llength $delays] != 4} {
    error "expected 4 pair delay cells, found [llength $delays]"
}
set_dont_touch $delays

# ------------------------------------------------------------------------------
# Divider flops
# ------------------------------------------------------------------------------

# Each divider flop drives its word clock buffer beside its own feedback. At
# the smallest drive its loop misses setup at the slow corner, and the
# repair, which sees the divided clocks' latencies mixed, leaves it.
foreach flop [get_cells {receive.half_clk*}] {
    replace_cell $flop sg13g2_dfrbpq_2
}
set_dont_touch [get_cells {receive.half_clk*}]

# ------------------------------------------------------------------------------
# Repair and legalise
# ------------------------------------------------------------------------------

estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
    -left  $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
