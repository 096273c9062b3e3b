hush-strobe DQS receiver through the channel
* ==============================================================================
* dqs_rx.sp: DQS receiver delay and duty-cycle distortion
* ==============================================================================

.include benches/channel.spice
.include benches/dram.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vddq  vddq 0 {vddq}
Vref  ref  0 {0.75 * vddq}
Ven   en   0 {vdd}

* ------------------------------------------------------------------------------
* DRAM driving DQS
* ------------------------------------------------------------------------------
* 1 GHz toggle, 100 ps 0-100 % ramps for 60 ps 20-80 %, behind the 40 ohm driver
Vdqs    src  0 pulse(0 {vddq} 300p 100p 100p 400p 1n)
Xdram   dram src dram_pin
Xline   pad  dram channel

* ------------------------------------------------------------------------------
* Controller pad
* ------------------------------------------------------------------------------
* A plain 40 ohm resistor to vddq stands in for the on-die termination here,
* and 200 fF stands in for the pad and its ESD diodes.
Rodt    pad  vddq 40
Cpad    pad  0    200f

* ------------------------------------------------------------------------------
* Receiver, loaded by the delay line at code 0
* ------------------------------------------------------------------------------
Xrx     pad ref en strobe vdd 0 dqs_receiver
Xdelay  strobe en 0 0 0 0 0 0 0 0 delayed vdd 0 delay_line
Cwire   strobe 0 10f

.tran 5p 7n

* Edges four and five are past the channel's settling from the idle level.
.meas tran rx_rise trig v(pad) val={0.75 * vddq} rise=4 targ v(strobe) val={vdd / 2} rise=4
.meas tran rx_fall trig v(pad) val={0.75 * vddq} fall=4 targ v(strobe) val={vdd / 2} fall=4
.meas tran pad_high trig v(pad) val={0.75 * vddq} rise=4 targ v(pad) val={0.75 * vddq} fall=4
.meas tran out_high trig v(strobe) val={vdd / 2} rise=4 targ v(strobe) val={vdd / 2} fall=4
.meas tran pad_max max v(pad) from=4n to=6n
.meas tran pad_min min v(pad) from=4n to=6n
.meas tran rx_delay_ps param='1e12 * max(rx_rise, rx_fall)'
.meas tran rx_dcd_ps param='1e12 * abs(rx_rise - rx_fall)'
.meas tran pad_swing_mv param='1e3 * (pad_max - pad_min)'

.end
