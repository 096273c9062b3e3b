hush-strobe delay line code change with en low
* ==============================================================================
* dly_code.sp: coarse code steps with the line disabled
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and input clock
* ------------------------------------------------------------------------------
* The clock runs the whole time, so the input gate is tested as well.
Vdd     vdd    0      {vdd}
Vedge   edge   0      pulse(0 {vdd} 100p 40p 40p 460p 1n)
Xdrive1 edge_n edge   vdd 0 sg13g2_inv_1
Xdrive2 in     edge_n vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Enable and code
* ------------------------------------------------------------------------------
* The code changes at 3 ns and en rises 8.7 ns later, in a low half of the
* clock. Each bit comes from a source behind two kit inverters, as from a
* flop, so the bits land a few ps apart.
.param old     = 0
.param new     = 31
.param step    = 3n
.param enable  = 11.7n
.param ramp    = 30p
.param bit0_old = {old - 2 * floor(old / 2)}
.param bit1_old = {floor(old / 2) - 2 * floor(old / 4)}
.param bit2_old = {floor(old / 4) - 2 * floor(old / 8)}
.param bit3_old = {floor(old / 8) - 2 * floor(old / 16)}
.param bit4_old = {floor(old / 16)}
.param bit0_new = {new - 2 * floor(new / 2)}
.param bit1_new = {floor(new / 2) - 2 * floor(new / 4)}
.param bit2_new = {floor(new / 4) - 2 * floor(new / 8)}
.param bit3_new = {floor(new / 8) - 2 * floor(new / 16)}
.param bit4_new = {floor(new / 16)}

Ven_s  en_s 0 pwl(0 0 {enable} 0 {enable + ramp} {vdd})
Vc0_s  c0_s 0 pwl(0 {vdd * bit0_old} {step} {vdd * bit0_old} {step + ramp} {vdd * bit0_new})
Vc1_s  c1_s 0 pwl(0 {vdd * bit1_old} {step} {vdd * bit1_old} {step + ramp} {vdd * bit1_new})
Vc2_s  c2_s 0 pwl(0 {vdd * bit2_old} {step} {vdd * bit2_old} {step + ramp} {vdd * bit2_new})
Vc3_s  c3_s 0 pwl(0 {vdd * bit3_old} {step} {vdd * bit3_old} {step + ramp} {vdd * bit3_new})
Vc4_s  c4_s 0 pwl(0 {vdd * bit4_old} {step} {vdd * bit4_old} {step + ramp} {vdd * bit4_new})
Xen1   en_m en_s vdd 0 sg13g2_inv_1
Xen2   en   en_m vdd 0 sg13g2_inv_1
Xc0a   c0_m c0_s vdd 0 sg13g2_inv_1
Xc0b   c0   c0_m vdd 0 sg13g2_inv_1
Xc1a   c1_m c1_s vdd 0 sg13g2_inv_1
Xc1b   c1   c1_m vdd 0 sg13g2_inv_1
Xc2a   c2_m c2_s vdd 0 sg13g2_inv_1
Xc2b   c2   c2_m vdd 0 sg13g2_inv_1
Xc3a   c3_m c3_s vdd 0 sg13g2_inv_1
Xc3b   c3   c3_m vdd 0 sg13g2_inv_1
Xc4a   c4_m c4_s vdd 0 sg13g2_inv_1
Xc4b   c4   c4_m vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Delay line, strobe buffer and slicer clock load
* ------------------------------------------------------------------------------
Xline   in en c0 c1 c2 c3 c4 0 0 0 strobe vdd 0 delay_line
Cstrobe strobe 0 8f   $ estimated wire load, as in the slice
Xbuffer strobe clk clkb vdd 0 strobe_buffer
Csclk   clk    0 12f  $ estimated wire load, as in the slice
Csclkb  clkb   0 12f  $ estimated wire load, as in the slice
Vdata   data   0 {0.8 * vdd}
Vref    ref    0 {0.75 * vdd}
Xslicer data ref clk clkb q_rise q_fall vdd 0 slicer_pair

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* Every clock crossing of half vdd between 0.5 ns and the enable counts as an
* edge. The settling time runs from the code change to the last time the
* ungated fine stage (fine_b) is more than 10 % of vdd from its final level.
* The first edge after enable is compared with the third, both from a rising
* input edge, and must be a rising clk edge. The line output's falling delay
* less its rising delay is printed for the write strobe's duty cycle.
.control
set num_threads=1
setplot const
let steps = vector(3)
let steps[0] = 1
let steps[1] = 8
let steps[2] = 31
let totals = vector(4)
let totals[3] = 1
let window = vector(2)
let window[0] = 0.5e-9
let window[1] = 11.7e-9
let changed = 3.015e-9

