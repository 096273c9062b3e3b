hush-strobe slicer pair: input offset and decision times
* ==============================================================================
* slicer.sp: slicer pair offset, slowest and fastest decision
* ==============================================================================

.include cells/slice_capture.spice

.param vdd  = 1.2
.param vddq = 1.2

.param trial_rise  = 0
.param trial_fall  = 0
.param overdrive   = 0
.param strobe_high = 0.46n
.param sign_at     = 0.5n

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* The strobe leaves the delay line through a 1.1/2.4 um inverter, which the
* kit's inv_2 stands in for.
Vstrobe      strobe_source 0 pulse(0 {vdd} 0.1n 40p 40p {strobe_high} 1n)
Xstrobe_pre  strobe_mid    strobe_source vdd 0 sg13g2_inv_1
Xstrobe_out  strobe        strobe_mid    vdd 0 sg13g2_inv_2
Xbuffer      strobe        clk clkb      vdd 0 strobe_buffer

* slicer clock wire in slice_rx
Cwire_clk    clk           0  12f
Cwire_clkb   clkb          0  12f

* ------------------------------------------------------------------------------
* Data and reference
* ------------------------------------------------------------------------------

* The data level follows trial_rise at clk edges and trial_fall at clkb edges,
* so one run searches both slicers. The sign source flips the overdrive every
* cycle for the decision runs, where sign_at places its flips away from the
* high phases being measured.
Vselect select 0 pulse(0 1 0.5n 30p 30p 0.47n 1n)
Vsign   sign   0 pulse(-1 1 {sign_at} 30p 30p 0.97n 2n)
Bdata   in_source 0 v = v(ref_source)
+                     + (1 - v(select)) * ({trial_rise} + {overdrive} * v(sign))
+                     + v(select) * ({trial_fall} + {overdrive} * v(sign))

* 40 ohm ODT beside the 40 ohm line, pad and segment drains
Rin  in_source in 20
Cpad in        0  0.8p

* ladder tap and selector, then the MIM decoupling
Vref ref_source 0   {0.75 * vddq}
Rref ref_source ref 12k
Cref ref        0   4p

* ------------------------------------------------------------------------------
* Slicer pair and rx_gear's first capture stage
* ------------------------------------------------------------------------------

Xslicer  in ref clk clkb q_rise q_fall vdd 0 slicer_pair
Xcapture q_rise q_fall clk clkb vdd rise_d fall_d rise_new fall_new vdd 0 slice_capture

* ------------------------------------------------------------------------------
* Offset search and decision runs
* ------------------------------------------------------------------------------

* Figures are echoed from the control block, because a .meas card would print
* again after every search run. Each decision is taken only inside the period
* after its own clock edge, so a missed or wrong decision fails its measure
* instead of timing a later one. A failed measure keeps the -1 set before it,
* and the deck then stops with exit code 1.
.control
let low_rise  = -0.1
let high_rise = 0.1
let low_fall  = -0.1
let high_fall = 0.1
let swing     = 0
let window    = 0.9e-9

* results kept across destroy all
let rise_cut_width    = 0
let fall_cut_width    = 0
let fast_rise_down_ps = 0
let fast_rise_up_ps   = 0
let fast_fall_down_ps = 0
let fast_fall_up_ps   = 0
let cut_rise_up_ps    = 0
let cut_rise_down_ps  = 0
let clk_high_ps       = 0

let step = 0
while step < 12
  let mid_rise = (low_rise + high_rise) / 2
  let mid_fall = (low_fall + high_fall) / 2
  alterparam trial_rise = $&mid_rise
  alterparam trial_fall = $&mid_fall
  reset
  tran 5p 3.55n
  let half = v(vdd)[0] / 2
  let swing = v(ref_source)[0] / 3
  let held_rise = vecmax(v(q_rise) * (time gt 2.9e-9) * (time lt 3.0e-9))
  let held_fall = vecmax(v(q_fall) * (time gt 3.4e-9) * (time lt 3.5e-9))
  if held_rise > half
    let high_rise = mid_rise
  else
    let low_rise = mid_rise
  end
  if held_fall > half
    let high_fall = mid_fall
  else
    let low_fall = mid_fall
  end
  destroy all
  let step = step + 1
end

let trip_rise = (low_rise + high_rise) / 2
let trip_fall = (low_fall + high_fall) / 2
let offset_rise_mv = 1000 * trip_rise
let offset_fall_mv = 1000 * trip_fall
let offset_mv = offset_rise_mv
if abs(offset_fall_mv) > abs(offset_rise_mv)
  let offset_mv = offset_fall_mv
