hush-strobe ZQ level: code sweeps of both arms against the board resistor
* ==============================================================================
* zq.sp: ZQ comparator decision against pull-up and pull-down code
* ==============================================================================

.include cells/zq.spice
.include benches/package.spice

* The trapezoidal rule stopped on a timestep too small at a clock fall in the
* pull-down sweep with swap high, so the sweeps use Gear.
.option method=gear

.param vdd  = 1.2
.param vddq = 1.2

.param sel_level  = 0
.param swap_level = 0
.param sweep_up   = 1
.param up_bit0    = 0
.param up_bit1    = 0
.param up_bit2    = 0
.param up_bit3    = 0
.param up_bit4    = 0
.param up_bit5    = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd   vdd        0 {vdd}
Vddq  vddq_board 0 {vddq}
XPKG  vddq_board 0 vddq vssq package

* ------------------------------------------------------------------------------
* ZQ pin
* ------------------------------------------------------------------------------

* The board resistor is a fixed 1 % part outside the die, so it is a plain
* 240 ohm element that does not follow the kit's resistor corners.
XPAD  zq vddq vssq pad_esd
Rzq   zq 0    240

* ------------------------------------------------------------------------------
* Clock, select and swap from the logic
* ------------------------------------------------------------------------------

* One 8 ns pulse every 48 ns, rising at 32 ns. As in hs_zq, the comparator is
* clocked once after each code has settled with the clock idle. A free-running
* 125 MHz clock pumps kickback into the inputs and moved the ss flips by one
* code against the logic's decisions.
Vclock     clock_source 0 pulse(0 {vdd} 32n 50p 50p 7.95n 48n)
Xclock_pre clock_mid    clock_source vdd 0 sg13g2_inv_1
Xclock_out clk          clock_mid    vdd 0 sg13g2_inv_4

Vsel       sel_source   0 {sel_level * vdd}
Xsel_pre   sel_mid      sel_source   vdd 0 sg13g2_inv_1
Xsel_out   sel          sel_mid      vdd 0 sg13g2_inv_1

Vswap      swap_source  0 {swap_level * vdd}
Xswap_pre  swap_mid     swap_source  vdd 0 sg13g2_inv_1
Xswap_out  swap         swap_mid     vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Code counter
* ------------------------------------------------------------------------------

* Code n is applied from 48n ns, 16 ns after a decision, and decided at the
* clock edge at 32 + 48n ns. Bit k of the count is a square wave of period
* 2^(k+1) codes. The swept arm takes the count and the other holds its params.
Vcount0 count0 0 pulse(0 {vdd} 47.985n   30p 30p 47.97n   96n)
Vcount1 count1 0 pulse(0 {vdd} 95.985n   30p 30p 95.97n   192n)
Vcount2 count2 0 pulse(0 {vdd} 191.985n  30p 30p 191.97n  384n)
Vcount3 count3 0 pulse(0 {vdd} 383.985n  30p 30p 383.97n  768n)
Vcount4 count4 0 pulse(0 {vdd} 767.985n  30p 30p 767.97n  1536n)
Vcount5 count5 0 pulse(0 {vdd} 1535.985n 30p 30p 1535.97n 3072n)

Bup0 up0_source 0 v = {sweep_up} * v(count0) + {up_bit0 * vdd}
Bup1 up1_source 0 v = {sweep_up} * v(count1) + {up_bit1 * vdd}
Bup2 up2_source 0 v = {sweep_up} * v(count2) + {up_bit2 * vdd}
Bup3 up3_source 0 v = {sweep_up} * v(count3) + {up_bit3 * vdd}
Bup4 up4_source 0 v = {sweep_up} * v(count4) + {up_bit4 * vdd}
Bup5 up5_source 0 v = {sweep_up} * v(count5) + {up_bit5 * vdd}
Bdown0 down0_source 0 v = ({1 - sweep_up}) * v(count0)
Bdown1 down1_source 0 v = ({1 - sweep_up}) * v(count1)
Bdown2 down2_source 0 v = ({1 - sweep_up}) * v(count2)
Bdown3 down3_source 0 v = ({1 - sweep_up}) * v(count3)
Bdown4 down4_source 0 v = ({1 - sweep_up}) * v(count4)
Bdown5 down5_source 0 v = ({1 - sweep_up}) * v(count5)

