hush-strobe strobe buffer: insertion and clock skew into the slicer pair
* ==============================================================================
* strobe.sp: strobe buffer delay and skew into the slicers
* ==============================================================================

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

* ------------------------------------------------------------------------------
* Strobe buffer and slicer load
* ------------------------------------------------------------------------------

Xstrobe in clk clkb vdd 0 strobe_buffer

Vdata   data ref  50m
Vref    ref  0    {0.75 * vdd}
Cwire   clk  0    12f  $ estimated wire load, as on sclk in the slice
Cwireb  clkb 0    12f  $ estimated wire load, as on sclkb in the slice
Xslicer data ref clk clkb q_rise q_fall vdd 0 slicer_pair

.tran 2p 4.6n

* ------------------------------------------------------------------------------
* Delays of the third edge pair
* ------------------------------------------------------------------------------

* The first edge out of a settled delay line is slower than a clock edge, so
* the third pair is measured.
.meas tran clk_rise_delay   trig v(in) val='vdd/2' rise=3 targ v(clk)  val='vdd/2' rise=3
.meas tran clk_fall_delay   trig v(in) val='vdd/2' fall=3 targ v(clk)  val='vdd/2' fall=3
.meas tran clkb_fall_delay  trig v(in) val='vdd/2' rise=3 targ v(clkb) val='vdd/2' fall=3
.meas tran clkb_rise_delay  trig v(in) val='vdd/2' fall=3 targ v(clkb) val='vdd/2' rise=3

* The buffer input loads the output stage of the delay line, so the delays are
* also taken from the last node inside the line (fine_b).
.meas tran line_rise_delay  trig v(xline.fine_b) val='vdd/2' fall=3 targ v(clk)  val='vdd/2' rise=3
.meas tran line_fall_delay  trig v(xline.fine_b) val='vdd/2' rise=3 targ v(clk)  val='vdd/2' fall=3
.meas tran lineb_fall_delay trig v(xline.fine_b) val='vdd/2' fall=3 targ v(clkb) val='vdd/2' fall=3
.meas tran lineb_rise_delay trig v(xline.fine_b) val='vdd/2' rise=3 targ v(clkb) val='vdd/2' rise=3

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Each pair's skew is signed (clk minus clkb). skew_ps is the larger magnitude
* of the two, and delay_ps the slowest of the four edges.
.meas tran skew_rise_ps  param='1e12 * (clk_rise_delay - clkb_fall_delay)'
.meas tran skew_fall_ps  param='1e12 * (clk_fall_delay - clkb_rise_delay)'
.meas tran skew_ps       param='max(abs(skew_rise_ps), abs(skew_fall_ps))'
.meas tran delay_ps      param='1e12 * max(max(clk_rise_delay, clk_fall_delay), max(clkb_rise_delay, clkb_fall_delay))'
.meas tran line_delay_ps param='1e12 * max(max(line_rise_delay, line_fall_delay), max(lineb_rise_delay, lineb_fall_delay))'

.end
