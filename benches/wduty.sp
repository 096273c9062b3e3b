wduty: write DQS duty cycle at the DRAM pin through the TX delay line and driver
* ==============================================================================
* wduty.sp: write DQS high time at the DRAM reference
* ==============================================================================

.include cells/driver.spice
.include benches/channel.spice
.include benches/dram.spice

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

Vvdd  vdd  0 {vdd}
Vvddq vddq 0 {vddq}

* the lane's slew setting, slew1 = 1 and slew0 = 0
Voe    oe    0 {vdd}
Vodt   odt   0 0
Vslew0 slew0 0 0
Vslew1 slew1 0 {vdd}

* TX delay code 0, a single stage
Vtx_en tx_en 0 {vdd}
Vtc0   tc0   0 0
Vtc1   tc1   0 0
Vtc2   tc2   0 0
Vtc3   tc3   0 0
Vtc4   tc4   0 0
Vtf0   tf0   0 0
Vtf1   tf1   0 0
Vtf2   tf2   0 0

* ------------------------------------------------------------------------------
* 1 GHz clock behind two kit inverters
* ------------------------------------------------------------------------------

Vck ck_source 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
XCK1 ck_mid ck_source vdd 0 sg13g2_inv_4
XCK2 ck     ck_mid    vdd 0 sg13g2_inv_4

* ------------------------------------------------------------------------------
* DQS transmit path, pad, channel and DRAM pin
* ------------------------------------------------------------------------------

XDLY ck tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd 0 delay_line
CDQS_TX dqs_tx 0 10f

XDRV dqs_tx oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dqs
+ vdd 0 vddq 0 driver
XPAD dqs vddq 0 pad_esd

XCHANNEL dqs far channel
XDRAM    far dram_term dram_pin
Vdram    dram_term 0 {vddq}

* ------------------------------------------------------------------------------
* Code bits and the code search segments
* ------------------------------------------------------------------------------

Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpu5 pu5 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 0

* one segment of each side at 0.5 VDDQ, as in segsweep, each with its own code
Vup0   up0   0 0
Vup1   up1   0 0
Vup2   up2   0 0
Vup3   up3   0 0
Vup4   up4   0 0
Vup5   up5   0 0
Vdown0 down0 0 0
Vdown1 down1 0 0
Vdown2 down2 0 0
Vdown3 down3 0 0
Vdown4 down4 0 0
Vdown5 down5 0 0
XCAL_UP   cal_up   0    0    up0 up1 up2 up3 up4 up5  0 0 0 0 0 0  vddq 0 segment
XCAL_DOWN cal_down vddq vddq 0 0 0 0 0 0  down0 down1 down2 down3 down4 down5  vddq 0 segment
Vcal_up   cal_up   0 {0.5*vddq}
Vcal_down cal_down 0 {0.5*vddq}

* ------------------------------------------------------------------------------
* Code search, transient and edge times
* ------------------------------------------------------------------------------

.control
let supply = @vvddq[dc]
let core   = @vvdd[dc]

* Every operating point of this deck fails gmin stepping before source
* stepping finds it, about a minute each. Source stepping is taken at once.
option noopiter gminsteps=0

* segment codes nearest 240 ohm, by bisection on both sides at once
let up_low = 0
let up_high = 63
let down_low = 0
let down_high = 63
let up_code = 0
let down_code = 0
let up_r_low = 0
let up_r_high = 0
let down_r_low = 0
let down_r_high = 0
let step = 0
while step < 8
  if step = 0
    let up_code = up_low
    let down_code = down_low
  end
  if step = 1
    let up_code = up_high
    let down_code = down_high
  end
  if step > 1
    let up_code = floor((up_low + up_high) / 2)
    let down_code = floor((down_low + down_high) / 2)
  end
  let up_rest = up_code
  let down_rest = down_code
  let bit = 0
  while bit < 6
    let level = supply * (up_rest - 2 * floor(up_rest / 2))
    alter vup$&bit dc = level
    let level = supply * (down_rest - 2 * floor(down_rest / 2))
    alter vdown$&bit dc = level
    let up_rest = floor(up_rest / 2)
    let down_rest = floor(down_rest / 2)
    let bit = bit + 1
  end
  op
  let up_r = 0.5 * supply / i(vcal_up)
  let down_r = 0.5 * supply / (-i(vcal_down))
  if step = 0
    let up_r_low = up_r
    let down_r_low = down_r
  end
  if step = 1
    let up_r_high = up_r
    let down_r_high = down_r
  end
  if step > 1
    if up_r > 240
      let up_low = up_code
      let up_r_low = up_r
    else
      let up_high = up_code
      let up_r_high = up_r
    end
    if down_r > 240
      let down_low = down_code
      let down_r_low = down_r
    else
      let down_high = down_code
      let down_r_high = down_r
    end
  end
  let step = step + 1
