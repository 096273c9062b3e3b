hush-strobe decap: supply impedance of the decap cell and its reference
* ==============================================================================
* decap_z.sp: decap impedance against the quasi-static reference
* ==============================================================================

.include benches/reference/decap_quasistatic.spice

* ------------------------------------------------------------------------------
* Bias and test current
* ------------------------------------------------------------------------------

* Each cell is biased through 1 H, so the 1 A test current flows into the cell
* alone and the node voltage reads its impedance in ohms.
Vbias      bias        0          {vddq}

Lfeed      bias        vddq_new   1
Itest      0           vddq_new   dc 0 ac 1
Xdecap     vddq_new    0          decap

Lfeed_ref  bias        vddq_ref   1
Itest_ref  0           vddq_ref   dc 0 ac 1
Xreference vddq_ref    0          decap_quasistatic

* The vm() and vi() measures find no data unless their nodes are saved.
.save v(vddq_new) v(vddq_ref)
.ac dec 50 1meg 10g

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas ac decap_z_100meg      find vm(vddq_new) at=100e6
.meas ac decap_z_1g          find vm(vddq_new) at=1e9
.meas ac reference_z_100meg  find vm(vddq_ref) at=100e6
.meas ac reference_z_1g      find vm(vddq_ref) at=1e9

* Capacitance from the reactance, fully charged at 1 MHz and as the edges see
* it at 1 GHz
.meas ac decap_x_1meg        find vi(vddq_new) at=1e6
.meas ac reference_x_1meg    find vi(vddq_ref) at=1e6
.meas ac decap_x_1g          find vi(vddq_new) at=1e9
.meas ac reference_x_1g      find vi(vddq_ref) at=1e9
.meas ac decap_c_pf          param='-1e12 / (6.2832e6 * decap_x_1meg)'
.meas ac reference_c_pf      param='-1e12 / (6.2832e6 * reference_x_1meg)'
.meas ac decap_c_1g_pf       param='-1e12 / (6.2832e9 * decap_x_1g)'
.meas ac reference_c_1g_pf   param='-1e12 / (6.2832e9 * reference_x_1g)'

.end
