hush-strobe delay line fine steps over a few coarse taps
* ==============================================================================
* dly_fine.sp: fine steps and coarse boundaries of three taps
* ==============================================================================

* The direct operating point fails on this deck, and the source stepping after
* it takes 13 s at ss. Gmin stepping alone takes 1 s.
.option noopiter

* ------------------------------------------------------------------------------
* Supply and input edge
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vedge   edge   0      pulse(0 {vdd} 100p 40p 40p 460p 1n)
Xdrive1 edge_n edge   vdd 0 sg13g2_inv_1
Xdrive2 in     edge_n vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Code and enable
* ------------------------------------------------------------------------------
* Fine code f is measured on edge pair f + 3, so two pairs of clock history
* lie ahead of fine code 0. The fine bits step between edge pairs, at times
* (shift) placed from the delay of the tap before, so that no edge is inside
* the fine stage when a load switches.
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
* Steps
* ------------------------------------------------------------------------------
* The taps follow one another, so their 24 codes form one run and the steps
* include both coarse boundaries. Each measured delay is cleared before its
* measure, so a failed measure shows as a large negative step rather than a
* repeat of the code before.
.control
set num_threads=1
setplot const
let first_tap = 0
let taps = 3
let rise = vector(24)
let fall = vector(24)
let estimate = vector(2)

alterparam coarse = $&first_tap
reset
save in delayed
tran 10p 3n
meas tran locate_delay trig v(in) val=0.5 rise=1 targ v(delayed) val=0.5 rise=1
let estimate[0] = locate_delay
destroy

let case = 0
while case < taps
  let tap = first_tap + case
  let place = estimate[0] + 2.85e-9
  let tstop = estimate[0] + 10.1e-9
  alterparam coarse = $&tap
  alterparam shift = $&place
  reset
  save in delayed
  tran 10p $&tstop
  let half = 0.5 * vecmax(v(in))
  let fine = 0
  while fine < 8
    let edge = fine + 3
    let code = 8 * case + fine
    let code_rise = 0
    let code_fall = 0
    meas tran code_rise trig v(in) val=$&half rise=$&edge targ v(delayed) val=$&half rise=$&edge
    meas tran code_fall trig v(in) val=$&half fall=$&edge targ v(delayed) val=$&half fall=$&edge
    let rise[code] = code_rise
    let fall[code] = code_fall
    let fine = fine + 1
  end
  let estimate[0] = code_fall + 15e-12
  destroy
  let case = case + 1
end

let last = 8 * taps - 1
let before = last - 1
let rise_steps = 1e12 * (rise[1,$&last] - rise[0,$&before])
let fall_steps = 1e12 * (fall[1,$&last] - fall[0,$&before])
let low_rise = vecmin(rise_steps)
let low_fall = vecmin(fall_steps)
let step_low = (low_rise lt low_fall) * low_rise + (low_rise ge low_fall) * low_fall
let high_rise = vecmax(rise_steps)
let high_fall = vecmax(fall_steps)
let step_high = (high_rise gt high_fall) * high_rise + (high_rise le high_fall) * high_fall
echo fine_min_step_ps = $&step_low
echo fine_max_step_ps = $&step_high
.endc

.end
