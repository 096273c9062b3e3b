hush-strobe ZQ comparator: offset in both swap states and resolve time
* ==============================================================================
* zq_comp.sp: ZQ comparator offset search and resolve time
* ==============================================================================

.param vdd  = 1.2
.param vddq = 1.2

.param trial      = 0
.param overdrive  = 0
.param swap_level = 0

* ------------------------------------------------------------------------------
* Supply, clock and swap
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* 125 MHz from the logic, rising at 2, 10 and 18 ns
Vclock     clock_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
Xclock_pre clock_mid    clock_source vdd 0 sg13g2_inv_1
Xclock_out clk          clock_mid    vdd 0 sg13g2_inv_4

Vswap      swap_source  0 {swap_level * vdd}
Xswap_pre  swap_mid     swap_source  vdd 0 sg13g2_inv_1
Xswap_out  swap         swap_mid     vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The difference inp - inn is trial plus an overdrive whose sign flips every
* clock period while clk is low, for the resolve test. The source networks are
* those of the zq level with sel low: the VDDQ/2 divider with its decoupling
* on inp, and the ZQ pad (120 ohm with the pad, ESD and segment drains) behind
* the arm filter on inn.
Vsign sign 0 pulse(-1 1 7n 50p 50p 7.95n 16n)
Binp  inp_source 0 v = {vddq / 2} + ({trial} + {overdrive} * v(sign)) / 2
Binn  inn_source 0 v = {vddq / 2} - ({trial} + {overdrive} * v(sign)) / 2

Rinp     inp_source inp     250
Cinp     inp        0       1p
Rinn_pad inn_source inn_pad 120
Cinn_pad inn_pad    0       0.35p
Rinn     inn_pad    inn     130
Cinn     inn        0       1p

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

Xcomparator inp inn swap clk q vdd 0 zq_comparator

* hs_ctrl samples q with a kit flop on the next rising clock edge
Xcapture captured clk q vdd vdd 0 sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Offset search in both swap states, then the resolve test
* ------------------------------------------------------------------------------

* q is high for inp above inn with swap low and for inp below inn with swap
* high, so the search reads q xor swap.

.control
set num_threads=1
let trips = vector(2)

let state = 0
while state < 2
  alterparam swap_level = $&state
  let low  = -0.025
  let high = 0.025
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alterparam trial = $&middle
    reset
    tran 20p 17.5n
    let last = length(time) - 1
    let half = v(vdd)[0] / 2
    let above = 0
    if v(q)[last] > half
      let above = 1
    end
    if state = 1
      let above = 1 - above
    end
    if above = 1
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[state] = (low + high) / 2
  let state = state + 1
end

* The offset is the input difference at which q flips. Swapping reverses the
* pair's own offset, so the mean of both states is the residual left after the
* logic averages its two searches.
let offset_direct_mv  = 1000 * trips[0]
let offset_swapped_mv = 1000 * trips[1]
let offset_mv         = 1000 * (trips[0] + trips[1]) / 2
let swap_split_mv     = 1000 * (trips[0] - trips[1])

* 1 mV past the trip point of the direct state, alternating sign each cycle
alterparam swap_level = 0
let centre = trips[0]
alterparam trial = $&centre
alterparam overdrive = 0.001
reset
tran 20p 34n
let half = v(vdd)[0] / 2
meas tran resolve_up_s   trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=9n
meas tran resolve_down_s trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=17n
let slowest = resolve_up_s
if resolve_down_s > slowest
  let slowest = resolve_down_s
end
let resolve_ps = 1e12 * slowest

echo "offset_direct_mv = $&offset_direct_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "offset_mv = $&offset_mv"
echo "swap_split_mv = $&swap_split_mv"
echo "resolve_ps = $&resolve_ps"
quit
.endc

.end
