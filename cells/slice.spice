* ==============================================================================
* slice.spice: DQ and DQS controller slice, transmit and receive
* ==============================================================================
* The DQ driver and the DQS transmit path have supply pins of their own so that
* a bench can meter them apart. All of them are joined on the die.

.subckt slice ck125 ck250 ck500 ck1g rst_n half_rate
+ word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ dq_oe dq_odt dqs_oe dqs_odt slew0 slew1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2
+ rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2
+ v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en
+ q_rise q_fall dq dqs
+ vdd vss vddq vssq vddq_dq vssq_dq vdd_dqs vddq_dqs vssq_dqs

* ------------------------------------------------------------------------------
* Transmit DQ
* ------------------------------------------------------------------------------

Xgear   ck125 ck250 rst_n half_rate
+       word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+       word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+       d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 vdd vss tx_gear
Xser    d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck250 ck500 ck1g ser_q vdd vss serializer
Xdq     ser_q dq_oe dq_odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5
+       pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq_dq vssq_dq driver
Xdqpad  dq vddq vssq pad_esd
Xdqcap  vddq vssq decap

* ------------------------------------------------------------------------------
* Transmit DQS
* ------------------------------------------------------------------------------

Xtxdly  ck1g tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd_dqs vss delay_line
Xdqsdrv dqs_tx dqs_oe dqs_odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5
+       pd0 pd1 pd2 pd3 pd4 pd5 dqs vdd_dqs vss vddq_dqs vssq_dqs driver
Xdqspad dqs vddq_dqs vssq_dqs pad_esd
Xdqscap vddq_dqs vssq_dqs decap

* ------------------------------------------------------------------------------
* Receive strobe
* ------------------------------------------------------------------------------

Xdqsrx  dqs_in vref_dqs rx_en dqs_rx vdd vss dqs_receiver
Xrxdly  dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 strobe vdd vss delay_line
Xstrobe strobe sclk sclkb vdd vss strobe_buffer

* ------------------------------------------------------------------------------
* Receive data
* ------------------------------------------------------------------------------

Xslicer dq_in vref sclk sclkb q_rise q_fall vdd vss slicer_pair
Xvref   v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en vref vref_dqs vddq vssq vref_ladder

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* Pad to receiver inputs: 150 um of 1 um Metal3, about 0.2 fF/um and 0.1 ohm/um

Rdqw    dq dq_in 15
Cdqw    dq_in 0 30f
Rdqsw   dqs dqs_in 15
Cdqsw   dqs_in 0 30f
Cserq   ser_q 0 10f
Cdqstx  dqs_tx 0 10f
Cdqsrx  dqs_rx 0 8f
Cstrobe strobe 0 8f
Csclk   sclk 0 12f
Csclkb  sclkb 0 12f
Cvref   vref 0 20f
Cvrefs  vref_dqs 0 20f
Cd0     d_0 0 4f
Cd1     d_1 0 4f
Cd2     d_2 0 4f
Cd3     d_3 0 4f
Cd4     d_4 0 4f
Cd5     d_5 0 4f
Cd6     d_6 0 4f
Cd7     d_7 0 4f

.ends slice
