* ==============================================================================
* dram.spice: DRAM pin with POD driver, ODT and pad
* ==============================================================================

* Count the current of the source on src in the write energy, because in ODT
* that source is the DRAM's termination supply.

.subckt dram_pin pad src
Rdriver  src  pad  40
Cpad     pad  0    200f
.ends dram_pin
