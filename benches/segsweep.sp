segsweep: segment resistance over all 64 codes
* ==============================================================================
* segsweep.sp: segment resistance against code at 0.5 VDDQ
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and code bits
* ------------------------------------------------------------------------------

Vvddq vddq 0 {vddq}

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0

* ------------------------------------------------------------------------------
* Segments with the pad held at 0.5 VDDQ
* ------------------------------------------------------------------------------

* pull-up on
Xup   pad_up   0    0    code0 code1 code2 code3 code4 code5  0 0 0 0 0 0  vddq 0 segment
Vpad_up   pad_up   0 {0.5*vddq}

* pull-down on
Xdown pad_down vddq vddq 0 0 0 0 0 0  code0 code1 code2 code3 code4 code5  vddq 0 segment
Vpad_down pad_down 0 {0.5*vddq}

* ------------------------------------------------------------------------------
* Sweep and nearest code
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
  let pu_table[code] = 0.5 * supply / i(vpad_up)
  let pd_table[code] = 0.5 * supply / (-i(vpad_down))
  let code = code + 1
end

* table for the link model, no '=' so signoff reads no figure
let code = 0
while code < 64
  let pu_value = pu_table[code]
  let pd_value = pd_table[code]
  echo segment_code $&code pu_ohm $&pu_value pd_ohm $&pd_value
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

let pu_top = 63 - pu_best
let pd_top = 63 - pd_best
let pu_bottom_ohm = pu_table[0]
let pu_top_ohm = pu_table[63]
let pd_bottom_ohm = pd_table[0]
let pd_top_ohm = pd_table[63]
echo pu_code_240 = $&pu_best
echo pd_code_240 = $&pd_best
echo pu_ohm_code0 = $&pu_bottom_ohm
echo pu_ohm_code63 = $&pu_top_ohm
echo pd_ohm_code0 = $&pd_bottom_ohm
echo pd_ohm_code63 = $&pd_top_ohm
echo pu_margin_bottom = $&pu_best
echo pu_margin_top = $&pu_top
echo pd_margin_bottom = $&pd_best
echo pd_margin_top = $&pd_top
quit
.endc

.end
