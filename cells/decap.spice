* ==============================================================================
* decap.spice: damped thin-oxide decoupling for one driver
* ==============================================================================

.subckt decap vddq vssq

* Every device uses the kit's RF card (rfmode=1), whose non-quasi-static
* channel shows the resistance that the quasi-static model hides. Fingers are
* 2 um long because that resistance grows with the square of the length, and
* at 2 um it moves |Z| at 1 GHz by under 0.4 %.

* The compiled model restarts its non-quasi-static charge from zero at the
* first time point (the initial value of its idt is not passed on), so the
* die rails jump by about 4.8 V for some 25 fs and the package rings for about
* 10 ns. A bench must measure later than that. A deck of the package and nine
* cells with nothing else on the rails needs gmin=1e-10 to pass that step.

* ------------------------------------------------------------------------------
* Direct capacitance
* ------------------------------------------------------------------------------

* 165 pF in inversion at ss and still 165 pF at 1 GHz, above the 150 pF floor
* for 2 to 4 V/ns edges (SSO methodology paper, Figure 6). Pairs of 10 um
* fingers hold its series resistance to 0.22 ohm at 1 GHz, where ten fingers
* to an instance gave 0.71 ohm.
XMdirect  vssq vddq   vssq vssq  sg13_lv_nmos  w=20u l=2u ng=2 m=325 rfmode=1

* ------------------------------------------------------------------------------
* Damped capacitance
* ------------------------------------------------------------------------------

* 257 pF, 61 % of the cell, behind its damping resistor
XMdamped  vssq damped vssq vssq  sg13_lv_nmos  w=20u l=2u ng=2 m=505 rfmode=1

* 3 ohm damping (wide rsil, checked with heads in a DC run). sqrt(L/C) of
* the 1 nH package loop is 1.6 ohm against this cell alone and 4.7 ohm
* against its share of nine cells, and the byte's PRBS7 noise is flat
* between the two, so the middle is taken.
XRdamp    vddq damped vssq  rsil  w=20u l=7.3u b=0 m=1

.ends decap
