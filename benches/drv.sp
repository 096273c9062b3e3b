drv: driver and pad through the channel at four slew settings
* ==============================================================================
* drv.sp: driver slew, delay and resistance at 0.5 VDDQ
* ==============================================================================

.include cells/driver.spice
.include benches/channel.spice
.include benches/dram.spice

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

Vvdd  vdd  0 {vdd}
Vvddq vddq 0 {vddq}

Voe  oe  0 {vdd}
Vodt odt 0 0

* each setting holds for 8 ns, changed while the pad is settled low
Vslew0 slew0 0 pwl(0 0 8.0n 0 8.1n {vdd} 16.0n {vdd} 16.1n 0 24.0n 0 24.1n {vdd})
Vslew1 slew1 0 pwl(0 0 16.0n 0 16.1n {vdd})

* ------------------------------------------------------------------------------
* Data at 2 Gb/s behind two kit inverters
* ------------------------------------------------------------------------------

* high from 1 to 3 ns and for one UI at 5 ns in every window
Vdata data_source 0 dc 0 pwl(
+ 0      0 1.00n  0 1.05n  {vdd} 3.00n  {vdd} 3.05n  0 5.00n  0 5.05n  {vdd} 5.50n  {vdd} 5.55n  0
+ 9.00n  0 9.05n  {vdd} 11.00n {vdd} 11.05n 0 13.00n 0 13.05n {vdd} 13.50n {vdd} 13.55n 0
+ 17.00n 0 17.05n {vdd} 19.00n {vdd} 19.05n 0 21.00n 0 21.05n {vdd} 21.50n {vdd} 21.55n 0
+ 25.00n 0 25.05n {vdd} 27.00n {vdd} 27.05n 0 29.00n 0 29.05n {vdd} 29.50n {vdd} 29.55n 0)
XDATA1 data_mid data_source vdd 0 sg13g2_inv_1
XDATA2 d        data_mid    vdd 0 sg13g2_inv_4

* ------------------------------------------------------------------------------
* Driver, pad and load
* ------------------------------------------------------------------------------

XDUT d oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad_dut
+ vdd 0 vddq 0 driver
Vsense pad_dut pad 0
XPAD pad vddq 0 pad_esd

XCHANNEL pad  dram_pad channel
XDRAM    dram_pad dram_term dram_pin
Vdram    dram_term 0 {vddq}

* holds the pad at 0.5 VDDQ for the DC points, open in the transient
Rforce pad   force 1g
Vforce force 0     {0.5*vddq}

* pad_esd alone at 0.5 VDDQ, for its capacitance
XESD_CHECK esd_check vddq 0 pad_esd
Vesd_check esd_check 0 dc {0.5*vddq} ac 1

* ------------------------------------------------------------------------------
* Code bits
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

* one segment of each side for the code search, as in segsweep
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
XCAL_UP   cal_up   0    0    code0 code1 code2 code3 code4 code5  0 0 0 0 0 0  vddq 0 segment
XCAL_DOWN cal_down vddq vddq 0 0 0 0 0 0  code0 code1 code2 code3 code4 code5  vddq 0 segment
Vcal_up   cal_up   0 {0.5*vddq}
Vcal_down cal_down 0 {0.5*vddq}

* ------------------------------------------------------------------------------
* Pad slew and delay
* ------------------------------------------------------------------------------

* 20 and 80 % of the incident step, VDDQ down to 0.5 VDDQ against the 40 ohm line
.meas tran rise20_0 when v(pad)='0.6*vddq' rise=1 td=0.5n
.meas tran rise80_0 when v(pad)='0.9*vddq' rise=1 td=0.5n
.meas tran fall80_0 when v(pad)='0.9*vddq' fall=1 td=2.5n
.meas tran fall20_0 when v(pad)='0.6*vddq' fall=1 td=2.5n
.meas tran rise20_1 when v(pad)='0.6*vddq' rise=1 td=8.5n
.meas tran rise80_1 when v(pad)='0.9*vddq' rise=1 td=8.5n
.meas tran fall80_1 when v(pad)='0.9*vddq' fall=1 td=10.5n
.meas tran fall20_1 when v(pad)='0.6*vddq' fall=1 td=10.5n
.meas tran rise20_2 when v(pad)='0.6*vddq' rise=1 td=16.5n
.meas tran rise80_2 when v(pad)='0.9*vddq' rise=1 td=16.5n
.meas tran fall80_2 when v(pad)='0.9*vddq' fall=1 td=18.5n
.meas tran fall20_2 when v(pad)='0.6*vddq' fall=1 td=18.5n
.meas tran rise20_3 when v(pad)='0.6*vddq' rise=1 td=24.5n
.meas tran rise80_3 when v(pad)='0.9*vddq' rise=1 td=24.5n
.meas tran fall80_3 when v(pad)='0.9*vddq' fall=1 td=26.5n
.meas tran fall20_3 when v(pad)='0.6*vddq' fall=1 td=26.5n

