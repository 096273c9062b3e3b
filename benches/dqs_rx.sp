hush-strobe DQS receiver through the channel
* ==============================================================================
* dqs_rx.sp: DQS receiver delay and duty-cycle distortion
* ==============================================================================

.include benches/channel.spice
.include benches/dram.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The receiver has its own supply source so that its current can be read.
Vdd     vdd     0  {vdd}
Vdd_rx  vdd_rx  0  {vdd}
Vddq    vddq    0  {vddq}
Vref    ref     0  {0.75 * vddq}

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* bias_en rises at 0.5 ns and en at 1.6 ns, inside a low half of DQS at the
* pad, so no edge is added at the output.
Vbias_en  bias_source  0  pwl(0 0 0.5n 0 0.55n {vdd})
Xbias_pre bias_mid  bias_source  vdd 0 sg13g2_inv_1
Xbias_drv bias_en   bias_mid     vdd 0 sg13g2_inv_1
Ven       en_source  0  pwl(0 0 1.6n 0 1.65n {vdd})
Xen_pre   en_mid  en_source  vdd 0 sg13g2_inv_1
Xen_drive en      en_mid     vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* DRAM driving DQS
* ------------------------------------------------------------------------------
* 1 GHz toggle, 100 ps 0-100 % ramps for 60 ps 20-80 %, behind the 40 ohm driver
Vdqs    src   0  pulse(0 {vddq} 300p 100p 100p 400p 1n)
Xdram   dram  src  dram_pin
Xline   pad   dram channel

* ------------------------------------------------------------------------------
* Controller pad
* ------------------------------------------------------------------------------
* A plain 40 ohm resistor to vddq stands in for the on-die termination here,
* and 200 fF stands in for the pad and its ESD diodes.
Rodt    pad     vddq    40
Cpad    pad     0       200f
Rwire   pad     pad_in  15
Cwire   pad_in  0       30f  $ estimated wire load, pad to receiver

* ------------------------------------------------------------------------------
* Receiver, loaded by the delay line at code 0
* ------------------------------------------------------------------------------
Xrx      pad_in ref bias_en en strobe vdd_rx 0 dqs_receiver
Xdelay   strobe en 0 0 0 0 0 0 0 0 delayed vdd 0 delay_line
Cstrobe  strobe 0 8f  $ estimated wire load, receiver to delay line

.tran 2p 6.5n

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------
* The pad edges near 3.9 and 4.9 ns (rising) and 4.4 and 5.4 ns (falling) are
* past the channel's settling from the idle level. Each window opens while
* the output still holds the level before the edge at every corner.
.meas tran rise_a  trig v(pad_in) val={0.75 * vddq} rise=1 td=3.7n targ v(strobe) val={vdd / 2} rise=1 td=3.7n
.meas tran rise_b  trig v(pad_in) val={0.75 * vddq} rise=1 td=4.7n targ v(strobe) val={vdd / 2} rise=1 td=4.7n
.meas tran fall_a  trig v(pad_in) val={0.75 * vddq} fall=1 td=4.2n targ v(strobe) val={vdd / 2} fall=1 td=4.2n
.meas tran fall_b  trig v(pad_in) val={0.75 * vddq} fall=1 td=5.2n targ v(strobe) val={vdd / 2} fall=1 td=5.2n
.meas tran rx_rise_ps  param='0.5e12 * (rise_a + rise_b)'
.meas tran rx_fall_ps  param='0.5e12 * (fall_a + fall_b)'
.meas tran rx_delay_ps param='max(rx_rise_ps, rx_fall_ps)'
.meas tran rx_skew_ps  param='abs(rx_rise_ps - rx_fall_ps)'

