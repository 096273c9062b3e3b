hush-strobe Vref split: read level middle and Vref against the die rails
* ==============================================================================
* vref_split.sp: read level middle and Vref against the die rails
* ==============================================================================

.include cells/driver.spice
.include benches/channel.spice
.include benches/dram.spice
.include benches/package.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The die rails carry the AC stimulus. The DRAM source and the channel's
* ground are the board, which stays still.
Vvdd      vdd       0  {vdd}
Vvddq_die vddq_die  0  dc {vddq} ac 0
Vvssq_die vssq_die  0  dc 0      ac 0

* ------------------------------------------------------------------------------
* Driver controls, termination on
* ------------------------------------------------------------------------------

Vd     d     0  0
Voe    oe    0  0
Vodt   odt   0  {vdd}
Vslew0 slew0 0  0
Vslew1 slew1 0  {vdd}
Vpu0   pu0   0  0
Vpu1   pu1   0  0
Vpu2   pu2   0  0
Vpu3   pu3   0  0
Vpu4   pu4   0  0
Vpu5   pu5   0  0
Vpd0   pd0   0  0
Vpd1   pd1   0  0
Vpd2   pd2   0  0
Vpd3   pd3   0  0
Vpd4   pd4   0  0
Vpd5   pd5   0  0

* one segment for the code search, as in segsweep
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
XCAL_UP cal_up 0 0 code0 code1 code2 code3 code4 code5 0 0 0 0 0 0 vddq_cal 0 segment
Vcal_up  cal_up   0 {0.5 * vddq}
Vvddq_cal vddq_cal 0 {vddq}

* ------------------------------------------------------------------------------
* Read paths, DRAM driving high and driving low
* ------------------------------------------------------------------------------

* Two copies share the die rails, so the middle of the levels is the mean of
* their pad voltages in one AC run.
XDRV_HIGH d oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad_high
+ vdd 0 vddq_die vssq_die driver
XPAD_HIGH pad_high vddq_die vssq_die pad_esd
RWIRE_HIGH pad_high dq_in_high 15
CWIRE_HIGH dq_in_high 0 30f
XLINE_HIGH pad_high far_high channel
XDRAM_HIGH far_high src_high dram_pin
VSRC_HIGH  src_high 0 {vddq}

XDRV_LOW d oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad_low
+ vdd 0 vddq_die vssq_die driver
XPAD_LOW pad_low vddq_die vssq_die pad_esd
RWIRE_LOW pad_low dq_in_low 15
CWIRE_LOW dq_in_low 0 30f
XLINE_LOW pad_low far_low channel
XDRAM_LOW far_low src_low dram_pin
VSRC_LOW  src_low 0 0

* ------------------------------------------------------------------------------
* Ladder at the read codes
* ------------------------------------------------------------------------------

* DQ code 35 and DQS trim code 8, near the middle of the read levels
Vv0  v0  0 {vdd}
Vv1  v1  0 {vdd}
Vv2  v2  0 0
Vv3  v3  0 0
Vv4  v4  0 0
Vv5  v5  0 {vdd}
Vt0  t0  0 0
Vt1  t1  0 0
Vt2  t2  0 0
Vt3  t3  0 {vdd}
Ven  en  0 {vdd}
XLADDER v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq_die vssq_die vref_ladder
CWIRE_VREF     vref     0 20f
CWIRE_VREF_DQS vref_dqs 0 20f

* ------------------------------------------------------------------------------
* Die rails behind the package, for the read current
* ------------------------------------------------------------------------------

* The byte's ten decoupling cells, as in the lane's read deck
VNOISE_BOARD vddq_board 0 {vddq}
XNOISE_PACKAGE vddq_board 0 vddq_noise vssq_noise package
XNOISE_DECAP1  vddq_noise vssq_noise decap
XNOISE_DECAP2  vddq_noise vssq_noise decap
XNOISE_DECAP3  vddq_noise vssq_noise decap
XNOISE_DECAP4  vddq_noise vssq_noise decap
XNOISE_DECAP5  vddq_noise vssq_noise decap
XNOISE_DECAP6  vddq_noise vssq_noise decap
XNOISE_DECAP7  vddq_noise vssq_noise decap
XNOISE_DECAP8  vddq_noise vssq_noise decap
XNOISE_DECAP9  vddq_noise vssq_noise decap
XNOISE_DECAP10 vddq_noise vssq_noise decap
INOISE_READ    vddq_noise 0 dc 0 ac 1

.control
set num_threads=1

* --------------------------------------------------------------------------
* Termination code nearest 240 ohm a segment
* --------------------------------------------------------------------------
let supply = @vvddq_cal[dc]
let lo = 0
let hi = 63
let ohm_lo = 1e9
let ohm_hi = 0
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  let rest = mid
  let bit = 0
  while bit < 6
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vcode$&bit dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let ohm = 0.5 * supply / i(vcal_up)
  if ohm > 240
    let lo = mid
    let ohm_lo = ohm
  else
    let hi = mid
    let ohm_hi = ohm
  end
end
let code = hi
if abs(ohm_lo - 240) < abs(ohm_hi - 240)
  let code = lo
