* ==============================================================================
* slice_capture.spice: rx_gear's first capture stage on the strobe
* ==============================================================================

* The instances and their nets follow build/rx_gear/rx_gear.v, where clk is
* sclk, clkb is sclkb and reset_n is strobe_reset_n. take_clk and take_clkb
* stay high from the preamble to the postamble, so the hold muxes pass the
* slicer outputs.

.subckt slice_capture q_rise q_fall sclk sclkb reset_n rise_d fall_d rise_new fall_new vdd vss

* ------------------------------------------------------------------------------
* Hold muxes and capture flops
* ------------------------------------------------------------------------------

Xrise_mux   rise_d     rise_new  q_rise    vdd      vdd vss  sg13g2_mux2_1    $ as synthesized, holds rise_new once counting ends
Xrise_new   rise_new   sclk      rise_d    reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, takes q_rise on the next sclk rise
Xfall_mux   fall_d     fall_new  q_fall    vdd      vdd vss  sg13g2_mux2_1    $ as synthesized, holds fall_new once counting ends
Xfall_new   fall_new   sclkb     fall_d    reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, takes q_fall on the next sclkb rise

* ------------------------------------------------------------------------------
* Next stage on rise_new and fall_new
* ------------------------------------------------------------------------------

* rise_pair[1] and fall_pair[1] run on the divided clocks, which are not in
* the deck, so their clocks are held low. The flush terms load each flop
* output with one AOI input, and the other AOI inputs are held low.
Xrise_omux  rise_od    rise_old  rise_new  vdd      vdd vss  sg13g2_mux2_1    $ as synthesized, rise_old's hold mux
Xrise_old   rise_old   sclk      rise_od   reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xrise_pair  rise_pair  vss       rise_new  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on rise_new
Xrise_tail  rise_tail  vss vss   vss rise_new       vdd vss  sg13g2_a22oi_1   $ as synthesized, flush term on rise_new
Xfall_omux  fall_od    fall_old  fall_new  vdd      vdd vss  sg13g2_mux2_1    $ as synthesized, fall_old's hold mux
Xfall_old   fall_old   sclkb     fall_od   reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xfall_pair  fall_pair  vss       fall_new  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on fall_new
Xfall_tail  fall_tail  vss vss   vss fall_new       vdd vss  sg13g2_a22oi_1   $ as synthesized, flush term on fall_new

* ------------------------------------------------------------------------------
* Other strobe-domain flops
* ------------------------------------------------------------------------------

* The take, counting and closing flags and the toggle dividers complete the
* six clock pins on each strobe clock. Their D logic is not in the deck, so
* D is held low.
Xtake_clk    take_clk    sclk   vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xcount_clk   count_clk   sclk   vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xclose_clk   close_clk   sclk   vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xhalf_clk    half_clk    sclk   vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xtake_clkb   take_clkb   sclkb  vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb
Xcount_clkb  count_clkb  sclkb  vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb
Xclose_clkb  close_clkb  sclkb  vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb
Xhalf_clkb   half_clkb   sclkb  vss  reset_n  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cq_rise     q_rise     0  8f   $ about 50 um from the slicer latch to the flop placed beside it
Cq_fall     q_fall     0  8f   $ same route on the falling-edge side
Crise_new   rise_new   0  8f   $ into the logic block, to the hold muxes, rise_pair and the flush terms
Cfall_new   fall_new   0  8f   $ into the logic block, to the hold muxes, fall_pair and the flush terms
Csclk       sclk       0  8f   $ clock branch into the logic block, beside the slicer clock wire
Csclkb      sclkb      0  8f   $ same branch for sclkb

.ends slice_capture
