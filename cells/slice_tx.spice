* ==============================================================================
* slice_tx.spice: transmit gearbox, serializer and TX DQS line
* ==============================================================================

.subckt slice_tx ck125 ck250 ck500 ck1g rst_n half_rate
+ word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2
+ ser_q dqs_tx vdd vss vdd_dqs

* ------------------------------------------------------------------------------
* DQ bits
* ------------------------------------------------------------------------------

* start is held low, so the word phase runs free from reset, as the lane's
* word stimulus expects.
Xgear   ck125 ck250 rst_n half_rate vss
+       word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+       word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+       d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 vdd vss tx_gear
Xser    d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck250 ck500 ck1g ser_q vdd vss serializer

* ------------------------------------------------------------------------------
* DQS clock
* ------------------------------------------------------------------------------

Xdqssel ck1g ck500 half_rate dqs_ck vdd_dqs vss dqs_clock_select
Xtxdly  dqs_ck tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd_dqs vss delay_line

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cserq   ser_q   0  10f
Cdqsck  dqs_ck  0  5f
Cdqstx  dqs_tx  0  10f
Cd0     d_0     0  4f
Cd1     d_1     0  4f
Cd2     d_2     0  4f
Cd3     d_3     0  4f
Cd4     d_4     0  4f
Cd5     d_5     0  4f
Cd6     d_6     0  4f
Cd7     d_7     0  4f

.ends slice_tx