.meas tran slew_rise_vns_0 param='0.3*vddq/(rise80_0-rise20_0)*1e-9'
.meas tran slew_fall_vns_0 param='0.3*vddq/(fall20_0-fall80_0)*1e-9'
.meas tran slew_rise_vns_1 param='0.3*vddq/(rise80_1-rise20_1)*1e-9'
.meas tran slew_fall_vns_1 param='0.3*vddq/(fall20_1-fall80_1)*1e-9'
.meas tran slew_rise_vns_2 param='0.3*vddq/(rise80_2-rise20_2)*1e-9'
.meas tran slew_fall_vns_2 param='0.3*vddq/(fall20_2-fall80_2)*1e-9'
.meas tran slew_rise_vns_3 param='0.3*vddq/(rise80_3-rise20_3)*1e-9'
.meas tran slew_fall_vns_3 param='0.3*vddq/(fall20_3-fall80_3)*1e-9'

* d at 0.5 VDD to the pad at mid swing, 0.75 VDDQ
.meas tran delay_rise_0 trig v(d) val='0.5*vdd' rise=1 td=0.5n  targ v(pad) val='0.75*vddq' rise=1 td=0.5n
.meas tran delay_fall_0 trig v(d) val='0.5*vdd' fall=1 td=2.5n  targ v(pad) val='0.75*vddq' fall=1 td=2.5n
.meas tran delay_rise_1 trig v(d) val='0.5*vdd' rise=1 td=8.5n  targ v(pad) val='0.75*vddq' rise=1 td=8.5n
.meas tran delay_fall_1 trig v(d) val='0.5*vdd' fall=1 td=10.5n targ v(pad) val='0.75*vddq' fall=1 td=10.5n
.meas tran delay_rise_2 trig v(d) val='0.5*vdd' rise=1 td=16.5n targ v(pad) val='0.75*vddq' rise=1 td=16.5n
.meas tran delay_fall_2 trig v(d) val='0.5*vdd' fall=1 td=18.5n targ v(pad) val='0.75*vddq' fall=1 td=18.5n
.meas tran delay_rise_3 trig v(d) val='0.5*vdd' rise=1 td=24.5n targ v(pad) val='0.75*vddq' rise=1 td=24.5n
.meas tran delay_fall_3 trig v(d) val='0.5*vdd' fall=1 td=26.5n targ v(pad) val='0.75*vddq' fall=1 td=26.5n

.meas tran delay_rise_ps_0 param='delay_rise_0*1e12'
.meas tran delay_fall_ps_0 param='delay_fall_0*1e12'
.meas tran delay_rise_ps_1 param='delay_rise_1*1e12'
.meas tran delay_fall_ps_1 param='delay_fall_1*1e12'
.meas tran delay_rise_ps_2 param='delay_rise_2*1e12'
.meas tran delay_fall_ps_2 param='delay_fall_2*1e12'
.meas tran delay_rise_ps_3 param='delay_rise_3*1e12'
.meas tran delay_fall_ps_3 param='delay_fall_3*1e12'

* ------------------------------------------------------------------------------
* Pad capacitance, code search, resistance, transient
* ------------------------------------------------------------------------------

.control
let supply   = @vvddq[dc]

let pu_table = vector(64)
let pd_table = vector(64)

let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vcode$&bit dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let pu_table[code] = 0.5 * supply / i(vcal_up)
  let pd_table[code] = 0.5 * supply / (-i(vcal_down))
  let code = code + 1
end

let pu_error = abs(pu_table - 240)
let pd_error = abs(pd_table - 240)
let pu_best = 0
let pd_best = 0
let code = 1
while code < 64
  if pu_error[code] < pu_error[pu_best]
    let pu_best = code
  end
  if pd_error[code] < pd_error[pd_best]
    let pd_best = code
  end
  let code = code + 1
end
echo pu_code_240 = $&pu_best
echo pd_code_240 = $&pd_best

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

* Rforce is dropped to 1 mohm for the two DC points and opened again.
alter rforce = 1m
alter vdata dc = @vvdd[dc]
op
let pu_ohm = (supply - v(pad)) / i(vsense)
echo pu_ohm = $&pu_ohm
alter vdata dc = 0
op
let pd_ohm = v(pad) / (-i(vsense))
echo pd_ohm = $&pd_ohm
alter rforce = 1g

ac lin 1 1g 1g
let esd_ff = -imag(i(vesd_check)) / (2 * pi * 1e9) * 1e15
echo pad_esd_ff = $&esd_ff

tran 5p 32n
quit
.endc

.end