Xup0_pre   up0_mid   up0_source   vdd 0 sg13g2_inv_1
Xup0_out   pu0       up0_mid      vdd 0 sg13g2_inv_1
Xup1_pre   up1_mid   up1_source   vdd 0 sg13g2_inv_1
Xup1_out   pu1       up1_mid      vdd 0 sg13g2_inv_1
Xup2_pre   up2_mid   up2_source   vdd 0 sg13g2_inv_1
Xup2_out   pu2       up2_mid      vdd 0 sg13g2_inv_1
Xup3_pre   up3_mid   up3_source   vdd 0 sg13g2_inv_1
Xup3_out   pu3       up3_mid      vdd 0 sg13g2_inv_1
Xup4_pre   up4_mid   up4_source   vdd 0 sg13g2_inv_1
Xup4_out   pu4       up4_mid      vdd 0 sg13g2_inv_1
Xup5_pre   up5_mid   up5_source   vdd 0 sg13g2_inv_1
Xup5_out   pu5       up5_mid      vdd 0 sg13g2_inv_1
Xdown0_pre down0_mid down0_source vdd 0 sg13g2_inv_1
Xdown0_out pd0       down0_mid    vdd 0 sg13g2_inv_1
Xdown1_pre down1_mid down1_source vdd 0 sg13g2_inv_1
Xdown1_out pd1       down1_mid    vdd 0 sg13g2_inv_1
Xdown2_pre down2_mid down2_source vdd 0 sg13g2_inv_1
Xdown2_out pd2       down2_mid    vdd 0 sg13g2_inv_1
Xdown3_pre down3_mid down3_source vdd 0 sg13g2_inv_1
Xdown3_out pd3       down3_mid    vdd 0 sg13g2_inv_1
Xdown4_pre down4_mid down4_source vdd 0 sg13g2_inv_1
Xdown4_out pd4       down4_mid    vdd 0 sg13g2_inv_1
Xdown5_pre down5_mid down5_source vdd 0 sg13g2_inv_1
Xdown5_out pd5       down5_mid    vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* ZQ level and its load
* ------------------------------------------------------------------------------

XZQ zq sel swap clk pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 q
+ vdd 0 vddq vssq zq

* hs_ctrl samples q with a kit flop on the next rising clock edge
Xcapture captured clk q vdd vdd 0 sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
set num_threads=1
let up_ohm     = vector(64)
let down_ohm   = vector(64)
let up_q       = vector(128)
let down_q     = vector(128)
let up_last    = vector(2)
let down_last  = vector(2)
let changes    = 0
let polarity_errors = 0

* Each run sweeps all 64 codes of one arm in one swap state. For each code
* the arm's resistance is taken just before its decision and q just before
* the next code, read from the run resampled at its 0.1 ns step.

* hs_zq reads "more conductance" as q xor swap and keeps the last code that
* still needs more, so last is the code each search reaches. Code 0 must
* need more and code 63 must not, in both swap states.

* pull-up against the board resistor
alterparam sel_level = 0
alterparam sweep_up = 1
let state = 0
while state < 2
  alterparam swap_level = $&state
  reset
  tran 0.1n 3072n
  linearize vdd zq vddq vssq q xzq.mid
  let half = v(vdd)[0] / 2
  let last = -1
  let previous = -1
  let code = 63
  while code >= 0
    let t_code  = 31.5e-9 + 48e-9 * code
    let t_q     = 47.5e-9 + 48e-9 * code
    let at_code = floor(t_code / 0.1e-9 + 0.5)
    let at_q    = floor(t_q / 0.1e-9 + 0.5)
    let level_zq   = v(zq)[at_code]
    let level_vddq = v(vddq)[at_code]
    let level_q    = v(q)[at_q]
    if state = 0
      let up_ohm[code] = 240 * (level_vddq - level_zq) / level_zq
    end
    let decision = 0
    if level_q > half
      let decision = 1
    end
    let more = decision
    if state = 1
      let more = 1 - decision
    end
    if more = 1
      if last < 0
        let last = code
      end
    end
    if code = 0
      if more = 0
        let polarity_errors = polarity_errors + 1
      end
    end
    if code = 63
      if more = 1
        let polarity_errors = polarity_errors + 1
      end
    end
    let up_q[code + 64 * state] = decision
    if previous >= 0
      if more <> previous
        let changes = changes + 1
      end
    end
    let previous = more
    let code = code - 1
  end
  let up_last[state] = last
  destroy all
  let state = state + 1
end

