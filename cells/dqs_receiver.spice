* ==============================================================================
* dqs_receiver.spice: NMOS-input DQS receiver with kicked mirror load
* ==============================================================================

.subckt dqs_receiver in ref bias_en en out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* bias_en starts the bias with the read command, ahead of en, because a first
* edge taken while the bias is still rising comes out tens of ps early or late.
XNbias_en bias_en_n bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbias_en bias_en_n bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbias_switch bias_top bias_en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a few mV drop at the bias current
XRbias bias_top bias vss rhigh w=0.5u l=1.2u b=0 m=1  $ 75 uA at ss, 99 uA at tt, 137 uA at ff in a DC run
XNbias_diode bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long L for mirror accuracy
XNbias_off bias bias_en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the tail off when disabled

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* ref sits on the mirror side, so stage falls as in rises and one inverter
* restores the polarity. Each extra gate would cost about 60 ps at ss.
XNtail tail bias vss vss sg13_lv_nmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ seven times the bias, 300 to 380 uA at ss
XNref mirror ref tail vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ 8 and 10 um load the mirror and stage nodes and were slower
XNin stage in tail vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ small gate area keeps the mirror pole fast
XPload stage mirror vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u  $ 1.3 times the mirror, balances rise and fall
XPpark stage en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, parks stage high while the tail is off
XCkick mirror in cap_cmim w=6.3u l=6.3u  $ 60 fF, bottom plate on the pad side
Cstage stage vss 1f  $ estimated wire load

* The kick capacitor couples the input edge straight onto the mirror gate,
* so the load turns on and off without waiting for the mirror pole. It adds
* 60 fF to the pad and takes about 25 ps off the rising and 50 ps off the
* falling delay at ss.

* The load is wider than the mirror to speed the pull-up of stage, which
* still trails the pull-down through XNin. The extra current moves the trip
* point by a few tens of millivolts. A ratio of 1 left the falling delay
* about 100 ps behind the rising one at ss.

* en only releases the park. Once bias_en is high the pair follows the pad
* and the weak park loses to it whenever in is above ref, so out can be high
* while en is low. The delay line's input gate is held by the same en, so no
* edge passes while it is low. en rises from a clk125 flop one cycle before
* the preamble, while the termination holds DQS high, so the line passes one
* rising edge as it opens, which rx_gear drops.

* The tail is in triode at ss, because the 0.855 V common mode leaves it only
* about 0.12 to 0.15 V. Its current then follows the input common mode, which
* the DQS reference trim keeps near 0.75 VDDQ.

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
XNout out stage vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ delay line input and 8 fF of wire, 4 um was slower at ss
XPout out stage vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends dqs_receiver
