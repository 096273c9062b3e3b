hush-strobe DQS receiver gate opening and first preamble edge
* ==============================================================================
* dqs_rx_start.sp: gate opening and first preamble edge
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
* bias_en rises at 0.3 ns, long before the preamble. en comes from a kit flop
* on clk125, as hs_ctrl's rx_en does: the edge at 0.1 ns takes a low D and the
* edge at 8.1 ns a high one, one clk125 cycle before the preamble, while the
* termination holds DQS high.
.param ramp = 30p
Vbias_s  bias_s  0  pwl(0 0 0.3n 0 {0.3n + ramp} {vdd})
Xbias1   bias_m  bias_s  vdd 0 sg13g2_inv_1
Xbias2   bias_en bias_m  vdd 0 sg13g2_inv_1
Vck_s    ck_s    0  pulse(0 {vdd} 0.1n {ramp} {ramp} {4n - ramp} 8n)
Xck1     ck_m    ck_s    vdd 0 sg13g2_inv_4
Xck2     ck125   ck_m    vdd 0 sg13g2_inv_4
Vnext_s  next_s  0  pwl(0 0 0.285n 0 {0.285n + ramp} {vdd})
Xnext1   next_m  next_s  vdd 0 sg13g2_inv_1
Xnext2   en_next next_m  vdd 0 sg13g2_inv_4
Xen      en ck125 en_next vdd vdd 0 sg13g2_dfrbpq_1  $ as synthesized in hs_ctrl
Cen      en      0  10f  $ estimated wire load, logic block to the receiver and delay line

* ------------------------------------------------------------------------------
* DRAM driving DQS
* ------------------------------------------------------------------------------
* ODT until 16.1 ns, on the clk125 edge after the one that raised en, then the
* read preamble: low for one clock, one full toggle (rise at 17.1 ns), and
* eight bits of strobe from 18.1 ns. Ramps are 100 ps, centred on each step.
Vdqs    src   0  pwl(0 {vddq} 16.05n {vddq} 16.15n 0
+                    17.05n 0 17.15n {vddq} 17.55n {vddq} 17.65n 0
+                    18.05n 0 18.15n {vddq} 18.55n {vddq} 18.65n 0
+                    19.05n 0 19.15n {vddq} 19.55n {vddq} 19.65n 0
+                    20.05n 0 20.15n {vddq} 20.55n {vddq} 20.65n 0
+                    21.05n 0 21.15n {vddq} 21.55n {vddq} 21.65n 0
+                    22.55n 0 22.65n {vddq})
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
* Gate opening and first preamble edge
* ------------------------------------------------------------------------------
* The gate opens on the high strobe, so clk rises and clkb falls once with en.
* Their 20 to 80 % widths are printed beside those of a steady strobe edge
* (the fourth clk rise). The preamble's first fall is the first edge the
* receiver passes; its error is its delay from the receiver input less that
* of the third fall after it, to the receiver output, the line output and the
* clkb rise. Bias settling runs from bias_en at half vdd to the last time the
* bias node is more than 1 % from its level at 8 ns.
.control
set num_threads=1
save pad_in en bias_en strobe delayed clk clkb xrx.bias
tran 5p 24n
let full = vecmax(v(en))
let half = 0.5 * full
let low = 0.2 * full
let high = 0.8 * full
let level = 0.75 * vecmax(v(pad_in))
meas tran en_at when v(en)=$&half rise=1
meas tran bias_on when v(bias_en)=$&half rise=1
meas tran bias_final find v(xrx.bias) at=8n
meas tran open_clk_at when v(clk)=$&half rise=1
meas tran open_clk_a when v(clk)=$&low rise=1
meas tran open_clk_b when v(clk)=$&high rise=1
meas tran open_clkb_a when v(clkb)=$&high fall=1
meas tran open_clkb_b when v(clkb)=$&low fall=1
meas tran steady_clk_a when v(clk)=$&low rise=4
meas tran steady_clk_b when v(clk)=$&high rise=4
meas tran steady_clkb_a when v(clkb)=$&high fall=4
meas tran steady_clkb_b when v(clkb)=$&low fall=4
meas tran rx_first_fall  trig v(pad_in) val=$&level fall=1 td=12n targ v(strobe) val=$&half fall=1 td=12n
meas tran rx_steady_fall trig v(pad_in) val=$&level fall=4 td=12n targ v(strobe) val=$&half fall=4 td=12n
meas tran line_first_fall  trig v(pad_in) val=$&level fall=1 td=12n targ v(delayed) val=$&half fall=1 td=12n
meas tran line_steady_fall trig v(pad_in) val=$&level fall=4 td=12n targ v(delayed) val=$&half fall=4 td=12n
meas tran clkb_first  trig v(pad_in) val=$&level fall=1 td=12n targ v(clkb) val=$&half rise=1 td=12n
meas tran clkb_steady trig v(pad_in) val=$&level fall=4 td=12n targ v(clkb) val=$&half rise=4 td=12n
let away = (abs(v(xrx.bias) - bias_final) gt 0.01 * bias_final) * (time lt 8e-9)
let settle_ps = 1e12 * (vecmax(time * away) - bias_on)
let bias_mv = 1e3 * bias_final
let en_to_clk_ps = 1e12 * (open_clk_at - en_at)
let open_clk_width_ps = 1e12 * (open_clk_b - open_clk_a)
let open_clkb_width_ps = 1e12 * (open_clkb_b - open_clkb_a)
let steady_clk_width_ps = 1e12 * (steady_clk_b - steady_clk_a)
let steady_clkb_width_ps = 1e12 * (steady_clkb_b - steady_clkb_a)
let rx_first_error_ps = 1e12 * (rx_first_fall - rx_steady_fall)
let line_first_error_ps = 1e12 * (line_first_fall - line_steady_fall)
let clkb_first_error_ps = 1e12 * (clkb_first - clkb_steady)
echo bias_mv = $&bias_mv
echo bias_settle_ps = $&settle_ps
echo en_to_clk_ps = $&en_to_clk_ps
echo open_clk_width_ps = $&open_clk_width_ps
echo open_clkb_width_ps = $&open_clkb_width_ps
echo steady_clk_width_ps = $&steady_clk_width_ps
echo steady_clkb_width_ps = $&steady_clkb_width_ps
echo rx_first_error_ps = $&rx_first_error_ps
echo line_first_error_ps = $&line_first_error_ps
echo clkb_first_error_ps = $&clkb_first_error_ps
.endc

.end
