* ==============================================================================
* slice_rx.spice: read strobe delay, slicer clocks and Vref
* ==============================================================================

.subckt slice_rx dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2
+ v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en
+ sclk sclkb vref vref_dqs vdd vss vddq vssq

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------

Xrxdly  dqs_rx rx_en rc0 rc1 rc2 rc3 rc4 rf0 rf1 rf2 strobe vdd vss delay_line
Xstrobe strobe sclk sclkb vdd vss strobe_buffer

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

Xvref   v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 vref_en vref vref_dqs vddq vssq vref_ladder

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cstrobe strobe    0  8f
Csclk   sclk      0  12f
Csclkb  sclkb     0  12f
Cvref   vref      0  20f
Cvrefs  vref_dqs  0  20f

.ends slice_rx
