* ==============================================================================
* dqs_receiver.spice: NMOS-input DQS receiver with local bias
* ==============================================================================

.subckt dqs_receiver in ref en out vdd vss

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------
XNen en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPen en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbias_switch bias_top en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a few mV drop at the bias current
XRbias bias_top bias vss rhigh w=0.5u l=1.2u b=0 m=1  $ about 35 uA at ss and 80 uA at ff
XNbias_diode bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long L for mirror accuracy
XNbias_off bias en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the tail off when disabled

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* The pair takes in on the mirror side, so stage follows in and a disabled
* stage parked low gives a low out with no gate in the signal path.
XNtail tail bias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ four times the bias, 130 uA at ss
XNin mirror in tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ wide, steers the whole tail within 100 mV
XNref stage ref tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ the mirror pole sets the rising delay
XPload stage mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNpark stage en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ output parked low when disabled
Cstage stage vss 2f  $ estimated wire load

* ------------------------------------------------------------------------------
* Restoring stages
* ------------------------------------------------------------------------------
XNtrip sense stage vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trip point near 0.6 V, mid-swing of stage
XPtrip sense stage vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNout out sense vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives the delay line input
XPout out sense vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends dqs_receiver
