* ==============================================================================
* mux2.spice: static CMOS 2:1 mux with d1 latch
* ==============================================================================

* drive scales the latch input, the d0 inverter and the output stacks
.subckt mux2 d0 d1 clk clkb q vdd vss drive=1

* ------------------------------------------------------------------------------
* d1 latch, open while clk is low
* ------------------------------------------------------------------------------

* settles the latch node and the output stack gates within the low phase
XM1  p1       d1       vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}
XM2  latch    clk      p1   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}
XM3  latch    clkb     n1   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u m={drive}
XM4  n1       d1       vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u m={drive}

* keeper, minimum size because it is off whenever the input inverter drives
XM5  stored   latch    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6  stored   latch    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7  p2       stored   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8  latch    clkb     p2   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9  latch    clk      n2   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 n2       stored   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* d0 inverter
* ------------------------------------------------------------------------------

* a static stage keeps the previous mux off the output stack gates
XM11 inverted d0       vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u m={drive}
XM12 inverted d0       vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m={drive}

* ------------------------------------------------------------------------------
* Output stacks
* ------------------------------------------------------------------------------

* The clocked stacks drive q directly, so a clock edge reaches q through one
* stage. Clock devices sit at the output, and the data devices have settled
* half a cycle before their phase opens. 2/1 um a drive unit. Drive 3 gives
* 110 ps edges (20 to 80 %) into the predriver load at ss.
XM13 p3       inverted vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u m={drive}
XM14 q        clk      p3   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u m={drive}
XM15 q        clkb     n3   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}
XM16 n3       inverted vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}

XM17 p4       latch    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u m={drive}
XM18 q        clkb     p4   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u m={drive}
XM19 q        clk      n4   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}
XM20 n4       latch    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u m={drive}

.ends mux2
