hush-strobe TX DQS clock select: delay, duty cycle and the 1 Gb/s strobe code
* ==============================================================================
* clksel.sp: DQS clock select into the TX delay line
* ==============================================================================

.include cells/serializer.spice

.param code = 0

Vdd  vdd  0 {vdd}
Vddq vddq 0 {vddq}

* ------------------------------------------------------------------------------
* Clocks, rising together
* ------------------------------------------------------------------------------
* B sources repeat one period with time modulo the period, so they set no
* breakpoints.

Bck1g  ck1g_source  0 V=pwl(time - 1n * floor(time / 1n),
+ 0, 0, 100p, 0, 130p, {vdd}, 600p, {vdd}, 630p, 0, 1n, 0)
Xck1g_first   ck1g_middle  ck1g_source  vdd 0 sg13g2_inv_4
Xck1g_second  ck1g         ck1g_middle  vdd 0 sg13g2_inv_4

Bck500 ck500_source 0 V=pwl(time - 2n * floor(time / 2n),
+ 0, 0, 100p, 0, 130p, {vdd}, 1100p, {vdd}, 1130p, 0, 2n, 0)
Xck500_first  ck500_middle ck500_source vdd 0 sg13g2_inv_4
Xck500_second ck500        ck500_middle vdd 0 sg13g2_inv_4

Bck250 ck250_source 0 V=pwl(time - 4n * floor(time / 4n),
+ 0, 0, 100p, 0, 130p, {vdd}, 2100p, {vdd}, 2130p, 0, 4n, 0)
Xck250_first  ck250_middle ck250_source vdd 0 sg13g2_inv_4
Xck250_second ck250        ck250_middle vdd 0 sg13g2_inv_8

* ------------------------------------------------------------------------------
* Rate and enable
* ------------------------------------------------------------------------------
* half_rate changes only while tx_en is low, at 0.95 ns towards ck500 and at
* 8.95 ns back to ck1g. Both times fall where ck500 is high and ck1g low, so
* each change cuts a clock pulse short at dqs_ck. tx_en changes only where
* both clocks are low.

Bhalf half_source 0 V=pwl(time, 0, 0, 0.95n, 0, 0.98n, {vdd}, 8.95n, {vdd}, 8.98n, 0, 1, 0)
Xhalf_first   half_middle  half_source  vdd 0 sg13g2_inv_1
Xhalf_second  half_rate    half_middle  vdd 0 sg13g2_inv_1

Btxen txen_source 0 V=pwl(time, 0, 0, 1.7n, 0, 1.73n, {vdd}, 7.7n, {vdd}, 7.73n, 0,
+ 9.7n, 0, 9.73n, {vdd}, 1, {vdd})
Xtxen_first   txen_middle  txen_source  vdd 0 sg13g2_inv_1
Xtxen_second  tx_en        txen_middle  vdd 0 sg13g2_inv_1

* delay code and driver settings
Vtc0 tc0 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtc1 tc1 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtc2 tc2 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vtc3 tc3 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Vtc4 tc4 0 {vdd * floor(code / 128)}
Vtf0 tf0 0 {vdd * (code - 2 * floor(code / 2))}
Vtf1 tf1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtf2 tf2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}

Voe   oe    0 {vdd}
Vodt  odt   0 0
Vs0   slew0 0 0
Vs1   slew1 0 {vdd}

* ------------------------------------------------------------------------------
* DQ at 1 Gb/s
* ------------------------------------------------------------------------------
* Each bit fills two serializer slots, as tx_gear sends it at half rate, and
* the bits alternate.

Vd0 d0_s 0 {vdd}
Vd1 d1_s 0 {vdd}
Vd2 d2_s 0 0
Vd3 d3_s 0 0
Vd4 d4_s 0 {vdd}
Vd5 d5_s 0 {vdd}
Vd6 d6_s 0 0
Vd7 d7_s 0 0
Rd0 d0_s d0 1k
Rd1 d1_s d1 1k
Rd2 d2_s d2 1k
Rd3 d3_s d3 1k
Rd4 d4_s d4 1k
Rd5 d5_s d5 1k
Rd6 d6_s d6 1k
Rd7 d7_s d7 1k

Xser   d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ser_q vdd 0 serializer
Cserq  ser_q 0 10f  $ estimated wire load, as in the slice

