* ==============================================================================
* slice_gate.spice: receiver gate and strobe-side reset flops
* ==============================================================================

* hs_ctrl's rx_en and rx_clear flops, with rx_gear's buffer from clear to the
* strobe side's reset pins. A bench presents each flop's next value at D, as
* the logic ahead of it would. No flop is reset, so each takes its D on the
* first clock edge of a deck.

.subckt slice_gate ck125 rx_en_next rx_clear_next rx_en reset_n vdd vss

* ------------------------------------------------------------------------------
* hs_ctrl's receive flops (clk125)
* ------------------------------------------------------------------------------

Xrx_en     rx_en     ck125  rx_en_next     vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, gates the DQS receiver and the delay line
Xrx_clear  rx_clear  ck125  rx_clear_next  vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, rx_gear's clear

* ------------------------------------------------------------------------------
* rx_gear's clear buffer
* ------------------------------------------------------------------------------

Xclear_n   clear_n   rx_clear  vdd vss  sg13g2_inv_1   $ as synthesized in build/rx_gear/rx_gear.v
Xclear_buf reset_n   clear_n   vdd vss  sg13g2_buf_16  $ as synthesized, drives about 60 reset pins

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Crx_en     rx_en     0  10f   $ logic block to the DQS receiver and the delay line, about 50 um
Crx_clear  rx_clear  0  10f   $ into rx_gear and its clk125-side clear terms
Creset_n   reset_n   0  250f  $ the 44 reset pins outside the capture stage, 5.1 fF each in the kit's Liberty, and their wire

.ends slice_gate