end

* ------------------------------------------------------------------------------
* Fastest clock-to-q
* ------------------------------------------------------------------------------
* The data steps to the line's own levels (VDDQ and 0.5 VDDQ, a quarter of
* VDDQ either side of Vref). The sign flips between each clkb edge and the
* next clk edge, so both slicers go down at their second edge and up at
* their third.
alterparam trial_rise = $&trip_rise
alterparam trial_fall = $&trip_fall
alterparam overdrive  = $&swing
alterparam sign_at    = 0.13n
reset
tran 5p 3.8n
let half = v(vdd)[0] / 2
let fast_clk_second   = -1
let fast_clk_third    = -1
let fast_clkb_second  = -1
let fast_clkb_third   = -1
let fast_clk_high_s   = -1
let fast_clkb_high_s  = -1
let fast_rise_down_at = -1
let fast_rise_up_at   = -1
let fast_fall_down_at = -1
let fast_fall_up_at   = -1
meas tran fast_clk_second   when v(clk)=$&half  rise=2
meas tran fast_clk_third    when v(clk)=$&half  rise=3
meas tran fast_clkb_second  when v(clkb)=$&half rise=2
meas tran fast_clkb_third   when v(clkb)=$&half rise=3
meas tran fast_clk_high_s   trig v(clk)  val=$&half rise=2 targ v(clk)  val=$&half fall=2
meas tran fast_clkb_high_s  trig v(clkb) val=$&half rise=2 targ v(clkb) val=$&half fall=3
let until_clk_second  = fast_clk_second + window
let until_clk_third   = fast_clk_third + window
let until_clkb_second = fast_clkb_second + window
let until_clkb_third  = fast_clkb_third + window
meas tran fast_rise_down_at when v(q_rise)=$&half fall=1 from=$&fast_clk_second  to=$&until_clk_second
meas tran fast_rise_up_at   when v(q_rise)=$&half rise=1 from=$&fast_clk_third   to=$&until_clk_third
meas tran fast_fall_down_at when v(q_fall)=$&half fall=1 from=$&fast_clkb_second to=$&until_clkb_second
meas tran fast_fall_up_at   when v(q_fall)=$&half rise=1 from=$&fast_clkb_third  to=$&until_clkb_third
let missed = (fast_clk_second lt 0) + (fast_clk_third lt 0) + (fast_clkb_second lt 0) + (fast_clkb_third lt 0)
let missed = missed + (fast_clk_high_s lt 0) + (fast_clkb_high_s lt 0)
let missed = missed + (fast_rise_down_at lt 0) + (fast_rise_up_at lt 0)
let missed = missed + (fast_fall_down_at lt 0) + (fast_fall_up_at lt 0)
if missed > 0
  echo "full-swing decision missed"
  quit 1
end
let fast_rise_down_ps = 1e12 * (fast_rise_down_at - fast_clk_second)
let fast_rise_up_ps   = 1e12 * (fast_rise_up_at - fast_clk_third)
let fast_fall_down_ps = 1e12 * (fast_fall_down_at - fast_clkb_second)
let fast_fall_up_ps   = 1e12 * (fast_fall_up_at - fast_clkb_third)

* The strobe's width sets each high phase to 470 ps (500 ps less the duty
* budget) at the slicer's clock pins, after the buffer's own duty error at
* this corner.
let rise_cut_width = 0.46e-9 + 0.47e-9 - fast_clk_high_s
let fall_cut_width = 0.46e-9 - 0.47e-9 + fast_clkb_high_s
destroy all

* ------------------------------------------------------------------------------
* Slowest 10 mV decision, clk high phase cut
* ------------------------------------------------------------------------------
* Both trials sit at the rise slicer's trip, and the sign flips after clk
* falls, so the input holds through every high phase that is timed.
alterparam trial_rise  = $&trip_rise
alterparam trial_fall  = $&trip_rise
alterparam overdrive   = 0.01
alterparam strobe_high = $&rise_cut_width
alterparam sign_at     = 0.95n
reset
tran 5p 3.8n
let half = v(vdd)[0] / 2
let cut_clk_second   = -1
let cut_clk_third    = -1
let cut_clk_high_s   = -1
let cut_rise_up_at   = -1
let cut_rise_down_at = -1
meas tran cut_clk_second   when v(clk)=$&half rise=2
meas tran cut_clk_third    when v(clk)=$&half rise=3
meas tran cut_clk_high_s   trig v(clk) val=$&half rise=2 targ v(clk) val=$&half fall=2
let until_second = cut_clk_second + window
let until_third  = cut_clk_third + window
meas tran cut_rise_up_at   when v(q_rise)=$&half rise=1 from=$&cut_clk_second to=$&until_second
meas tran cut_rise_down_at when v(q_rise)=$&half fall=1 from=$&cut_clk_third  to=$&until_third
let missed = (cut_clk_second lt 0) + (cut_clk_third lt 0) + (cut_clk_high_s lt 0)
let missed = missed + (cut_rise_up_at lt 0) + (cut_rise_down_at lt 0)
if missed > 0
  echo "10 mV decision of the rise slicer missed"
  quit 1