* The copy takes the code hs_zq writes, the rounded mean of both searches.
let up_code = floor((up_last[0] + up_last[1] + 1) / 2)
if up_code < 0
  let up_code = 0
end
let rest = up_code
let bit = 0
while bit < 6
  let level = rest - 2 * floor(rest / 2)
  alterparam up_bit$&bit = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
let copy_ohm = up_ohm[up_code]

* pull-down against the pull-up copy
alterparam sel_level = 1
alterparam sweep_up = 0
let state = 0
while state < 2
  alterparam swap_level = $&state
  reset
  tran 0.1n 3072n
  linearize vdd zq vddq vssq q xzq.mid
  let half = v(vdd)[0] / 2
  let last = -1
  let previous = -1
  let code = 63
  while code >= 0
    let t_code  = 31.5e-9 + 48e-9 * code
    let t_q     = 47.5e-9 + 48e-9 * code
    let at_code = floor(t_code / 0.1e-9 + 0.5)
    let at_q    = floor(t_q / 0.1e-9 + 0.5)
    let level_mid  = v(xzq.mid)[at_code]
    let level_vddq = v(vddq)[at_code]
    let level_vssq = v(vssq)[at_code]
    let level_q    = v(q)[at_q]
    if state = 0
      let down_ohm[code] = copy_ohm * (level_mid - level_vssq) / (level_vddq - level_mid)
    end
    let decision = 0
    if level_q > half
      let decision = 1
    end
    let more = decision
    if state = 1
      let more = 1 - decision
    end
    if more = 1
      if last < 0
        let last = code
      end
    end
    if code = 0
      if more = 0
        let polarity_errors = polarity_errors + 1
      end
    end
    if code = 63
      if more = 1
        let polarity_errors = polarity_errors + 1
      end
    end
    let down_q[code + 64 * state] = decision
    if previous >= 0
      if more <> previous
        let changes = changes + 1
      end
    end
    let previous = more
    let code = code - 1
  end
  let down_last[state] = last
  destroy all
  let state = state + 1
end

let down_code = floor((down_last[0] + down_last[1] + 1) / 2)
if down_code < 0
  let down_code = 0
end

* nearest codes from the resistances alone, for comparison
let up_error   = abs(up_ohm - 240)
let down_error = abs(down_ohm - copy_ohm)
let up_nearest = 0
let down_nearest = 0
let code = 1
while code < 64
  if up_error[code] < up_error[up_nearest]
    let up_nearest = code
  end
  if down_error[code] < down_error[down_nearest]
    let down_nearest = code
  end
  let code = code + 1
end

* resistance and q table (swap low, swap high), no '=' so signoff reads no figure
let code = 0
while code < 64
  let pu_value = up_ohm[code]
  let pd_value = down_ohm[code]
  let pu_direct  = up_q[code]
  let pu_swapped = up_q[code + 64]
  let pd_direct  = down_q[code]
  let pd_swapped = down_q[code + 64]
  echo zq_code $&code pu_ohm $&pu_value pd_ohm $&pd_value pu_q $&pu_direct $&pu_swapped pd_q $&pd_direct $&pd_swapped
  let code = code + 1
end

let pu_search_direct  = up_last[0]
let pu_search_swapped = up_last[1]
let pd_search_direct  = down_last[0]
let pd_search_swapped = down_last[1]
let up_next = up_code + 1
if up_next > 63
  let up_next = 63
end
let pd_next = down_code + 1
if pd_next > 63
  let pd_next = 63
end
let pu_ohm_code = up_ohm[up_code]
let pu_ohm_next = up_ohm[up_next]
let pd_ohm_code = down_ohm[down_code]
let pd_ohm_next = down_ohm[pd_next]

echo "pu_search_direct = $&pu_search_direct"
echo "pu_search_swapped = $&pu_search_swapped"
echo "pu_code = $&up_code"
echo "pu_nearest_code = $&up_nearest"
echo "pu_ohm_at_code = $&pu_ohm_code"
echo "pu_ohm_next_code = $&pu_ohm_next"
echo "pd_search_direct = $&pd_search_direct"
echo "pd_search_swapped = $&pd_search_swapped"
echo "pd_code = $&down_code"
echo "pd_nearest_code = $&down_nearest"
echo "pd_ohm_at_code = $&pd_ohm_code"
echo "pd_ohm_next_code = $&pd_ohm_next"
echo "copy_ohm = $&copy_ohm"
echo "decision_changes = $&changes"
echo "polarity_errors = $&polarity_errors"
quit
.endc

.end