* ------------------------------------------------------------------------------
* DQS clock select and delay line
* ------------------------------------------------------------------------------

Xsel    ck1g ck500 half_rate dqs_ck vdd 0 dqs_clock_select
Cdqsck  dqs_ck 0 5f  $ estimated wire load, 25 um to the line
Xtxdly  dqs_ck tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd 0 delay_line
Cdqstx  dqs_tx 0 10f  $ estimated wire load, as in the slice

* ------------------------------------------------------------------------------
* Driver inputs
* ------------------------------------------------------------------------------
* The pre-drivers load ser_q and dqs_tx as the two drivers do. The segments
* are left out, because several stages stand between them and the input.

Xdqpre  ser_q  oe odt slew0 slew1 dq_pun  dq_pd  vdd 0 vddq 0 predriver
Xdqspre dqs_tx oe odt slew0 slew1 dqs_pun dqs_pd vdd 0 vddq 0 predriver
Cdqpun  dq_pun  0 90f  $ driver trunk wire
Cdqpd   dq_pd   0 90f
Cdqspun dqs_pun 0 90f
Cdqspd  dqs_pd  0 90f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Every run selects ck500 from 1.7 to 7.7 ns and ck1g from 9.7 ns. The first
* run is at code 0, the second at code 255, and one or two more approach the
* 1 Gb/s centre. Edge pair 2 after tx_en is taken through the line, because
* the first edge out of a settled line is slow. Phases are taken modulo 1 ns,
* since DQ and DQS both change every 1 ns. DQ and DQS reach the DRAM through
* equal drivers and channels, so they are compared at the driver inputs.

.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 noopiter gminsteps=0

.control
set num_threads=1
setplot const
let period = 1e-9
let keep = vector(16)

* code 0, both selections and both select changes
reset
save ck1g ck500 dqs_ck dqs_tx ser_q vdd
tran 2p 10.9n 0 10p
let half = 0.5 * vecmax(v(vdd))
meas tran slow_rise  trig v(ck500) val=$&half td=2n rise=1 targ v(dqs_ck) val=$&half td=2n rise=1
meas tran slow_fall  trig v(ck500) val=$&half td=2n fall=1 targ v(dqs_ck) val=$&half td=2n fall=1
meas tran fast_rise  trig v(ck1g) val=$&half td=10n rise=1 targ v(dqs_ck) val=$&half td=10n rise=1
meas tran fast_fall  trig v(ck1g) val=$&half td=10n fall=1 targ v(dqs_ck) val=$&half td=10n fall=1
meas tran runt_start when v(dqs_ck)=$&half rise=1 td=0.9n
meas tran runt_stop  when v(dqs_ck)=$&half fall=1 td=0.9n
meas tran dip        min v(dqs_ck) from=8.9n to=9.4n
meas tran idle_first max v(dqs_tx) from=0.3n to=1.7n
meas tran idle_later max v(dqs_tx) from=8.5n to=9.7n
meas tran first_rise trig v(dqs_ck) val=$&half td=1.7n rise=2 targ v(dqs_tx) val=$&half td=1.7n rise=2
meas tran first_fall trig v(dqs_ck) val=$&half td=1.7n fall=2 targ v(dqs_tx) val=$&half td=1.7n fall=2
meas tran dq_rise    when v(ser_q)=$&half rise=1 td=6n
meas tran dq_fall    when v(ser_q)=$&half fall=1 td=6n
meas tran dqs_rise   when v(dqs_tx)=$&half rise=2 td=1.7n
meas tran dqs_fall   when v(dqs_tx)=$&half fall=2 td=1.7n
let keep[0] = fast_rise
let keep[1] = fast_fall
let keep[2] = slow_rise
let keep[3] = slow_fall
let keep[4] = runt_stop - runt_start
let keep[5] = dip
let keep[6] = (idle_first gt idle_later) * idle_first + (idle_first le idle_later) * idle_later
let keep[7] = 0.5 * (first_rise + first_fall)

* DQ bit centre, from the circular mean of the DQ edge phases
let phase_a = dq_rise - period * floor(dq_rise / period)
let phase_b = dq_fall - period * floor(dq_fall / period)
let spread = phase_b - phase_a
let spread = spread - period * floor(spread / period + 0.5)
let centre = phase_a + 0.5 * spread + 0.5 * period
let keep[8] = centre

