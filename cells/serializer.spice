* ==============================================================================
* serializer.spice: 8:1 mux2 tree with local clock splitters
* ==============================================================================

* ------------------------------------------------------------------------------
* Clock splitter
* ------------------------------------------------------------------------------

* The pass gate stands in for the first inverter of the true path, so both
* phases see two stages. It is sized for phase crossings within 5 ps of each
* other at every corner, and the cross-coupled pair pulls them closer.
.subckt clock_split in clk clkb vdd vss drive=1

* pin stage, small to keep the pin load near 6 fF a drive unit
XM1  inverted in       vdd    vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m={drive}
XM2  inverted in       vss    vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m={drive}
XM3  in       vss      passed vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u m={drive}
XM4  in       vdd      passed vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m={drive}

* phase drivers, fanout near 2 into one drive unit of mux2 clock gates
XM5  clk      inverted vdd    vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u m={drive}
XM6  clk      inverted vss    vss sg13_lv_nmos w=0.7u  l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u m={drive}
XM7  clkb     passed   vdd    vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u m={drive}
XM8  clkb     passed   vss    vss sg13_lv_nmos w=0.7u  l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u m={drive}

* cross-coupled pair, a fifth of the drivers
XM9  clkb     clk      vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m={drive}
XM10 clkb     clk      vss    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={drive}
XM11 clk      clkb     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m={drive}
XM12 clk      clkb     vss    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={drive}

.ends clock_split

* ------------------------------------------------------------------------------
* Tree
* ------------------------------------------------------------------------------

* Every stage sends d0 in its low phase and d1 in the following high phase,
* so d0 leaves the tree first. A stage's inputs change just after its rising
* edge, when its d1 latch closes, and the previous stage's clock to q is the
* hold margin. Splitter drive a mux falls towards the 250 MHz stage, so its
* insertion delay grows and adds to that margin.
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd vss

* clock splitters
Xsplit250 ck250  clk250  clkb250  vdd vss clock_split drive=2
Xsplit500 ck500  clk500  clkb500  vdd vss clock_split drive=1
Xsplit1g  ck1g   clk1g   clkb1g   vdd vss clock_split drive=3

* 250 MHz stage
Xmux250a  d0     d4      clk250   clkb250 pair04 vdd vss mux2 drive=1
Xmux250b  d1     d5      clk250   clkb250 pair15 vdd vss mux2 drive=1
Xmux250c  d2     d6      clk250   clkb250 pair26 vdd vss mux2 drive=1
Xmux250d  d3     d7      clk250   clkb250 pair37 vdd vss mux2 drive=1

* 500 MHz stage
Xmux500a  pair04 pair26  clk500   clkb500 even   vdd vss mux2 drive=1
Xmux500b  pair15 pair37  clk500   clkb500 odd    vdd vss mux2 drive=1

* 1 GHz stage, sized for the predriver input
Xmux1g    even   odd     clk1g    clkb1g  q      vdd vss mux2 drive=3

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwire_clk250   clk250   vss 4f
Cwire_clkb250  clkb250  vss 4f
Cwire_clk500   clk500   vss 2f
Cwire_clkb500  clkb500  vss 2f
Cwire_clk1g    clk1g    vss 1f
Cwire_clkb1g   clkb1g   vss 1f
Cwire_pair04   pair04   vss 2f
Cwire_pair15   pair15   vss 2f
Cwire_pair26   pair26   vss 2f
Cwire_pair37   pair37   vss 2f
Cwire_even     even     vss 2f
Cwire_odd      odd      vss 2f

.ends serializer
