hush-strobe ZQ level: code sweeps of both arms against the board resistor
* ==============================================================================
* zq.sp: ZQ comparator decision against pull-up and pull-down code
* ==============================================================================

.include cells/zq.spice
.include benches/package.spice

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

* 125 MHz, rising at 2 ns and every 8 ns after
Vclock     clock_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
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

* Code n is applied from 4 + 8n ns, 2 ns after a decision, and decided at the
* clock edge at 10 + 8n ns. Bit k of the count is a square wave of period
* 2^(k+1) codes. The swept arm takes the count and the other holds its params.
Vcount0 count0 0 pulse(0 {vdd} 11.985n 30p 30p 7.97n  16n)
Vcount1 count1 0 pulse(0 {vdd} 19.985n 30p 30p 15.97n 32n)
Vcount2 count2 0 pulse(0 {vdd} 35.985n 30p 30p 31.97n 64n)
Vcount3 count3 0 pulse(0 {vdd} 67.985n 30p 30p 63.97n 128n)
Vcount4 count4 0 pulse(0 {vdd} 131.985n 30p 30p 127.97n 256n)
Vcount5 count5 0 pulse(0 {vdd} 259.985n 30p 30p 255.97n 512n)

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
let up_flips   = vector(2)
let down_flips = vector(2)
let changes    = 0

* Each run sweeps all 64 codes of one arm in one swap state. For each code
* the arm's resistance is taken just before its decision and q just before
* the next clock edge, read from the run resampled at its 20 ps step.

* pull-up against the board resistor
alterparam sel_level = 0
alterparam sweep_up = 1
let state = 0
while state < 2
  alterparam swap_level = $&state
  reset
  tran 20p 522n
  linearize vdd zq vddq vssq q xzq.mid
  let half = v(vdd)[0] / 2
  let flip = 64
  let previous = -1
  let code = 63
  while code >= 0
    let t_code  = 9.5e-9 + 8e-9 * code
    let t_q     = 17.5e-9 + 8e-9 * code
    let at_code = floor(t_code / 20e-12 + 0.5)
    let at_q    = floor(t_q / 20e-12 + 0.5)
    let level_zq   = v(zq)[at_code]
    let level_vddq = v(vddq)[at_code]
    let level_q    = v(q)[at_q]
    if state = 0
      let up_ohm[code] = 240 * (level_vddq - level_zq) / level_zq
    end
    let decision = 0
    if level_q > half
      let decision = 1
      let flip = code
    end
    let up_q[code + 64 * state] = decision
    if previous >= 0
      if decision <> previous
        let changes = changes + 1
      end
    end
    let previous = decision
    let code = code - 1
  end
  let up_flips[state] = flip
  destroy all
  let state = state + 1
end

* The pull-up copy takes the lower of the two flip codes, so that it is the
* code the logic holds after averaging whenever the two agree within one.
let up_code = up_flips[0]
if up_flips[1] < up_code
  let up_code = up_flips[1]
end
if up_code > 63
  let up_code = 63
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
  tran 20p 522n
  linearize vdd zq vddq vssq q xzq.mid
  let half = v(vdd)[0] / 2
  let flip = 64
  let previous = -1
  let code = 63
  while code >= 0
    let t_code  = 9.5e-9 + 8e-9 * code
    let t_q     = 17.5e-9 + 8e-9 * code
    let at_code = floor(t_code / 20e-12 + 0.5)
    let at_q    = floor(t_q / 20e-12 + 0.5)
    let level_mid  = v(xzq.mid)[at_code]
    let level_vddq = v(vddq)[at_code]
    let level_vssq = v(vssq)[at_code]
    let level_q    = v(q)[at_q]
    if state = 0
      let down_ohm[code] = copy_ohm * (level_mid - level_vssq) / (level_vddq - level_mid)
    end
    let decision = 1
    if level_q < half
      let decision = 0
      let flip = code
    end
    let down_q[code + 64 * state] = decision
    if previous >= 0
      if decision <> previous
        let changes = changes + 1
      end
    end
    let previous = decision
    let code = code - 1
  end
  let down_flips[state] = flip
  destroy all
  let state = state + 1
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

* resistance and decision table (direct, swapped), no '=' so signoff reads no figure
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

let pu_flip_direct  = up_flips[0]
let pu_flip_swapped = up_flips[1]
let pd_flip_direct  = down_flips[0]
let pd_flip_swapped = down_flips[1]
let pd_code = pd_flip_direct
if pd_flip_swapped < pd_code
  let pd_code = pd_flip_swapped
end
if pd_code > 63
  let pd_code = 63
end
let up_below = up_code - 1
if up_below < 0
  let up_below = 0
end
let pd_below = pd_code - 1
if pd_below < 0
  let pd_below = 0
end
let pu_ohm_flip  = up_ohm[up_code]
let pu_ohm_below = up_ohm[up_below]
let pd_ohm_flip  = down_ohm[pd_code]
let pd_ohm_below = down_ohm[pd_below]

echo "pu_flip_code_direct = $&pu_flip_direct"
echo "pu_flip_code_swapped = $&pu_flip_swapped"
echo "pu_code = $&up_code"
echo "pu_nearest_code = $&up_nearest"
echo "pu_ohm_at_flip = $&pu_ohm_flip"
echo "pu_ohm_below_flip = $&pu_ohm_below"
echo "pd_flip_code_direct = $&pd_flip_direct"
echo "pd_flip_code_swapped = $&pd_flip_swapped"
echo "pd_code = $&pd_code"
echo "pd_nearest_code = $&down_nearest"
echo "pd_ohm_at_flip = $&pd_ohm_flip"
echo "pd_ohm_below_flip = $&pd_ohm_below"
echo "copy_ohm = $&copy_ohm"
echo "decision_changes = $&changes"
quit
.endc

.end