end
echo pu_code = $&code
let rest = code
let bit = 0
while bit < 6
  let level = @vvdd[dc] * (rest - 2 * floor(rest / 2))
  alter vpu$&bit dc = level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

* --------------------------------------------------------------------------
* Levels
* --------------------------------------------------------------------------
op
let level_high = v(dq_in_high)
let level_low  = v(dq_in_low)
let middle_ratio = 0.5 * (level_high + level_low) / supply
let vref_ratio = v(vref) / supply
let vref_dqs_ratio = v(vref_dqs) / supply
echo level_high = $&level_high
echo level_low = $&level_low
echo middle_ratio = $&middle_ratio
echo vref_ratio = $&vref_ratio
echo vref_dqs_ratio = $&vref_dqs_ratio

* --------------------------------------------------------------------------
* Response to each die rail
* --------------------------------------------------------------------------
alter vvddq_die ac = 1
ac dec 20 100k 2g
let middle = 0.5 * (v(dq_in_high) + v(dq_in_low))
let from_vddq = middle
let vref_from_vddq = v(vref)
let vref_dqs_from_vddq = v(vref_dqs)
let noise_vddq = v(vddq_noise)
let noise_vssq = v(vssq_noise)
meas ac middle_vddq_10meg   find vr(middle) at=10e6
meas ac middle_vddq_100meg  find vr(middle) at=100e6
meas ac vref_vddq_10meg     find vr(vref) at=10e6
meas ac vref_vddq_100meg    find vr(vref) at=100e6
meas ac vref_dqs_vddq_10meg  find vr(vref_dqs) at=10e6
meas ac vref_dqs_vddq_100meg find vr(vref_dqs) at=100e6
set rail_plot = $curplot

alter vvddq_die ac = 0
alter vvssq_die ac = 1
ac dec 20 100k 2g
let middle = 0.5 * (v(dq_in_high) + v(dq_in_low))
meas ac middle_vssq_10meg   find vr(middle) at=10e6
meas ac middle_vssq_100meg  find vr(middle) at=100e6
meas ac vref_vssq_10meg     find vr(vref) at=10e6
meas ac vref_vssq_100meg    find vr(vref) at=100e6
meas ac vref_dqs_vssq_10meg  find vr(vref_dqs) at=10e6
meas ac vref_dqs_vssq_100meg find vr(vref_dqs) at=100e6

* --------------------------------------------------------------------------
* Share of the decoupling on VDDQ
* --------------------------------------------------------------------------
* A capacitor split follows share * VDDQ + (1 - share) * VSSQ, so it can
* match the middle only along VDDQ - VSSQ. The rest of the middle's response,
* (a + b - 1) times the rails' common motion, is bounce against the DRAM's
* board ground and no split on the die can follow it.
let match = 0.5 * (1 + {$rail_plot}.middle_vddq_100meg - middle_vssq_100meg)
echo vddq_share_match = $&match

* --------------------------------------------------------------------------
* Eye centre error under the byte's read current
* --------------------------------------------------------------------------
* The rails move by noise_vddq and noise_vssq for each ampere drawn by the
* terminations. Figures are peaks in ohms, the eye centre movement or error
* per ampere, around the package resonance (5 to 300 MHz) and up to 1 GHz,
* where the inductive common-mode bounce takes over.
let zv = {$rail_plot}.noise_vddq
let zs = {$rail_plot}.noise_vssq
let centre = {$rail_plot}.from_vddq * zv + middle * zs
let error_cell = centre - ({$rail_plot}.vref_from_vddq * zv + v(vref) * zs)
let error_dqs_cell = centre - ({$rail_plot}.vref_dqs_from_vddq * zv + v(vref_dqs) * zs)
let error_vssq_only = centre - zs
let floor = ({$rail_plot}.from_vddq + middle - 1) * 0.5 * (zv + zs)
let resonance = (real(frequency) ge 5e6) * (real(frequency) le 300e6)
let wide = (real(frequency) ge 5e6) * (real(frequency) le 1e9)
let centre_ohm = vecmax(mag(centre) * resonance)
let error_ohm = vecmax(mag(error_cell) * resonance)
let error_dqs_ohm = vecmax(mag(error_dqs_cell) * resonance)
let error_vssq_only_ohm = vecmax(mag(error_vssq_only) * resonance)
let error_floor_ohm = vecmax(mag(floor) * resonance)
let centre_1g_ohm = vecmax(mag(centre) * wide)
let error_1g_ohm = vecmax(mag(error_cell) * wide)
let error_vssq_only_1g_ohm = vecmax(mag(error_vssq_only) * wide)
let error_floor_1g_ohm = vecmax(mag(floor) * wide)
echo centre_ohm = $&centre_ohm
echo error_ohm = $&error_ohm
echo error_dqs_ohm = $&error_dqs_ohm
echo error_vssq_only_ohm = $&error_vssq_only_ohm
echo error_floor_ohm = $&error_floor_ohm
echo centre_1g_ohm = $&centre_1g_ohm
echo error_1g_ohm = $&error_1g_ohm
echo error_vssq_only_1g_ohm = $&error_vssq_only_1g_ohm
echo error_floor_1g_ohm = $&error_floor_1g_ohm
quit
.endc

.end
