* ==============================================================================
* strobe_buffer.spice: matched true and complement slicer clocks
* ==============================================================================

.subckt strobe_buffer in clk clkb vdd vss

* clk is two stages from in and clkb is one. The clkb stage is kept small so
* that its delay into the full slicer load equals that of the two-stage path.
* Its delay grows faster with load than the clk path does, and 10 fF more on
* both clocks makes clkb about 11 ps later than clk. XNcomp and XPcomp must be
* resized whenever the clock load changes, for example once the slicer is
* extracted.

* ------------------------------------------------------------------------------
* True clock, two stages
* ------------------------------------------------------------------------------
XNtrue1 mid  in  vss vss sg13_lv_nmos w=2.5u  l=0.13u ng=2 as=0.85p  ad=0.425p ps=6.36u  pd=3.18u   $ mid fall, fan-out 3.7 into the clk stage
XPtrue1 mid  in  vdd vdd sg13_lv_pmos w=3.8u  l=0.13u ng=2 as=1.292p ad=0.646p ps=8.96u  pd=4.48u   $ mid rise, sets clk fall against clkb rise
XNtrue2 clk  mid vss vss sg13_lv_nmos w=8.6u  l=0.13u ng=2 as=2.924p ad=1.462p ps=18.56u pd=9.28u   $ about 50 fF of slicer clock gates and wire
XPtrue2 clk  mid vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=2 as=4.964p ad=2.482p ps=30.56u pd=15.28u  $ clk rise and fall within 2 ps
Cmid    mid  vss 1f  $ estimated wire load

* ------------------------------------------------------------------------------
* Complement clock, one stage
* ------------------------------------------------------------------------------
XNcomp  clkb in  vss vss sg13_lv_nmos w=1.4u  l=0.13u ng=2 as=0.476p ad=0.238p ps=4.16u  pd=2.08u   $ clkb fall within 2 ps of clk rise, ss to ff
XPcomp  clkb in  vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u  pd=3.08u   $ clkb rise within 3 ps of clk fall, ss to ff

.ends strobe_buffer
