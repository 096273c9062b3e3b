hush-strobe Vref ladder: code table, kickback ripple and settling
* ==============================================================================
* vref.sp: Vref ladder code table, ripple and settling
* ==============================================================================

.param vdd  = 1.2
.param vddq = 1.2

.param b0 = 1
.param b1 = 1
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 1
.param d0 = 0
.param d1 = 0
.param d2 = 0
.param d3 = 1

.param enable_level = 1
.param clock_start  = 650n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddq vddq 0 {vddq}

* ------------------------------------------------------------------------------
* Code bits and enable from the logic
* ------------------------------------------------------------------------------

Vbit0 bit0_source 0 {b0 * vdd}
Vbit1 bit1_source 0 {b1 * vdd}
Vbit2 bit2_source 0 {b2 * vdd}
Vbit3 bit3_source 0 {b3 * vdd}
Vbit4 bit4_source 0 {b4 * vdd}
Vbit5 bit5_source 0 {b5 * vdd}
Vtrim0 trim0_source 0 {d0 * vdd}
Vtrim1 trim1_source 0 {d1 * vdd}
Vtrim2 trim2_source 0 {d2 * vdd}
Vtrim3 trim3_source 0 {d3 * vdd}
Venable enable_source 0 pwl(0 {enable_level * vdd} 5n {enable_level * vdd} 5.05n {vdd})

Xbit0_a  bit0_mid   bit0_source   vdd 0 sg13g2_inv_1
Xbit0_b  v0         bit0_mid      vdd 0 sg13g2_inv_1
Xbit1_a  bit1_mid   bit1_source   vdd 0 sg13g2_inv_1
Xbit1_b  v1         bit1_mid      vdd 0 sg13g2_inv_1
Xbit2_a  bit2_mid   bit2_source   vdd 0 sg13g2_inv_1
Xbit2_b  v2         bit2_mid      vdd 0 sg13g2_inv_1
Xbit3_a  bit3_mid   bit3_source   vdd 0 sg13g2_inv_1
Xbit3_b  v3         bit3_mid      vdd 0 sg13g2_inv_1
Xbit4_a  bit4_mid   bit4_source   vdd 0 sg13g2_inv_1
Xbit4_b  v4         bit4_mid      vdd 0 sg13g2_inv_1
Xbit5_a  bit5_mid   bit5_source   vdd 0 sg13g2_inv_1
Xbit5_b  v5         bit5_mid      vdd 0 sg13g2_inv_1
Xtrim0_a trim0_mid  trim0_source  vdd 0 sg13g2_inv_1
Xtrim0_b t0         trim0_mid     vdd 0 sg13g2_inv_1
Xtrim1_a trim1_mid  trim1_source  vdd 0 sg13g2_inv_1
Xtrim1_b t1         trim1_mid     vdd 0 sg13g2_inv_1
Xtrim2_a trim2_mid  trim2_source  vdd 0 sg13g2_inv_1
Xtrim2_b t2         trim2_mid     vdd 0 sg13g2_inv_1
Xtrim3_a trim3_mid  trim3_source  vdd 0 sg13g2_inv_1
Xtrim3_b t3         trim3_mid     vdd 0 sg13g2_inv_1
Xenable_a enable_mid enable_source vdd 0 sg13g2_inv_1
Xenable_b en         enable_mid    vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Ladder and its loads
* ------------------------------------------------------------------------------

Xladder v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq 0 vref_ladder

* route from the ladder to the slicers (estimated wire load)
Cwire_vref vref 0 20f

* dqs_receiver input gate and its route, until that block is built
Cload_dqs vref_dqs 0 30f

* 1 GHz slicer clocks, held low until the ladder has settled
Vclock      clock_source  0 pulse(0 {vdd} {clock_start + 0.1n} 30p 30p 0.47n 1n)
Xclock_pre  clock_mid     clock_source  vdd 0 sg13g2_inv_2
Xclock_out  clk           clock_mid     vdd 0 sg13g2_inv_8
Vclockb     clockb_source 0 pulse(0 {vdd} {clock_start + 0.6n} 30p 30p 0.47n 1n)
Xclockb_pre clockb_mid    clockb_source vdd 0 sg13g2_inv_2
Xclockb_out clkb          clockb_mid    vdd 0 sg13g2_inv_8

* read data toggling every UI at the pad, behind the 20 ohm of line and ODT
Vdata in_source 0 pulse({0.6 * vddq} {vddq} 0.4n 60p 60p 0.44n 1n)
Rin   in_source in 20
Cpad  in        0  0.8p

Xslicer in vref clk clkb q_rise q_fall vdd 0 slicer_pair
Xcapture_rise captured_rise clkb q_rise vdd vdd 0 sg13g2_dfrbpq_1
Xcapture_fall captured_fall clk  q_fall vdd vdd 0 sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Settling after en and ripple with both slicers clocking
* ------------------------------------------------------------------------------

.meas tran settle_s  trig v(en) val={vdd / 2} rise=1
+                    targ v(vref) val={105 / 140 * vddq + 0.5 * vddq / 140} fall=1
.meas tran settle_ns param='settle_s * 1e9'
.meas tran settle_dqs_s  trig v(en) val={vdd / 2} rise=1
+                        targ v(vref_dqs) val={114 / 150 * vddq + 0.5 * vddq / 150} fall=1
.meas tran settle_dqs_ns param='settle_dqs_s * 1e9'
.meas tran ripple_v  pp v(vref) from=660n to=680n
.meas tran ripple_mv param='ripple_v * 1000'

* ------------------------------------------------------------------------------
* Code table
* ------------------------------------------------------------------------------

* The code table is worked out from operating points in the control block, so
* its figure is echoed. The transient that follows feeds the .meas lines above.
.control
let worst = 0
let code = 0
while code < 64
  let bit = code
  let index = 0
  while index < 6
    let value = bit - 2 * floor(bit / 2)
    alterparam b$&index = $&value
    if index < 4
      alterparam d$&index = $&value
    end
    let bit = floor(bit / 2)
    let index = index + 1
  end
  reset
  op
  let supply = v(vddq)
  let error_dq = abs(v(vref) - (70 + code) / 140 * supply)
  if error_dq > worst
    let worst = error_dq
  end
  if code < 16
    let error_dqs = abs(v(vref_dqs) - (106 + code) / 150 * supply)
    if error_dqs > worst
      let worst = error_dqs
    end
  end
  let code = code + 1
end
let max_error_mv = 1000 * worst
echo "max_error_mv = $&max_error_mv"

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 1
alterparam d0 = 0
alterparam d1 = 0
alterparam d2 = 0
alterparam d3 = 1
alterparam enable_level = 0
reset
tran 200p 680n
quit
.endc

.end
