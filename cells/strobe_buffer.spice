* ==============================================================================
* strobe_buffer.spice: matched true and complement slicer clocks
* ==============================================================================

.subckt strobe_buffer in clk clkb vdd vss

* ------------------------------------------------------------------------------
* True path, two stages
* ------------------------------------------------------------------------------
XNtrue1 true1 in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ trimmed against the complement path for skew
XPtrue1 true1 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNtrue2 clk true1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ about 30 fF of slicer gates and wire
XPtrue2 clk true1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* ------------------------------------------------------------------------------
* Complement path, three stages
* ------------------------------------------------------------------------------
XNcomp1 comp1 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPcomp1 comp1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNcomp2 comp2 comp1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XPcomp2 comp2 comp1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XNcomp3 clkb comp2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ same driver as clk
XPcomp3 clkb comp2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* ------------------------------------------------------------------------------
* Phase alignment
* ------------------------------------------------------------------------------
* Cross-coupled pairs at the last inner nodes and at the outputs pull the two
* paths together. Into 25 fF a side the skew stays under 3 ps from ss to ff,
* against 10 to 20 ps from the stage counts alone. The slicer pair's clock
* inputs load more than that, and the skew grows to about 20 ps at ss.
XNinner1 comp2 true1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinner1 comp2 true1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinner2 true1 comp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinner2 true1 comp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNouter1 clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPouter1 clkb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNouter2 clk clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPouter2 clk clkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Cclk  clk  vss 4f  $ estimated wire load
Cclkb clkb vss 4f  $ estimated wire load

.ends strobe_buffer
