hush-strobe delay line sweep over all codes
* ==============================================================================
* dly.sp: delay line step and range over 256 codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and input edge
* ------------------------------------------------------------------------------
Vdd    vdd 0    {vdd}
Vedge  edge 0   pulse(0 {vdd} 100p 40p 40p 460p 1n)
Xdrive1 edge_n edge vdd 0 sg13g2_inv_1
Xdrive2 in edge_n   vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Code and enable
* ------------------------------------------------------------------------------
* One transient covers the eight fine codes of one coarse code. The fine bits
* step between edge pairs, at times (shift) chosen from the previous run so
* that no edge is inside the fine stage when a load switches.
.param coarse = 0
.param shift  = 20n
.param ramp   = 20p
Ven  en 0 {vdd}
Vc0  c0 0 {vdd * (coarse - 2 * floor(coarse / 2))}
Vc1  c1 0 {vdd * (floor(coarse / 2) - 2 * floor(coarse / 4))}
Vc2  c2 0 {vdd * (floor(coarse / 4) - 2 * floor(coarse / 8))}
Vc3  c3 0 {vdd * (floor(coarse / 8) - 2 * floor(coarse / 16))}
Vc4  c4 0 {vdd * floor(coarse / 16)}
Vf0  f0 0 pwl(0 0 {shift} 0 {shift + ramp} {vdd} {shift + 1n} {vdd} {shift + 1n + ramp} 0
+             {shift + 2n} 0 {shift + 2n + ramp} {vdd} {shift + 3n} {vdd} {shift + 3n + ramp} 0
+             {shift + 4n} 0 {shift + 4n + ramp} {vdd} {shift + 5n} {vdd} {shift + 5n + ramp} 0
+             {shift + 6n} 0 {shift + 6n + ramp} {vdd})
Vf1  f1 0 pwl(0 0 {shift + 1n} 0 {shift + 1n + ramp} {vdd} {shift + 3n} {vdd} {shift + 3n + ramp} 0
+             {shift + 5n} 0 {shift + 5n + ramp} {vdd})
Vf2  f2 0 pwl(0 0 {shift + 3n} 0 {shift + 3n + ramp} {vdd})

* ------------------------------------------------------------------------------
* Delay line and strobe buffer
* ------------------------------------------------------------------------------
Xline   in en c0 c1 c2 c3 c4 f0 f1 f2 delayed vdd 0 delay_line
Xstrobe delayed clk clkb vdd 0 strobe_buffer

* ------------------------------------------------------------------------------
* Slicer pair as clock load
* ------------------------------------------------------------------------------
Vdata   data  0 {0.8 * vdd}
Vref    ref   0 {0.75 * vdd}
Cwire   clk   0 6f
Cwireb  clkb  0 6f
Xslicer data ref clk clkb q_rise q_fall vdd 0 slicer_pair

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* A 1 GHz clock enters the line and edge pair k + 1 is measured with fine code
* k. Pair 0 is not used, because the first edge out of a line that has just
* settled has no clock history behind it. The first run only locates the
* fine-stage edges for coarse code 0. Insertion is taken at code 0 on the
* rising edge by its own measurement.
.control
setplot const
let rise = vector(256)
let fall = vector(256)
let skew_worst = vector(2)
let insertion = vector(2)
let estimate = vector(2)
let stop = vector(2)

save in delayed
tran 10p 3.5n
meas tran first_delay trig v(in) val=0.5 rise=1 targ v(delayed) val=0.5 rise=1
let estimate[0] = first_delay
destroy

let coarse = 0
while coarse < 32
  let place = estimate[0] + 1.85e-9
  alterparam coarse = $&coarse
  alterparam shift = $&place
  reset
  let stop[0] = estimate[0] + 9.1e-9
  let tstop = stop[0]
  save in delayed clk clkb
  tran 10p $&tstop
  let half = 0.5 * vecmax(v(in))
  let fine = 0
  while fine < 8
    let edge = fine + 2
    let code = 8 * coarse + fine
    meas tran code_rise trig v(in) val=$&half rise=$&edge targ v(delayed) val=$&half rise=$&edge
    meas tran code_fall trig v(in) val=$&half fall=$&edge targ v(delayed) val=$&half fall=$&edge
    let rise[code] = code_rise
    let fall[code] = code_fall
    let fine = fine + 1
  end
  if coarse eq 0
    meas tran insertion_rise trig v(in) val=$&half rise=2 targ v(delayed) val=$&half rise=2
    let insertion[0] = 1e12 * insertion_rise
    meas tran clk_lead trig v(clkb) val=$&half fall=1 targ v(clk) val=$&half rise=1
    meas tran clk_lag trig v(clkb) val=$&half rise=1 targ v(clk) val=$&half fall=1
    let lead = abs(clk_lead)
    let lag = abs(clk_lag)
    let skew_worst[0] = 1e12 * ((lead gt lag) * lead + (lead le lag) * lag)
  end
  let estimate[0] = code_fall + 15e-12
  destroy
  let coarse = coarse + 1
end

let rise_steps = 1e12 * (rise[1,255] - rise[0,254])
let fall_steps = 1e12 * (fall[1,255] - fall[0,254])
let range_rise = 1e12 * (rise[255] - rise[0])
let range_fall = 1e12 * (fall[255] - fall[0])
let range_worst = (range_rise lt range_fall) * range_rise + (range_rise ge range_fall) * range_fall
let high_rise = vecmax(rise_steps)
let high_fall = vecmax(fall_steps)
let step_high = (high_rise gt high_fall) * high_rise + (high_rise le high_fall) * high_fall
let low_rise = vecmin(rise_steps)
let low_fall = vecmin(fall_steps)
let step_low = (low_rise lt low_fall) * low_rise + (low_rise ge low_fall) * low_fall
let duty_shift = 1e12 * (vecmax(rise - fall) - vecmin(rise - fall))
let skew = skew_worst[0]
let insertion_rise_ps = insertion[0]
echo range_ps = $&range_worst
echo max_step_ps = $&step_high
echo min_step_ps = $&step_low
echo insertion_ps = $&insertion_rise_ps
echo duty_shift_ps = $&duty_shift
echo strobe_skew_ps = $&skew
.endc

.end
