hush-strobe DQS duty-cycle distortion after reference trim
* ==============================================================================
* dqs_trim.sp: DQS duty-cycle distortion after reference trim
* ==============================================================================

.include cells/driver.spice
.include benches/channel.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd  vdd  0 {vdd}
Vvddq vddq 0 {vddq}

* ------------------------------------------------------------------------------
* Termination, DQS driver with odt high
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
XCAL_UP cal_up 0 0 code0 code1 code2 code3 code4 code5 0 0 0 0 0 0 vddq 0 segment
Vcal_up cal_up 0 {0.5 * vddq}

XDRV d oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd 0 vddq 0 driver
XPAD pad vddq 0 pad_esd

* ------------------------------------------------------------------------------
* DRAM driving DQS
* ------------------------------------------------------------------------------

* The DRAM pin of dram.spice, with its driver resistance set from the
* control block (36 and 44 ohm). 1 GHz toggle, 100 ps ramps.
Vdqs   src  0    pulse(0 {vddq} 300p 100p 100p 400p 1n)
Rdram  src  far  40
Cdram  far  0    200f
XLINE  pad  far  channel

* ------------------------------------------------------------------------------
* Receiver and its load
* ------------------------------------------------------------------------------

* pad to receiver, as in the slice
Rwire  pad  dqs_in  15
Cwire  dqs_in  0    30f

Ven_source en_source 0 {vdd}
Xen_a      en_mid    en_source vdd 0 sg13g2_inv_1
Xen_b      en        en_mid    vdd 0 sg13g2_inv_1

XRX dqs_in vref_dqs en en strobe vdd 0 dqs_receiver
Cstrobe strobe 0 8f

* The delay line's input split stands in for the whole line, because the idle
* taps would double the run time. The inject gates of the missing chain are
* lumped on in_p and in_n.
XLOAD      strobe en in_p in_n vdd 0 delay_input
Cinject_p  in_p   0  28f  $ 16 inject gates, with Cin_p about 40 fF
Cinject_n  in_n   0  28f

* ------------------------------------------------------------------------------
* Ladder, DQ code 35 and the trim code from the control block
* ------------------------------------------------------------------------------

Vbit0    bit0_source   0 {vdd}
Vbit1    bit1_source   0 {vdd}
Vbit2    bit2_source   0 0
Vbit3    bit3_source   0 0
Vbit4    bit4_source   0 0
Vbit5    bit5_source   0 {vdd}
Vtrim0   trim0_source  0 0
Vtrim1   trim1_source  0 0
Vtrim2   trim2_source  0 0
Vtrim3   trim3_source  0 0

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

XLADDER v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq 0 vref_ladder
Cwire_vref     vref     0 20f
Cwire_vref_dqs vref_dqs 0 20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Termination code nearest 240 ohm a segment
* ------------------------------------------------------------------------------
let supply = @vvddq[dc]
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
let half = 0.5 * @vvdd[dc]
let core = @vvdd[dc]
set half = "$&half"
set core = "$&core"
set supply = "$&supply"

* ------------------------------------------------------------------------------
* Trim search at each DRAM resistance
* ------------------------------------------------------------------------------
* Distortion is half the high time less the low time at the receiver output,
* taken on the fourth cycle, once the channel has settled from its start. It
* falls as the code rises, so the search keeps the highest code still high
* (lo) and the lowest code already low (hi) and steps between them by the
* secant. Loop state lives in shell variables, because every transient
* starts a new plot. A step is about 10 ps at ss.
foreach resistance 36 44
  alter rdram = $resistance
  set lo = -1
  set hi = 16
  set dcd_lo = 0
  set dcd_hi = 0
  set next = 7
  repeat 8
    set code = $next
    let rest = $code
    let bit = 0
    while bit < 4
      let level = $core * (rest - 2 * floor(rest / 2))
      alter vtrim$&bit dc = level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    tran 2p 5.2n 0 25p
    meas tran out_high trig v(strobe) val=$half rise=1 td=3.7n targ v(strobe) val=$half fall=1 td=3.7n
    meas tran out_low  trig v(strobe) val=$half fall=1 td=4.2n targ v(strobe) val=$half rise=1 td=4.2n
    let dcd = 0.5e12 * (out_high - out_low)
    let reference = v(vref_dqs)[0] / $supply
    echo trim_step $resistance $code $&dcd $&reference
    if dcd > 0
      set lo = $code
      set dcd_lo = "$&dcd"
    else
      set hi = $code
      set dcd_hi = "$&dcd"
    end
    let gap = $hi - $lo
    if gap le 1
      break
    end
    if $lo lt 0
      let guess = floor($hi + $dcd_hi / 10 + 0.5)
    else
      if $hi gt 15
        let guess = floor($lo + $dcd_lo / 10 + 0.5)
      else
        let guess = $lo + floor($dcd_lo / ($dcd_lo - $dcd_hi) * ($hi - $lo) + 0.5)
      end
    end
    if guess lt $lo + 1
      let guess = $lo + 1
    end
    if guess gt $hi - 1
      let guess = $hi - 1
    end
    set next = "$&guess"
  end
  if $lo lt 0
    set best = $hi
    let residual = abs($dcd_hi)
  else
    if $hi gt 15
      set best = $lo
      let residual = abs($dcd_lo)
    else
      if abs($dcd_lo) lt abs($dcd_hi)
        set best = $lo
        let residual = abs($dcd_lo)
      else
        set best = $hi
        let residual = abs($dcd_hi)
      end
    end
  end
  echo trim_code_$resistance = $best
  echo dcd_ps_$resistance = $&residual
end
quit
.endc

.end
