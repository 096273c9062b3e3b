* ==============================================================================
* decap.spice: damped thin-oxide decoupling for one driver
* ==============================================================================

.subckt decap vddq vssq

* Every device runs the kit's non-quasi-static PSP (rfmode=1), so each bench
* sees the channel resistance that the quasi-static model hides. Fingers are
* 2 um long because that resistance grows with the square of the length.

* These devices kick the die rails at the first time step of a transient and
* the package rings for about 10 ns, so a bench must start measuring later
* than that. A deck of the package and nine cells with nothing else on the
* rails fails at that first step (timestep too small).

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
