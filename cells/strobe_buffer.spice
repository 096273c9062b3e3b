* ==============================================================================
* strobe_buffer.spice: matched true and complement slicer clocks
* ==============================================================================

.subckt strobe_buffer in clk clkb vdd vss

* Both clocks leave through identical inverters behind one shared input stage.
* clk's inverter is fed through an always-on transmission gate and clkb's
* through an inverter, so both paths have three stages and a change of clock
* load moves both clocks alike.

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XNfirst    first       in          vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=2 as=1.02p   ad=0.51p   ps=7.36u   pd=3.68u  $ 10.1 um of gate on the delay line, as before
XPfirst    first       in          vdd    vdd  sg13_lv_pmos w=7.1u  l=0.13u ng=2 as=2.414p  ad=1.207p  ps=15.56u  pd=7.78u  $ 2.4 times the NMOS, which speeds the edges after a falling input

* ------------------------------------------------------------------------------
* Pass gate and complement inverter
* ------------------------------------------------------------------------------
XNpass     clk_drive   vdd         first  vss  sg13_lv_nmos w=1.9u  l=0.13u ng=1 as=0.646p  ad=0.646p  ps=4.48u   pd=4.48u  $ clk rise within 1.2 ps of clkb fall, tt to ff, on the wider slicer pair
XPpass     clk_drive   vss         first  vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=1 as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u  $ clk fall within 2.5 ps of clkb rise, ss to ff
XNcomp     clkb_drive  first       vss    vss  sg13_lv_nmos w=1.9u  l=0.13u ng=1 as=0.646p  ad=0.646p  ps=4.48u   pd=4.48u  $ sets clkb rise against clk fall, about 3 ps per 0.1 um at ss
XPcomp     clkb_drive  first       vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u  $ sets clkb fall against clk rise

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* Wider output inverters load the input stage more than they gain at the
* output, and 8.6/14.6 um was 7 ps slower at ss than 5.5/9.5 um.
XNclk      clk         clk_drive   vss    vss  sg13_lv_nmos w=5.5u  l=0.13u ng=2 as=1.87p   ad=0.935p  ps=12.36u  pd=6.18u  $ same as clkb
XPclk      clk         clk_drive   vdd    vdd  sg13_lv_pmos w=9.5u  l=0.13u ng=2 as=3.23p   ad=1.615p  ps=20.36u  pd=10.18u  $ same as clkb
XNclkb     clkb        clkb_drive  vss    vss  sg13_lv_nmos w=5.5u  l=0.13u ng=2 as=1.87p   ad=0.935p  ps=12.36u  pd=6.18u  $ fastest insertion into the slice load
XPclkb     clkb        clkb_drive  vdd    vdd  sg13_lv_pmos w=9.5u  l=0.13u ng=2 as=3.23p   ad=1.615p  ps=20.36u  pd=10.18u  $ fastest insertion into the slice load

* ------------------------------------------------------------------------------
* Output ties
* ------------------------------------------------------------------------------
* Each tie is about 5 % of an output inverter. Pairs near 40 % fought every
* edge in the first buffer and slowed both clocks.
XNtie_clkb clkb        clk         vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ minimum width
XPtie_clkb clkb        clk         vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ about the NMOS current
XNtie_clk  clk         clkb        vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ minimum width
XPtie_clk  clk         clkb        vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ about the NMOS current

.ends strobe_buffer