end

let pu_best = up_low
if abs(up_r_high - 240) < abs(up_r_low - 240)
  let pu_best = up_high
end
let pd_best = down_low
if abs(down_r_high - 240) < abs(down_r_low - 240)
  let pd_best = down_high
end
echo pu_code = $&pu_best
echo pd_code = $&pd_best

let pu_rest = pu_best
let pd_rest = pd_best
let bit = 0
while bit < 6
  let level = supply * (pu_rest - 2 * floor(pu_rest / 2))
  alter vpu$&bit dc = level
  let level = supply * (pd_rest - 2 * floor(pd_rest / 2))
  alter vpd$&bit dc = level
  let pu_rest = floor(pu_rest / 2)
  let pd_rest = floor(pd_rest / 2)
  let bit = bit + 1
end

tran 2p 13n

* Eight cycles from 4 ns on. Every crossing is searched after the one before
* it, and a crossing that is missing stops the run with no figure printed.
let cycles    = 8
let reference = 0.75 * supply
let low_mark  = 0.6 * supply
let high_mark = 0.9 * supply
let middle    = 0.5 * core

let high_time = vector(cycles)
let rise_time = vector(cycles)
let fall_time = vector(cycles)
let tx_time   = vector(cycles)
let ck_time   = vector(cycles)
let found     = 1

let cycle = 0
let start = 4e-9
while cycle < cycles
  let edge_up = -1
  let edge_down = -1
  meas tran edge_up when v(far)=$&reference rise=1 td=$&start
  meas tran edge_down when v(far)=$&reference fall=1 td=$&edge_up
  if edge_up < 0 | edge_down < edge_up
    let found = 0
  end
  let high_time[cycle] = edge_down - edge_up
  let start = edge_down
  let cycle = cycle + 1
end

let cycle = 0
let start = 4e-9
while cycle < cycles
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when v(dqs)=$&low_mark rise=1 td=$&start
  meas tran rise_high when v(dqs)=$&high_mark rise=1 td=$&rise_low
  meas tran fall_high when v(dqs)=$&high_mark fall=1 td=$&rise_high
  meas tran fall_low when v(dqs)=$&low_mark fall=1 td=$&fall_high
  if rise_low < 0 | rise_high < rise_low | fall_high < rise_high | fall_low < fall_high
    let found = 0
  end
  let rise_time[cycle] = rise_high - rise_low
  let fall_time[cycle] = fall_low - fall_high
  let start = fall_low
  let cycle = cycle + 1
end

let cycle = 0
let start = 4e-9
while cycle < cycles
  let tx_up = -1
  let tx_down = -1
  let ck_up = -1
  let ck_down = -1
  meas tran tx_up when v(dqs_tx)=$&middle rise=1 td=$&start
  meas tran tx_down when v(dqs_tx)=$&middle fall=1 td=$&tx_up
  meas tran ck_up when v(ck)=$&middle rise=1 td=$&start
  meas tran ck_down when v(ck)=$&middle fall=1 td=$&ck_up
  if tx_up < 0 | tx_down < tx_up | ck_up < 0 | ck_down < ck_up
    let found = 0
  end
  let tx_time[cycle] = tx_down - tx_up
  let ck_time[cycle] = ck_down - ck_up
  let start = tx_down
  let cycle = cycle + 1
end

if found = 1
  let dqs_high_ps     = 1e12 * mean(high_time)
  let dqs_high_min_ps = 1e12 * vecmin(high_time)
  let dqs_high_max_ps = 1e12 * vecmax(high_time)
  let pad_rise_ps     = 1e12 * mean(rise_time)
  let pad_fall_ps     = 1e12 * mean(fall_time)
  let dqs_tx_high_ps  = 1e12 * mean(tx_time)
  let ck_high_ps      = 1e12 * mean(ck_time)
  let far_peak_v      = vecmax(v(far))
  echo dqs_high_ps = $&dqs_high_ps
  echo dqs_high_min_ps = $&dqs_high_min_ps
  echo dqs_high_max_ps = $&dqs_high_max_ps
  echo pad_rise_ps = $&pad_rise_ps
  echo pad_fall_ps = $&pad_fall_ps
  echo dqs_tx_high_ps = $&dqs_tx_high_ps
  echo ck_high_ps = $&ck_high_ps
  echo far_peak_v = $&far_peak_v
else
  echo wduty: a crossing was not found, no figures printed
end
quit
.endc

.end