let case = 0
while case < 3
  let code = steps[case]
  alterparam new = $&code
  reset
  save in en strobe clk clkb xline.fine_b
  tran 10p 19n

  let half = 0.5 * vecmax(v(in))
  let inside = (time gt window[0]) * (time lt window[1])
  let count = length(time)
  let last = count - 1
  let before = count - 2
  let clk_high = v(clk) gt half
  let clkb_high = v(clkb) gt half
  let clk_moves = abs(clk_high[1,$&last] - clk_high[0,$&before]) * inside[1,$&last]
  let clkb_moves = abs(clkb_high[1,$&last] - clkb_high[0,$&before]) * inside[1,$&last]
  let edges = mean(clk_moves) * last + mean(clkb_moves) * last
  let totals[0] = totals[0] + edges

  let clk_peak = 1e3 * vecmax(v(clk) * inside)
  let clkb_dip = 1e3 * (2 * half - vecmin(v(clkb) + 10 * (1 - inside)))

  meas tran fine_final find v(xline.fine_b) at=11.6n
  let away = (abs(v(xline.fine_b) - fine_final) gt 0.2 * half) * (time gt changed) * (time lt window[1])
  let settle = 1e12 * (vecmax(time * away) - changed)
  let settle = settle * (settle gt 0)
  if settle gt totals[1]
    let totals[1] = settle
  end

  meas tran first_delay trig v(in) val=$&half rise=1 td=11.7n targ v(clk) val=$&half rise=1 td=11.7n
  meas tran steady_delay trig v(in) val=$&half rise=3 td=11.7n targ v(clk) val=$&half rise=3 td=11.7n
  meas tran first_any when v(clk)=$&half cross=1 td=11.7n
  meas tran first_rise when v(clk)=$&half rise=1 td=11.7n
  let error = 1e12 * (first_delay - steady_delay)
  let rising = abs(first_any - first_rise) lt 1e-12
  let totals[3] = totals[3] * rising
  if abs(error) gt abs(totals[2])
    let totals[2] = error
  end

  meas tran out_rise trig v(in) val=$&half rise=3 td=11.7n targ v(strobe) val=$&half rise=3 td=11.7n
  meas tran out_fall trig v(in) val=$&half fall=3 td=11.7n targ v(strobe) val=$&half fall=3 td=11.7n
  let steady_ps = 1e12 * steady_delay
  let out_skew = 1e12 * (out_fall - out_rise)
  echo edges_step$&code = $&edges
  echo clk_peak_mv_step$&code = $&clk_peak
  echo clkb_dip_mv_step$&code = $&clkb_dip
  echo settle_ps_step$&code = $&settle
  echo delay_ps_step$&code = $&steady_ps
  echo first_error_ps_step$&code = $&error
  echo fall_minus_rise_ps_step$&code = $&out_skew
  echo first_rising_step$&code = $&rising
  destroy
  let case = case + 1
end

let edges_all = totals[0]
let settle_all = totals[1]
let error_all = totals[2]
let rising_all = totals[3]
echo edges_en_low = $&edges_all
echo settle_ps = $&settle_all
echo first_error_ps = $&error_all
echo first_edge_rising = $&rising_all
.endc

.end