end
let cut_rise_up_ps   = 1e12 * (cut_rise_up_at - cut_clk_second)
let cut_rise_down_ps = 1e12 * (cut_rise_down_at - cut_clk_third)
let clk_high_ps      = 1e12 * cut_clk_high_s
destroy all

* ------------------------------------------------------------------------------
* Slowest 10 mV decision, clkb high phase cut
* ------------------------------------------------------------------------------
alterparam trial_rise  = $&trip_fall
alterparam trial_fall  = $&trip_fall
alterparam strobe_high = $&fall_cut_width
alterparam sign_at     = 0.48n
reset
tran 5p 3.8n
let half = v(vdd)[0] / 2
let cut_clkb_second  = -1
let cut_clkb_third   = -1
let cut_clkb_high_s  = -1
let cut_fall_down_at = -1
let cut_fall_up_at   = -1
meas tran cut_clkb_second  when v(clkb)=$&half rise=2
meas tran cut_clkb_third   when v(clkb)=$&half rise=3
meas tran cut_clkb_high_s  trig v(clkb) val=$&half rise=2 targ v(clkb) val=$&half fall=3
let until_second = cut_clkb_second + window
let until_third  = cut_clkb_third + window
meas tran cut_fall_down_at when v(q_fall)=$&half fall=1 from=$&cut_clkb_second to=$&until_second
meas tran cut_fall_up_at   when v(q_fall)=$&half rise=1 from=$&cut_clkb_third  to=$&until_third
let missed = (cut_clkb_second lt 0) + (cut_clkb_third lt 0) + (cut_clkb_high_s lt 0)
let missed = missed + (cut_fall_down_at lt 0) + (cut_fall_up_at lt 0)
if missed > 0
  echo "10 mV decision of the fall slicer missed"
  quit 1
end
let cut_fall_down_ps = 1e12 * (cut_fall_down_at - cut_clkb_second)
let cut_fall_up_ps   = 1e12 * (cut_fall_up_at - cut_clkb_third)
let clkb_high_ps     = 1e12 * cut_clkb_high_s

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let decide_max_ps = cut_rise_up_ps
if cut_rise_down_ps > decide_max_ps
  let decide_max_ps = cut_rise_down_ps
end
if cut_fall_down_ps > decide_max_ps
  let decide_max_ps = cut_fall_down_ps
end
if cut_fall_up_ps > decide_max_ps
  let decide_max_ps = cut_fall_up_ps
end
let clock_to_q_min_ps = fast_rise_down_ps
if fast_rise_up_ps < clock_to_q_min_ps
  let clock_to_q_min_ps = fast_rise_up_ps
end
if fast_fall_down_ps < clock_to_q_min_ps
  let clock_to_q_min_ps = fast_fall_down_ps
end
if fast_fall_up_ps < clock_to_q_min_ps
  let clock_to_q_min_ps = fast_fall_up_ps
end

echo "offset_rise_mv = $&offset_rise_mv"
echo "offset_fall_mv = $&offset_fall_mv"
echo "offset_mv = $&offset_mv"
echo "clk_high_ps = $&clk_high_ps"
echo "clkb_high_ps = $&clkb_high_ps"
echo "cut_rise_up_ps = $&cut_rise_up_ps"
echo "cut_rise_down_ps = $&cut_rise_down_ps"
echo "cut_fall_down_ps = $&cut_fall_down_ps"
echo "cut_fall_up_ps = $&cut_fall_up_ps"
echo "decide_max_ps = $&decide_max_ps"
echo "fast_rise_down_ps = $&fast_rise_down_ps"
echo "fast_rise_up_ps = $&fast_rise_up_ps"
echo "fast_fall_down_ps = $&fast_fall_down_ps"
echo "fast_fall_up_ps = $&fast_fall_up_ps"
echo "clock_to_q_min_ps = $&clock_to_q_min_ps"
quit
.endc

.end
