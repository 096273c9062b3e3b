* ==============================================================================
* slice_capture.spice: rx_gear's first capture stage on the strobe
* ==============================================================================

* The instances and their nets follow build/rx_gear/rx_gear.v, where clk is
* sclk and clkb is sclkb. The ports of sg13g2_dfrbpq_1 are Q CLK D RESET_B.

.subckt slice_capture q_rise q_fall sclk sclkb rx_en rise_new fall_new vdd vss

* ------------------------------------------------------------------------------
* Capture flops
* ------------------------------------------------------------------------------

Xrise_new   rise_new   sclk   q_rise    rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, takes q_rise on the next sclk rise
Xfall_new   fall_new   sclkb  q_fall    rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, takes q_fall on the next sclkb rise

* ------------------------------------------------------------------------------
* Next stage on rise_new and fall_new
* ------------------------------------------------------------------------------

* nibble[3] and fall_pair[1] run on the divided clocks, which are not in the
* deck. Their clocks are held low, so they load rise_new and fall_new with
* their D pins alone.
Xrise_old   rise_old   sclk   rise_new  rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on rise_new
Xnibble     nibble_3   vss    rise_new  rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on rise_new
Xfall_old   fall_old   sclkb  fall_new  rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on fall_new
Xfall_pair  fall_pair  vss    fall_new  rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, D load on fall_new

* ------------------------------------------------------------------------------
* Other strobe-domain flops
* ------------------------------------------------------------------------------

* The armed flags and the toggle dividers complete the four clock pins on each
* strobe clock. Their D logic is not in the deck, so D is held low.
Xclk_armed  clk_armed  sclk   vss       rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xhalf_clk   half_clk   sclk   vss       rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclk
Xclkb_armed clkb_armed sclkb  vss       rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb
Xhalf_clkb  half_clkb  sclkb  vss       rx_en  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, CLK load on sclkb

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cq_rise     q_rise     0  8f   $ about 50 um from the slicer latch to the flop placed beside it
Cq_fall     q_fall     0  8f   $ same route on the falling-edge side
Crise_new   rise_new   0  6f   $ into the logic block, to rise_old and nibble[3]
Cfall_new   fall_new   0  6f   $ into the logic block, to fall_old and fall_pair[1]
Csclk       sclk       0  6f   $ clock branch into the logic block, beside the slicer clock wire
Csclkb      sclkb      0  6f   $ same branch for sclkb

.ends slice_capture
