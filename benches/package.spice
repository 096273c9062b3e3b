* ==============================================================================
* package.spice: VDDQ and VSSQ package loop
* ==============================================================================

.subckt package vddq_board vssq_board vddq_die vssq_die

* ------------------------------------------------------------------------------
* VDDQ rail
* ------------------------------------------------------------------------------

Lvddq  vddq_board  vddq_mid   0.5n
Rvddq  vddq_mid    vddq_die   0.1

* ------------------------------------------------------------------------------
* VSSQ rail
* ------------------------------------------------------------------------------

Lvssq  vssq_board  vssq_mid   0.5n
Rvssq  vssq_mid    vssq_die   0.1

.ends package
