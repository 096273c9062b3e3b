# ==============================================================================
# hs_ctrl.sdc: clock and port budgets of the slice controller
# ==============================================================================

create_clock -name clk125 -period 8.000 [get_ports clk125]
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# rx_word and rx_word_valid leave rx_gear's clk125 flops, and zq_q leaves the
# comparator's SR latch well ahead of the cycle that samples it. The register
# bus and the slice's code inputs are given a quarter of the cycle.
set_input_delay 0.500 -clock clk125 [get_ports {rx_word[*] rx_word_valid zq_q}]
set_input_delay 2.000 -clock clk125 [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_output_delay 2.000 -clock clk125 [all_outputs]

# rst_n is released synchronously by the clock generator
set_false_path -from [get_ports rst_n]