* delay that code 0 lacks
let phase_a = dqs_rise - period * floor(dqs_rise / period)
let phase_b = dqs_fall - period * floor(dqs_fall / period)
let spread = phase_b - phase_a
let spread = spread - period * floor(spread / period + 0.5)
let needed = centre - phase_a - 0.5 * spread
let keep[9] = needed - period * floor(needed / period)
destroy
setplot const

* code 255
alterparam code = 255
reset
save dqs_ck dqs_tx vdd
tran 2p 9n 0 10p
let half = 0.5 * vecmax(v(vdd))
meas tran last_rise trig v(dqs_ck) val=$&half td=1.7n rise=2 targ v(dqs_tx) val=$&half td=1.7n rise=2
meas tran last_fall trig v(dqs_ck) val=$&half td=1.7n fall=2 targ v(dqs_tx) val=$&half td=1.7n fall=2
let keep[10] = 0.5 * (last_rise + last_fall) - keep[7]
let keep[11] = keep[10] / 255
destroy
setplot const

* codes towards the centre, the first interpolated, the next from its error
let keep[15] = floor(keep[9] / keep[11] + 0.5)
let keep[12] = -1
let keep[14] = 0
while keep[14] < 2
  let keep[15] = (keep[15] gt 255) * 255 + (keep[15] le 255) * keep[15]
  let keep[15] = (keep[15] ge 0) * keep[15]
  if keep[15] = keep[12]
    break
  end
  let keep[12] = keep[15]
  let tx_code = keep[12]
  alterparam code = $&tx_code
  reset
  save dqs_ck dqs_tx vdd
  tran 2p 9n 0 10p
  let half = 0.5 * vecmax(v(vdd))
  meas tran dqs_rise when v(dqs_tx)=$&half rise=2 td=1.7n
  meas tran dqs_fall when v(dqs_tx)=$&half fall=2 td=1.7n
  let phase_a = dqs_rise - period * floor(dqs_rise / period)
  let phase_b = dqs_fall - period * floor(dqs_fall / period)
  let spread = phase_b - phase_a
  let spread = spread - period * floor(spread / period + 0.5)
  let error = phase_a + 0.5 * spread - keep[8]
  let keep[13] = error - period * floor(error / period + 0.5)
  destroy
  setplot const
  let keep[14] = keep[14] + 1
  let keep[15] = keep[12] - floor(keep[13] / keep[11] + 0.5)
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let sel_1g_rise_ps       = 1e12 * keep[0]
let sel_1g_fall_ps       = 1e12 * keep[1]
let sel_1g_dcd_ps        = 1e12 * (keep[1] - keep[0])
let sel_500_rise_ps      = 1e12 * keep[2]
let sel_500_fall_ps      = 1e12 * keep[3]
let sel_500_dcd_ps       = 1e12 * (keep[3] - keep[2])
let switch_runt_ps       = 1e12 * keep[4]
let switch_dip_mv        = 1e3 * keep[5]
let idle_line_peak_mv    = 1e3 * keep[6]
let line_code0_ps        = 1e12 * keep[7]
let line_range_ps        = 1e12 * keep[10]
let centre_needed_ps     = 1e12 * keep[9]
let range_margin_ps      = 1e12 * (keep[10] - keep[9])
let tx_code_1g           = keep[12]
let centre_error_ps      = 1e12 * keep[13]
echo sel_1g_rise_ps = $&sel_1g_rise_ps
echo sel_1g_fall_ps = $&sel_1g_fall_ps
echo sel_1g_dcd_ps = $&sel_1g_dcd_ps
echo sel_500_rise_ps = $&sel_500_rise_ps
echo sel_500_fall_ps = $&sel_500_fall_ps
echo sel_500_dcd_ps = $&sel_500_dcd_ps
echo switch_runt_ps = $&switch_runt_ps
echo switch_dip_mv = $&switch_dip_mv
echo idle_line_peak_mv = $&idle_line_peak_mv
echo line_code0_ps = $&line_code0_ps
echo line_range_ps = $&line_range_ps
echo centre_needed_ps = $&centre_needed_ps
echo range_margin_ps = $&range_margin_ps
echo tx_code_1g = $&tx_code_1g
echo centre_error_ps = $&centre_error_ps
.endc

.end
