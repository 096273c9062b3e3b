* ==============================================================================
* decap.spice: damped thin-oxide decoupling for one driver
* ==============================================================================

.subckt decap vddq vssq

* ------------------------------------------------------------------------------
* Direct capacitance
* ------------------------------------------------------------------------------

* 165 pF in inversion, above the 150 pF floor for 2 to 4 V/ns edges
* (SSO methodology paper, Figure 6), kept undamped to carry the edges
XMdirect  vssq vddq vssq vssq  sg13_lv_nmos  w=10u l=10u ng=1 m=130
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Damped capacitance
* ------------------------------------------------------------------------------

* 256 pF, 61 % of the cell, behind its damping resistor
XMdamped  vssq damped vssq vssq  sg13_lv_nmos  w=10u l=10u ng=1 m=202
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 3 ohm damping (wide rsil, checked with heads in a DC run). sqrt(L/C) of
* the 1 nH package loop is 1.6 ohm against this cell alone and 4.7 ohm
* against its share of nine cells, and the byte's PRBS7 noise is flat
* between the two, so the middle is taken.
XRdamp    vddq damped vssq  rsil  w=20u l=7.3u b=0 m=1

.ends decap
