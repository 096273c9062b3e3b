# ==============================================================================
# hs_logic.sdc: clocks, ports and crossings of the slice logic
# ==============================================================================

# Slicer pair decision after its strobe edge into the capture stage's load,
# extracted pair (slicer bench): the slowest 10 mV decision with a 470 ps high
# phase at ss, and the fastest clock-to-q at full swing at ff
set slicer_delay_max 0.528
set slicer_delay_min 0.151

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk125 and clk250 come from one source, and every clk125 edge lines up
# with a clk250 rise, so both are timed as related clocks.
create_clock -name clk125 -period 8.000 -waveform {0.000 4.000} [get_ports clk125]
create_clock -name clk250 -period 4.000 -waveform {0.000 2.000} [get_ports clk250]

# The strobe clocks are timed at 2 Gb/s. At 1 Gb/s every period doubles and
# the slicer delay stays, so no path gets tighter.
create_clock -name clk  -period 1.000 -waveform {0.000 0.500} [get_ports clk]
create_clock -name clkb -period 1.000 -waveform {0.500 1.000} [get_ports clkb]

# Both dividers start on the preamble toggle, whose clk rise comes first, so
# word_clkb always rises half a strobe period after word_clk. Each divided
# clock is taken at the kit buffer after its divider flop.
create_generated_clock -name word_clk  -source [get_ports clk]  -divide_by 2 \
    [get_pins receive.word_clock_buffer/X]
create_generated_clock -name word_clkb -source [get_ports clkb] -divide_by 2 \
    [get_pins receive.word_clockb_buffer/X]

set_propagated_clock [all_clocks]

# Setup takes the strobe buffer skew (10 ps) and the duty-cycle distortion
# left after the DQS trim (30 ps). Hold takes the skew alone, because every
# hold check here is against the same strobe edge.
set strobe_clocks [get_clocks {clk clkb word_clk word_clkb}]

set_clock_uncertainty -setup 0.040 $strobe_clocks
set_clock_uncertainty -hold  0.010 $strobe_clocks

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Slicer inputs
# ------------------------------------------------------------------------------

# The slicer launches on the strobe at the pair, ahead of the clock tree.
# No -reference_pin is given, so the launch stays at the port's ideal edge
# and the capture flops' tree latency counts in full against the fastest
# clock-to-q on hold. Hold repair therefore adds delay on these paths.
set_input_delay -max $slicer_delay_max -clock clk  [get_ports q_rise]
set_input_delay -min $slicer_delay_min -clock clk  [get_ports q_rise]
set_input_delay -max $slicer_delay_max -clock clkb [get_ports q_fall]
set_input_delay -min $slicer_delay_min -clock clkb [get_ports q_fall]

# ------------------------------------------------------------------------------
# Other ports
# ------------------------------------------------------------------------------

# zq_q leaves the comparator's SR latch well ahead of the cycle that samples
# it. The register bus and the slice's codes are given a quarter cycle.
set_input_delay  0.500 -clock clk125 [get_ports zq_q]
set_input_delay  2.000 -clock clk125 [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_output_delay 2.000 -clock clk125 [all_outputs]

# d goes to the serializer on clk250, which replaces its clk125 budget
set_output_delay 1.000 -clock clk250 [get_ports {d[*]}]

set_input_transition 0.100 [all_inputs]
set_load             0.010 [all_outputs]

# rst_n is released synchronously by the clock generator
set_input_delay  2.000 -clock clk125 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# clear, words and ui_offset leave hs_ctrl's clk125 flops. clear resets the
# strobe side asynchronously and is released while the strobe has no edges,
# and words and ui_offset change only while clear is high, so one clk125
# period bounds them and no hold check applies.
set_max_delay 8.000 -ignore_clock_latency -from [get_clocks clk125] -to $strobe_clocks
set_false_path -hold                      -from [get_clocks clk125] -to $strobe_clocks

# ending reaches closing through a mux that holds closing on every edge
# where the divider is high, so closing takes it two strobe periods after
# the divided clock launched it.
set_multicycle_path -setup -end 2 -from [get_clocks word_clk]  -to [get_clocks clk]
set_multicycle_path -hold  -end 1 -from [get_clocks word_clk]  -to [get_clocks clk]
set_multicycle_path -setup -end 2 -from [get_clocks word_clkb] -to [get_clocks clkb]
set_multicycle_path -hold  -end 1 -from [get_clocks word_clkb] -to [get_clocks clkb]

# Paths into clk125 are the write pointer, the entries, the flush tail and
# ended. An entry is read at least two clk125 cycles after its pointer
# moved, and the tail at least two after ended rose, so one clk125 period
# bounds the path into word. The pointer is Gray coded, and its skew into
# the first synchronizer flop is held under one word_clk period, so at most
# one bit is in flight.
set_max_delay 8.000 -ignore_clock_latency -from $strobe_clocks          -to [get_clocks clk125]
set_max_delay 2.000 -ignore_clock_latency -from [get_clocks word_clk]   -to [get_pins receive.write_seen*/D]
set_max_delay 2.000 -ignore_clock_latency -from [get_clocks {clk clkb}] -to [get_pins receive.ended_seen*/D]
set_false_path -hold                      -from $strobe_clocks          -to [get_clocks clk125]
