* ==============================================================================
* slice_io.spice: DQ and DQS drivers, pads and decoupling
* ==============================================================================

* The drivers also form the on-die termination, so this level is in every
* lane deck. Each driver has supply pins of its own so that a bench can meter
* it apart. All of them are joined on the die.

.subckt slice_io ser_q dqs_tx dq_oe dq_odt dqs_oe dqs_odt slew0 slew1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ dq dqs dq_in dqs_in
+ vdd vss vddq vssq vddq_dq vssq_dq vdd_dqs vddq_dqs vssq_dqs

* ------------------------------------------------------------------------------
* DQ
* ------------------------------------------------------------------------------

Xdq     ser_q dq_oe dq_odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5
+       pd0 pd1 pd2 pd3 pd4 pd5 dq vdd vss vddq_dq vssq_dq driver
Xdqpad  dq vddq vssq pad_esd
Xdqcap  vddq vssq decap

* ------------------------------------------------------------------------------
* DQS
* ------------------------------------------------------------------------------

Xdqsdrv dqs_tx dqs_oe dqs_odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5
+       pd0 pd1 pd2 pd3 pd4 pd5 dqs vdd_dqs vss vddq_dqs vssq_dqs driver
Xdqspad dqs vddq_dqs vssq_dqs pad_esd
Xdqscap vddq_dqs vssq_dqs decap

* ------------------------------------------------------------------------------
* Pad to receiver inputs
* ------------------------------------------------------------------------------
* 150 um of 1 um Metal3, about 0.2 fF/um and 0.1 ohm/um

Rdqw    dq      dq_in   15
Cdqw    dq_in   0       30f
Rdqsw   dqs     dqs_in  15
Cdqsw   dqs_in  0       30f

.ends slice_io
