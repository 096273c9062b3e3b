* ==============================================================================
* slice_launch.spice: output flops of tx_gear and the write enables
* ==============================================================================

* The logic ahead of these flops runs as its Verilated model, and a bench
* presents each flop's next value at D. No flop is reset, so every one takes
* its D on the first clock edge of a deck. In hs_ctrl dq_odt and dqs_odt are
* gates of the mode and drive flops, and each is taken here as one flop.

.subckt slice_launch ck125 ck250
+ d_next_0 d_next_1 d_next_2 d_next_3 d_next_4 d_next_5 d_next_6 d_next_7
+ tx_en_next dq_oe_next dqs_oe_next dq_odt_next dqs_odt_next
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7
+ tx_en dq_oe dqs_oe dq_odt dqs_odt vdd vss

* ------------------------------------------------------------------------------
* tx_gear's byte flops (clk250)
* ------------------------------------------------------------------------------

Xd0       d_0      ck250  d_next_0      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, drives one serializer mux input
Xd1       d_1      ck250  d_next_1      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd2       d_2      ck250  d_next_2      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd3       d_3      ck250  d_next_3      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd4       d_4      ck250  d_next_4      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd5       d_5      ck250  d_next_5      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd6       d_6      ck250  d_next_6      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized
Xd7       d_7      ck250  d_next_7      vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized

* ------------------------------------------------------------------------------
* hs_ctrl's write enables (clk125)
* ------------------------------------------------------------------------------

Xtx_en    tx_en    ck125  tx_en_next    vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, one load in the TX DQS line
Xdq_oe    dq_oe    ck125  dq_oe_next    vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, static load of the DQ predriver
Xdqs_oe   dqs_oe   ck125  dqs_oe_next   vdd  vdd vss  sg13g2_dfrbpq_1  $ as synthesized, static load of the DQS predriver
Xdq_odt   dq_odt   ck125  dq_odt_next   vdd  vdd vss  sg13g2_dfrbpq_1  $ stands in for a gate of two flops
Xdqs_odt  dqs_odt  ck125  dqs_odt_next  vdd  vdd vss  sg13g2_dfrbpq_1  $ stands in for a gate of two flops

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Ctx_en    tx_en    0  10f  $ logic block to the TX DQS line, about 50 um
Cdq_oe    dq_oe    0  10f  $ logic block to the DQ predriver
Cdqs_oe   dqs_oe   0  10f  $ logic block to the DQS predriver
Cdq_odt   dq_odt   0  10f
Cdqs_odt  dqs_odt  0  10f

.ends slice_launch
