# ==============================================================================
# rx_gear.sdc: clocks and crossings of the receive gearbox
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The strobe clocks are timed at 2 Gb/s. At 1 Gb/s every period doubles and
# the slicer delay stays, so no path gets tighter.
create_clock -name clk125 -period 8.000                       [get_ports clk125]
create_clock -name clk    -period 1.000 -waveform {0.000 0.500} [get_ports clk]
create_clock -name clkb   -period 1.000 -waveform {0.500 1.000} [get_ports clkb]

# Both dividers start on the preamble toggle, whose clk rise comes first, so
# word_clkb always rises half a strobe period after word_clk.
create_generated_clock -name word_clk  -source [get_ports clk]  -divide_by 2 \
    [get_pins word_clock_buffer/X]
create_generated_clock -name word_clkb -source [get_ports clkb] -divide_by 2 \
    [get_pins word_clockb_buffer/X]

# Clock latency comes from the netlist, so each divided clock carries its
# divider's clock-to-q. No clock tree is built at this stage.
set_propagated_clock [all_clocks]

# Setup takes the strobe buffer skew (10 ps) and the duty-cycle distortion
# left after the DQS trim (30 ps). Hold takes the skew alone, because every
# hold check here is against the same strobe edge.
set_clock_uncertainty -setup 0.040 [get_clocks {clk clkb word_clk word_clkb}]
set_clock_uncertainty -hold  0.010 [get_clocks {clk clkb word_clk word_clkb}]

# ------------------------------------------------------------------------------
# Slicer inputs
# ------------------------------------------------------------------------------

# The slowest 10 mV decision of the slicer pair reaches q within 528 ps of its
# clock edge at ss, with the high phase cut to 470 ps by the duty budget and
# each output loaded by the capture stage (signoff sim signoff/lane.toml
# slicer --corner ss, decide_max_ps). That corner (1.14 V, 95 C) is milder
# than the slow Liberty, so the figure is not derated again.
set_input_delay -max 0.528 -clock clk  [get_ports q_rise]
set_input_delay -max 0.528 -clock clkb [get_ports q_fall]

# The fastest clock-to-q is 151 ps at ff, with the input stepping to the
# line's own levels (signoff sim signoff/lane.toml slicer --corner ff,
# clock_to_q_min_ps). ff (1.26 V, 0 C) is slower than the fast Liberty, so
# this credit can be optimistic there. Hold also meets with no credit at all.
set_input_delay -min 0.151 -clock clk  [get_ports q_rise]
set_input_delay -min 0.151 -clock clkb [get_ports q_fall]

# ------------------------------------------------------------------------------
# Logic side
# ------------------------------------------------------------------------------

set_input_delay  2.000 -clock clk125 [get_ports {rst_n clear words[*] ui_offset[*]}]
set_output_delay 2.000 -clock clk125 [get_ports {word[*] word_valid}]

set_input_transition 0.100 [all_inputs]
set_load             0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

set strobe_clocks [get_clocks {clk clkb word_clk word_clkb}]

# clear resets the strobe side asynchronously and is released while the
# strobe has no edges. words and ui_offset change only while clear is high.
set_false_path -from [get_ports {clear words[*] ui_offset[*]}] -to $strobe_clocks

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
set_max_delay 8.000 -ignore_clock_latency -from $strobe_clocks           -to [get_clocks clk125]
set_max_delay 2.000 -ignore_clock_latency -from [get_clocks word_clk]    -to [get_pins write_seen*/D]
set_max_delay 2.000 -ignore_clock_latency -from [get_clocks {clk clkb}]  -to [get_pins ended_seen*/D]
set_false_path -hold                      -from $strobe_clocks           -to [get_clocks clk125]