* ------------------------------------------------------------------------------
* Duty cycle
* ------------------------------------------------------------------------------
* Distortion is half the difference of the high and low times. The pad's own
* part comes from the fixed reference, which read training trims out.
.meas tran pad_high  trig v(pad_in) val={0.75 * vddq} rise=1 td=3.7n targ v(pad_in) val={0.75 * vddq} fall=1 td=3.7n
.meas tran pad_low   trig v(pad_in) val={0.75 * vddq} fall=1 td=4.2n targ v(pad_in) val={0.75 * vddq} rise=1 td=4.2n
.meas tran out_high  trig v(strobe) val={vdd / 2} rise=1 td=3.7n targ v(strobe) val={vdd / 2} fall=1 td=3.7n
.meas tran out_low   trig v(strobe) val={vdd / 2} fall=1 td=4.2n targ v(strobe) val={vdd / 2} rise=1 td=4.2n
.meas tran pad_dcd_ps  param='0.5e12 * abs(pad_high - pad_low)'
.meas tran out_dcd_ps  param='0.5e12 * abs(out_high - out_low)'

* Shortest pulse over the four cycles after enable, at the output and at the
* pad. The first cycles at the pad are still settling from the idle level.
.meas tran high_1  trig v(strobe) val={vdd / 2} rise=1 td=1.7n targ v(strobe) val={vdd / 2} fall=1 td=2.2n
.meas tran high_2  trig v(strobe) val={vdd / 2} rise=1 td=2.7n targ v(strobe) val={vdd / 2} fall=1 td=3.2n
.meas tran low_1   trig v(strobe) val={vdd / 2} fall=1 td=2.2n targ v(strobe) val={vdd / 2} rise=1 td=2.7n
.meas tran low_2   trig v(strobe) val={vdd / 2} fall=1 td=3.2n targ v(strobe) val={vdd / 2} rise=1 td=3.7n
.meas tran out_min_pulse_ps param='1e12 * min(min(min(high_1, high_2), min(low_1, low_2)), min(out_high, out_low))'
.meas tran pad_high_1  trig v(pad_in) val={0.75 * vddq} rise=1 td=1.7n targ v(pad_in) val={0.75 * vddq} fall=1 td=2.2n
.meas tran pad_high_2  trig v(pad_in) val={0.75 * vddq} rise=1 td=2.7n targ v(pad_in) val={0.75 * vddq} fall=1 td=3.2n
.meas tran pad_low_1   trig v(pad_in) val={0.75 * vddq} fall=1 td=2.2n targ v(pad_in) val={0.75 * vddq} rise=1 td=2.7n
.meas tran pad_low_2   trig v(pad_in) val={0.75 * vddq} fall=1 td=3.2n targ v(pad_in) val={0.75 * vddq} rise=1 td=3.7n
.meas tran pad_min_pulse_ps param='1e12 * min(min(min(pad_high_1, pad_high_2), min(pad_low_1, pad_low_2)), min(pad_high, pad_low))'

* ------------------------------------------------------------------------------
* Swing and supply
* ------------------------------------------------------------------------------
* rx_off_ua is taken with both enables low, before DQS toggles, and
* rx_bias_ua with only bias_en high.
.meas tran pad_max  max v(pad_in) from=4n to=6n
.meas tran pad_min  min v(pad_in) from=4n to=6n
.meas tran pad_swing_mv  param='1e3 * (pad_max - pad_min)'
.meas tran supply_on    avg i(Vdd_rx) from=3.7n to=5.7n
.meas tran supply_off   avg i(Vdd_rx) from=0.1n to=0.5n
.meas tran supply_bias  avg i(Vdd_rx) from=1.1n to=1.6n
.meas tran rx_supply_ua  param='-1e6 * supply_on'
.meas tran rx_off_ua     param='-1e6 * supply_off'
.meas tran rx_bias_ua    param='-1e6 * supply_bias'

* ------------------------------------------------------------------------------
* Disabled output
* ------------------------------------------------------------------------------
* DQS already toggles at the pad while en is low. The receiver's output
* follows it once the bias runs, and the delay line's input gate holds it.
.meas tran off_max  max v(delayed) from=0.2n to=1.6n
.meas tran line_off_out_mv  param='1e3 * off_max'

.end
