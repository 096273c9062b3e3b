hush-strobe slicer pair: input offset and resolve time
* ==============================================================================
* slicer.sp: slicer pair offset search and resolve time
* ==============================================================================

.param vdd  = 1.2
.param vddq = 1.2

.param trial_rise = 0
.param trial_fall = 0
.param overdrive  = 0

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* The strobe leaves the delay line through a 1.1/2.4 um inverter, which the
* kit's inv_2 stands in for.
Vstrobe      strobe_source 0 pulse(0 {vdd} 0.1n 40p 40p 0.46n 1n)
Xstrobe_pre  strobe_mid    strobe_source vdd 0 sg13g2_inv_1
Xstrobe_out  strobe        strobe_mid    vdd 0 sg13g2_inv_2
Xbuffer      strobe        clk clkb      vdd 0 strobe_buffer

* slicer clock wire (slice_rx) and the branch into the logic (slice_capture)
Cwire_clk    clk           0  20f
Cwire_clkb   clkb          0  20f

* ------------------------------------------------------------------------------
* Data and reference
* ------------------------------------------------------------------------------

* The data level follows trial_rise at clk edges and trial_fall at clkb edges,
* so one run searches both slicers. The sign source flips the overdrive every
* cycle for the resolve test.
Vselect select 0 pulse(0 1 0.5n 30p 30p 0.47n 1n)
Vsign   sign   0 pulse(-1 1 0.5n 30p 30p 0.97n 2n)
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
* Slicer pair and rx_gear capture flops
* ------------------------------------------------------------------------------

Xslicer in ref clk clkb q_rise q_fall vdd 0 slicer_pair

* rx_gear is synthesised to kit flops, so each output sees a flop D pin and
* each clock the six clock pins of the slice's capture logic.
Xcapture_rise captured_rise clkb q_rise vdd vdd 0 sg13g2_dfrbpq_1
Xcapture_fall captured_fall clk  q_fall vdd vdd 0 sg13g2_dfrbpq_1
Xload_clk1    load_clk1     clk  0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clk2    load_clk2     clk  0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clk3    load_clk3     clk  0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clk4    load_clk4     clk  0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clk5    load_clk5     clk  0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clkb1   load_clkb1    clkb 0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clkb2   load_clkb2    clkb 0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clkb3   load_clkb3    clkb 0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clkb4   load_clkb4    clkb 0      vdd vdd 0 sg13g2_dfrbpq_1
Xload_clkb5   load_clkb5    clkb 0      vdd vdd 0 sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Offset search and resolve test
* ------------------------------------------------------------------------------

* Figures are echoed from the control block, because a .meas card would print
* again after every search run.
.control
let low_rise  = -0.1
let high_rise = 0.1
let low_fall  = -0.1
let high_fall = 0.1

let step = 0
while step < 12
  let mid_rise = (low_rise + high_rise) / 2
  let mid_fall = (low_fall + high_fall) / 2
  alterparam trial_rise = $&mid_rise
  alterparam trial_fall = $&mid_fall
  reset
  tran 5p 3.55n
  let half = v(vdd)[0] / 2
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
alterparam trial_rise = $&trip_rise
alterparam trial_fall = $&trip_fall
alterparam overdrive  = 0.01
reset
tran 5p 3.5n
let half = v(vdd)[0] / 2

meas tran rise_up_s    trig v(clk)  val=$&half rise=2 targ v(q_rise) val=$&half rise=1 td=1n
meas tran rise_down_s  trig v(clk)  val=$&half rise=3 targ v(q_rise) val=$&half fall=1 td=2n
meas tran fall_down_s  trig v(clkb) val=$&half rise=2 targ v(q_fall) val=$&half fall=1 td=1.5n
meas tran fall_up_s    trig v(clkb) val=$&half rise=3 targ v(q_fall) val=$&half rise=1 td=2.5n

let offset_rise_mv = 1000 * trip_rise
let offset_fall_mv = 1000 * trip_fall
let offset_mv = offset_rise_mv
if abs(offset_fall_mv) > abs(offset_rise_mv)
  let offset_mv = offset_fall_mv
end
let slowest = rise_up_s
if rise_down_s > slowest
  let slowest = rise_down_s
end
if fall_down_s > slowest
  let slowest = fall_down_s
end
if fall_up_s > slowest
  let slowest = fall_up_s
end
let resolve_ps = 1e12 * slowest
echo "offset_rise_mv = $&offset_rise_mv"
echo "offset_fall_mv = $&offset_fall_mv"
echo "offset_mv = $&offset_mv"
echo "resolve_ps = $&resolve_ps"
quit
.endc

.end
