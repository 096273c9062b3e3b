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

Vclock      clock_source  0 pulse(0 {vdd} 0.1n 30p 30p 0.47n 1n)
Xclock_pre  clock_mid     clock_source  vdd 0 sg13g2_inv_2
Xclock_out  clk           clock_mid     vdd 0 sg13g2_inv_8

Vclockb     clockb_source 0 pulse({vdd} 0 0.1n 30p 30p 0.47n 1n)
Xclockb_pre clockb_mid    clockb_source vdd 0 sg13g2_inv_2
Xclockb_out clkb          clockb_mid    vdd 0 sg13g2_inv_8

* ------------------------------------------------------------------------------
* Data and reference
* ------------------------------------------------------------------------------

* The data level follows trial_rise at clk edges and trial_fall at clkb edges,
* so one run searches both slicers. The sign source flips the overdrive every
* cycle for the resolve test.
Vselect select 0 pulse(0 1 0.4n 30p 30p 0.47n 1n)
Vsign   sign   0 pulse(-1 1 0.4n 30p 30p 0.97n 2n)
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

* rx_gear is synthesised to kit flops, so each output sees a flop D pin

Xcapture_rise captured_rise clkb q_rise vdd vdd 0 sg13g2_dfrbpq_1
Xcapture_fall captured_fall clk  q_fall vdd vdd 0 sg13g2_dfrbpq_1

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
  tran 5p 3.1n
  let last = length(time) - 1
  let half = v(vdd)[0] / 2
  if v(q_rise)[last] > half
    let high_rise = mid_rise
  else
    let low_rise = mid_rise
  end
  if v(q_fall)[last] > half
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
