hush-strobe DQS receiver first edge after the read preamble
* ==============================================================================
* dqs_rx_start.sp: first strobe edge after enable
* ==============================================================================

.include benches/channel.spice
.include benches/dram.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vddq    vddq    0  {vddq}
Vref    ref     0  {0.75 * vddq}

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* bias_en rises at 0.3 ns, long before the preamble. en rises at {enable},
* which the control block sets from the toggle's arrival at the pad.
.param enable = 5.4n
.param ramp   = 30p
Vbias_s  bias_s  0  pwl(0 0 0.3n 0 {0.3n + ramp} {vdd})
Ven_s    en_s    0  pwl(0 0 {enable} 0 {enable + ramp} {vdd})
Xbias1   bias_m  bias_s  vdd 0 sg13g2_inv_1
Xbias2   bias_en bias_m  vdd 0 sg13g2_inv_1
Xen1     en_m    en_s    vdd 0 sg13g2_inv_1
Xen2     en      en_m    vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* DRAM driving DQS
* ------------------------------------------------------------------------------
* ODT until 4 ns, then the read preamble: low for one clock, one full toggle
* (rise at 5 ns), and eight bits of strobe from 6 ns. Ramps are 100 ps,
* centred on each step.
Vdqs    src   0  pwl(0 {vddq} 3.95n {vddq} 4.05n 0
+                    4.95n 0 5.05n {vddq} 5.45n {vddq} 5.55n 0
+                    5.95n 0 6.05n {vddq} 6.45n {vddq} 6.55n 0
+                    6.95n 0 7.05n {vddq} 7.45n {vddq} 7.55n 0
+                    7.95n 0 8.05n {vddq} 8.45n {vddq} 8.55n 0
+                    8.95n 0 9.05n {vddq} 9.45n {vddq} 9.55n 0
+                    10.45n 0 10.55n {vddq})
Xdram   dram  src  dram_pin
Xline   pad   dram channel

* ------------------------------------------------------------------------------
* Controller pad
* ------------------------------------------------------------------------------
Rodt    pad     vddq    40
Cpad    pad     0       200f
Rwire   pad     pad_in  15
Cwire   pad_in  0       30f  $ estimated wire load, pad to receiver

* ------------------------------------------------------------------------------
* Receiver and delay line at code 0
* ------------------------------------------------------------------------------
Xrx      pad_in ref bias_en en strobe vdd 0 dqs_receiver
Cstrobe  strobe 0 8f  $ estimated wire load, receiver to delay line
Xdelay   strobe en 0 0 0 0 0 0 0 0 delayed vdd 0 delay_line
Cdelayed delayed 0 8f  $ estimated wire load, as in the slice
Xbuffer  delayed clk clkb vdd 0 strobe_buffer
Csclk    clk    0 12f  $ estimated wire load, as in the slice
Csclkb   clkb   0 12f  $ estimated wire load, as in the slice

* ------------------------------------------------------------------------------
* Leads
* ------------------------------------------------------------------------------
* The first run finds when the toggle crosses the reference at the receiver
* input and how long en takes from its source. Each lead then gets a run of
* its own. Errors are the first edge's delay less the delay of the fourth
* rising (third falling) edge, from the receiver input to the receiver output
* and to the line output. The second rising edge is the one of bit 0. Bias
* settling runs from bias_en at half vdd to the last time the bias node is
* more than 1 % from its level at 4 ns.
.control
set num_threads=1
setplot const
let leads = vector(3)
let leads[0] = 0.2e-9
let leads[1] = 0.5e-9
let leads[2] = 0.8e-9
let found = vector(3)
let worst = vector(2)

save pad_in en bias_en strobe delayed xrx.bias
tran 5p 7n
let half = 0.5 * vecmax(v(en))
let level = 0.75 * vecmax(v(pad_in))
meas tran arrive when v(pad_in)=$&level rise=1 td=4.5n
meas tran en_lag when v(en)=$&half rise=1
meas tran bias_on when v(bias_en)=$&half rise=1
meas tran bias_final find v(xrx.bias) at=4n
let away = (abs(v(xrx.bias) - bias_final) gt 0.01 * bias_final) * (time lt 4e-9)
let settle_ps = 1e12 * (vecmax(time * away) - bias_on)
let found[0] = arrive
let found[1] = en_lag - 5.4e-9
let found[2] = settle_ps
let bias_mv = 1e3 * bias_final
let arrive_ps = 1e12 * arrive
echo toggle_at_pad_ps = $&arrive_ps
echo bias_mv = $&bias_mv
echo bias_settle_ps = $&settle_ps
destroy

let case = 0
while case < 3
  let start = found[0] - leads[case] - found[1]
  alterparam enable = $&start
  reset
  save pad_in en strobe delayed
  tran 5p 11n
  let half = 0.5 * vecmax(v(en))
  let level = 0.75 * vecmax(v(pad_in))
  meas tran en_at when v(en)=$&half rise=1
  meas tran rx_first  trig v(pad_in) val=$&level rise=1 td=4.5n targ v(strobe) val=$&half rise=1 td=4.5n
  meas tran rx_steady trig v(pad_in) val=$&level rise=4 td=4.5n targ v(strobe) val=$&half rise=4 td=4.5n
  meas tran rx_first_fall  trig v(pad_in) val=$&level fall=1 td=5.2n targ v(strobe) val=$&half fall=1 td=5.2n
  meas tran rx_steady_fall trig v(pad_in) val=$&level fall=3 td=5.2n targ v(strobe) val=$&half fall=3 td=5.2n
  meas tran line_first  trig v(pad_in) val=$&level rise=1 td=4.5n targ v(delayed) val=$&half rise=1 td=4.5n
  meas tran line_steady trig v(pad_in) val=$&level rise=4 td=4.5n targ v(delayed) val=$&half rise=4 td=4.5n
  meas tran line_bit0   trig v(pad_in) val=$&level rise=2 td=4.5n targ v(delayed) val=$&half rise=2 td=4.5n
  meas tran line_first_any  when v(delayed)=$&half cross=1 td=4.5n
  meas tran line_first_rise when v(delayed)=$&half rise=1 td=4.5n
  let lead_ps = 1e12 * (found[0] - en_at)
  let rx_error = 1e12 * (rx_first - rx_steady)
  let rx_error_fall = 1e12 * (rx_first_fall - rx_steady_fall)
  let line_error = 1e12 * (line_first - line_steady)
  let bit0_error = 1e12 * (line_bit0 - line_steady)
  let rising = abs(line_first_any - line_first_rise) lt 1e-12
  let steady_ps = 1e12 * rx_steady
  let name = 1e12 * leads[case]
  echo lead_ps_en$&name = $&lead_ps
  echo rx_delay_ps_en$&name = $&steady_ps
  echo rx_first_error_ps_en$&name = $&rx_error
  echo rx_first_fall_error_ps_en$&name = $&rx_error_fall
  echo line_first_error_ps_en$&name = $&line_error
  echo line_bit0_error_ps_en$&name = $&bit0_error
  echo line_first_rising_en$&name = $&rising
  if abs(rx_error) gt abs(worst[0])
    let worst[0] = rx_error
  end
  if abs(line_error) gt abs(worst[1])
    let worst[1] = line_error
  end
  destroy
  let case = case + 1
end

let rx_worst = worst[0]
let line_worst = worst[1]
echo rx_first_error_ps = $&rx_worst
echo line_first_error_ps = $&line_worst
.endc

.end
