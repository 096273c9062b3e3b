* ==============================================================================
* decap_quasistatic.spice: earlier decap, impedance reference only
* ==============================================================================

* The earlier decap cell with its 10 um long devices on the kit's quasi-static
* model, kept only for the impedance comparison of the decap_z bench. It is
* never used in the lane or in any bench held to the specification.

.subckt decap_quasistatic vddq vssq

* ------------------------------------------------------------------------------
* Direct capacitance
* ------------------------------------------------------------------------------

* 165 pF in inversion, left undamped to carry the edges
XMdirect  vssq vddq vssq vssq  sg13_lv_nmos  w=10u l=10u ng=1 m=130
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Damped capacitance
* ------------------------------------------------------------------------------

* 256 pF, 61 % of the cell
XMdamped  vssq damped vssq vssq  sg13_lv_nmos  w=10u l=10u ng=1 m=202
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 3 ohm damping, wide rsil
XRdamp    vddq damped vssq  rsil  w=20u l=7.3u b=0 m=1

.ends decap_quasistatic
