* ==============================================================================
* slice.spice: DQ and DQS controller slice, transmit and receive
* ==============================================================================

* The lane decks take the four levels below apart, each direction with the
* levels that its bits pass through or that load its nets. This level joins
* them for the whole slice. d_0 to d_7 and the enables come from the
* logic's output flops (slice_launch).

.subckt slice ck250 ck500 ck1g rst_n half_rate
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7
+ dq_oe dq_odt dqs_oe dqs_odt slew0 slew1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2
+ rx_bias_en rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2
+ v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en
+ q_rise q_fall dq dqs
+ vdd vss vddq vssq vddq_dq vssq_dq vdd_dqs vddq_dqs vssq_dqs

Xtx     ck250 ck500 ck1g rst_n half_rate
+       d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7
+       tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2
+       ser_q dqs_tx vdd vss vdd_dqs slice_tx
Xio     ser_q dqs_tx dq_oe dq_odt dqs_oe dqs_odt slew0 slew1
+       pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+       dq dqs dq_in dqs_in
+       vdd vss vddq vssq vddq_dq vssq_dq vdd_dqs vddq_dqs vssq_dqs slice_io
Xin     dq_in dqs_in vref vref_dqs rx_bias_en rx_en sclk sclkb
+       dqs_rx q_rise q_fall vdd vss slice_inputs
Xrx     dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2
+       v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en
+       sclk sclkb vref vref_dqs vdd vss vddq vssq slice_rx

.ends slice
