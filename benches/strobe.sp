hush-strobe strobe buffer: insertion and clock skew into the slice load
* ==============================================================================
* strobe.sp: strobe buffer delay and skew into the slice load
* ==============================================================================

* The direct operating point fails on this deck, and gmin and source stepping
* after it cost about 15 s a run.
.option noopiter

* ------------------------------------------------------------------------------
* Supply and input edge
* ------------------------------------------------------------------------------

Vdd     vdd    0      {vdd}
Vedge   edge   0      pulse(0 {vdd} 100p 40p 40p 460p 1n)
Xdrive1 edge_n edge   vdd 0 sg13g2_inv_1
Xdrive2 line   edge_n vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Delay line at code 0
* ------------------------------------------------------------------------------

Ven   en 0 {vdd}
Vc0   c0 0 0
Vc1   c1 0 0
Vc2   c2 0 0
Vc3   c3 0 0
Vc4   c4 0 0
Vf0   f0 0 0
Vf1   f1 0 0
Vf2   f2 0 0
Xline line en c0 c1 c2 c3 c4 f0 f1 f2 in vdd 0 delay_line
Cline in   0  8f  $ estimated wire load, as on strobe in slice_rx

* ------------------------------------------------------------------------------
* Strobe buffer
* ------------------------------------------------------------------------------

Xstrobe in clk clkb vdd 0 strobe_buffer

* ------------------------------------------------------------------------------
* Slice load on clk and clkb
* ------------------------------------------------------------------------------

Vdata   data ref  50m
Vref    ref  0    {0.75 * vdd}
Xslicer data ref clk clkb q_rise q_fall vdd 0 slicer_pair

* six capture-stage clock pins on each clock, with D low and reset released
Xflop_clk1   flop_clk1   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clk2   flop_clk2   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clk3   flop_clk3   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clk4   flop_clk4   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clk5   flop_clk5   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clk6   flop_clk6   clk   0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb1  flop_clkb1  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb2  flop_clkb2  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb3  flop_clkb3  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb4  flop_clkb4  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb5  flop_clkb5  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1
Xflop_clkb6  flop_clkb6  clkb  0  vdd  vdd 0  sg13g2_dfrbpq_1

Cslice_clk     clk   0  12f  $ estimated wire load, sclk in slice_rx
Cslice_clkb    clkb  0  12f  $ estimated wire load, sclkb in slice_rx
Ccapture_clk   clk   0  8f   $ estimated wire load, sclk in slice_capture
Ccapture_clkb  clkb  0  8f   $ estimated wire load, sclkb in slice_capture

* extra clock load, set by the control block
Cextra_clk     clk   0  0
Cextra_clkb    clkb  0  0

* ------------------------------------------------------------------------------
* Runs at four clock loads
* ------------------------------------------------------------------------------

* Each run adds 0, 6, 12 or 20 fF to both clocks and measures the third edge
* pair, since the first edge out of a settled delay line is slower than a
* clock edge. The buffer input loads the line's output stage, so the delays
* are also taken from the last node inside the line (fine_b).
*
* Skews are signed, clk minus clkb: skew_rise_ps pairs the clk rise with the
* clkb fall and skew_fall_ps the clk fall with the clkb rise. skew_ps is the
* larger magnitude of the two and delay_ps the slowest of the four edges.
* Figures without a load suffix are at the slice load alone. skew_spread_ps
* is the largest change of either skew over the four loads, and skew_worst_ps
* its largest magnitude.
*
* meas prints every result under its own name, so the measures go to
* measures.log and only the figures are echoed. Every measure starts from -1,
* and a run that leaves one there ends the deck with exit status 1 before its
* figures are printed.
.control
let extra      = vector(4)
let extra[1]   = 6e-15
let extra[2]   = 12e-15
let extra[3]   = 20e-15
let rise_skews = vector(4)
let fall_skews = vector(4)

