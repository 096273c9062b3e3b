hush-strobe decap: eight decap cells against one cell of eight lanes
* ==============================================================================
* decap_lanes.sp: eight replay decaps against one lanes=8 cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias and test current
* ------------------------------------------------------------------------------

* Each side is biased through 1 H, so the 1 A test current flows into its
* cells alone and the node voltage reads their impedance in ohms.
Vbias       bias         0            {vddq}

Lfeed_cells bias         vddq_cells   1
Itest_cells 0            vddq_cells   dc 0 ac 1
Xdecap1     vddq_cells   0            decap
Xdecap2     vddq_cells   0            decap
Xdecap3     vddq_cells   0            decap
Xdecap4     vddq_cells   0            decap
Xdecap5     vddq_cells   0            decap
Xdecap6     vddq_cells   0            decap
Xdecap7     vddq_cells   0            decap
Xdecap8     vddq_cells   0            decap

Lfeed_one   bias         vddq_one     1
Itest_one   0            vddq_one     dc 0 ac 1
Xdecaps     vddq_one     0            decap  lanes=8

.save v(vddq_cells) v(vddq_one)
.ac dec 50 1meg 10g

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas ac cells_z_10meg   find vm(vddq_cells) at=10e6
.meas ac one_z_10meg     find vm(vddq_one)   at=10e6
.meas ac cells_z_100meg  find vm(vddq_cells) at=100e6
.meas ac one_z_100meg    find vm(vddq_one)   at=100e6
.meas ac cells_z_1g      find vm(vddq_cells) at=1e9
.meas ac one_z_1g        find vm(vddq_one)   at=1e9
.meas ac cells_z_3g      find vm(vddq_cells) at=3e9
.meas ac one_z_3g        find vm(vddq_one)   at=3e9
.meas ac cells_x_1meg    find vi(vddq_cells) at=1e6
.meas ac one_x_1meg      find vi(vddq_one)   at=1e6
.meas ac cells_c_pf      param='-1e12 / (6.2832e6 * cells_x_1meg)'
.meas ac one_c_pf        param='-1e12 / (6.2832e6 * one_x_1meg)'

* Impedance difference in percent of the eight cells'
.meas ac z_error_10meg_pct   param='100 * abs(one_z_10meg - cells_z_10meg) / cells_z_10meg'
.meas ac z_error_100meg_pct  param='100 * abs(one_z_100meg - cells_z_100meg) / cells_z_100meg'
.meas ac z_error_1g_pct      param='100 * abs(one_z_1g - cells_z_1g) / cells_z_1g'
.meas ac z_error_3g_pct      param='100 * abs(one_z_3g - cells_z_3g) / cells_z_3g'

.end
