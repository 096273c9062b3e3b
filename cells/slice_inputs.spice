* ==============================================================================
* slice_inputs.spice: DQS receiver and slicer pair on the pads
* ==============================================================================

* Both receivers load the pad nets in either direction, so the write decks
* keep this level with rx_en low and the slicer clocks held.

.subckt slice_inputs dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb
+ dqs_rx q_rise q_fall vdd vss

Xdqsrx  dqs_in vref_dqs rx_bias_en rx_en dqs_rx vdd vss dqs_receiver
Xslicer dq_in vref sclk sclkb q_rise q_fall vdd vss slicer_pair

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cdqsrx  dqs_rx  0  8f

.ends slice_inputs