let case = 0
while case lt 4
  let load = extra[case]
  alter cextra_clk  = $&load
  alter cextra_clkb = $&load
  tran 2p 3.8n
  let supply = vecmax(v(vdd))
  let half   = 0.5 * supply
  let low    = 0.1 * supply
  let high   = 0.9 * supply

  let clk_rise_delay   = -1
  let clk_fall_delay   = -1
  let clkb_fall_delay  = -1
  let clkb_rise_delay  = -1
  let line_rise_delay  = -1
  let line_fall_delay  = -1
  let lineb_fall_delay = -1
  let lineb_rise_delay = -1
  let clk_rise_time    = -1
  let clk_fall_time    = -1
  let clkb_rise_time   = -1
  let clkb_fall_time   = -1

  meas tran clk_rise_delay   trig v(in) val=$&half rise=3 targ v(clk)  val=$&half rise=3 >> measures.log
  meas tran clk_fall_delay   trig v(in) val=$&half fall=3 targ v(clk)  val=$&half fall=3 >> measures.log
  meas tran clkb_fall_delay  trig v(in) val=$&half rise=3 targ v(clkb) val=$&half fall=3 >> measures.log
  meas tran clkb_rise_delay  trig v(in) val=$&half fall=3 targ v(clkb) val=$&half rise=3 >> measures.log

  meas tran line_rise_delay  trig v(xline.fine_b) val=$&half fall=3 targ v(clk)  val=$&half rise=3 >> measures.log
  meas tran line_fall_delay  trig v(xline.fine_b) val=$&half rise=3 targ v(clk)  val=$&half fall=3 >> measures.log
  meas tran lineb_fall_delay trig v(xline.fine_b) val=$&half fall=3 targ v(clkb) val=$&half fall=3 >> measures.log
  meas tran lineb_rise_delay trig v(xline.fine_b) val=$&half rise=3 targ v(clkb) val=$&half rise=3 >> measures.log

  meas tran clk_rise_time    trig v(clk)  val=$&low  rise=3 targ v(clk)  val=$&high rise=3 >> measures.log
  meas tran clk_fall_time    trig v(clk)  val=$&high fall=3 targ v(clk)  val=$&low  fall=3 >> measures.log
  meas tran clkb_rise_time   trig v(clkb) val=$&low  rise=3 targ v(clkb) val=$&high rise=3 >> measures.log
  meas tran clkb_fall_time   trig v(clkb) val=$&high fall=3 targ v(clkb) val=$&low  fall=3 >> measures.log

  let found = clk_rise_delay gt 0 and clk_fall_delay gt 0 and clkb_fall_delay gt 0 and clkb_rise_delay gt 0
  let found = found and line_rise_delay gt 0 and line_fall_delay gt 0
  let found = found and lineb_fall_delay gt 0 and lineb_rise_delay gt 0
  let found = found and clk_rise_time gt 0 and clk_fall_time gt 0
  let found = found and clkb_rise_time gt 0 and clkb_fall_time gt 0
  if found eq 0
    let suffix = 1e15 * load
    echo strobe bench: a measure failed with $&suffix fF of extra load
    quit 1
  end

  let skew_rise_ps  = 1e12 * (clk_rise_delay - clkb_fall_delay)
  let skew_fall_ps  = 1e12 * (clk_fall_delay - clkb_rise_delay)
  let skew_ps       = max(abs(skew_rise_ps), abs(skew_fall_ps))
  let delay_ps      = 1e12 * max(max(clk_rise_delay, clk_fall_delay), max(clkb_rise_delay, clkb_fall_delay))
  let line_delay_ps = 1e12 * max(max(line_rise_delay, line_fall_delay), max(lineb_rise_delay, lineb_fall_delay))
  let clk_rise_time_ps  = 1e12 * clk_rise_time
  let clk_fall_time_ps  = 1e12 * clk_fall_time
  let clkb_rise_time_ps = 1e12 * clkb_rise_time
  let clkb_fall_time_ps = 1e12 * clkb_fall_time
  let rise_skews[case] = skew_rise_ps
  let fall_skews[case] = skew_fall_ps

  if case eq 0
    echo clk_rise_delay = $&clk_rise_delay
    echo clk_fall_delay = $&clk_fall_delay
    echo clkb_fall_delay = $&clkb_fall_delay
    echo clkb_rise_delay = $&clkb_rise_delay
    echo line_rise_delay = $&line_rise_delay
    echo line_fall_delay = $&line_fall_delay
    echo lineb_fall_delay = $&lineb_fall_delay
    echo lineb_rise_delay = $&lineb_rise_delay
    echo skew_rise_ps = $&skew_rise_ps
    echo skew_fall_ps = $&skew_fall_ps
    echo skew_ps = $&skew_ps
    echo delay_ps = $&delay_ps
    echo line_delay_ps = $&line_delay_ps
    echo clk_rise_time_ps = $&clk_rise_time_ps
    echo clk_fall_time_ps = $&clk_fall_time_ps
    echo clkb_rise_time_ps = $&clkb_rise_time_ps
    echo clkb_fall_time_ps = $&clkb_fall_time_ps
  else
    let suffix = 1e15 * load
    echo skew_rise_ps_$&suffix{ff} = $&skew_rise_ps
    echo skew_fall_ps_$&suffix{ff} = $&skew_fall_ps
    echo skew_ps_$&suffix{ff} = $&skew_ps
    echo delay_ps_$&suffix{ff} = $&delay_ps
    echo clk_rise_time_ps_$&suffix{ff} = $&clk_rise_time_ps
    echo clk_fall_time_ps_$&suffix{ff} = $&clk_fall_time_ps
    echo clkb_rise_time_ps_$&suffix{ff} = $&clkb_rise_time_ps
    echo clkb_fall_time_ps_$&suffix{ff} = $&clkb_fall_time_ps
  end

  destroy
  let case = case + 1
end

let rise_spread    = vecmax(rise_skews) - vecmin(rise_skews)
let fall_spread    = vecmax(fall_skews) - vecmin(fall_skews)
let skew_spread_ps = max(rise_spread, fall_spread)
let skew_worst_ps  = max(vecmax(abs(rise_skews)), vecmax(abs(fall_skews)))
echo skew_spread_ps = $&skew_spread_ps
echo skew_worst_ps = $&skew_worst_ps
quit
.endc

.end
