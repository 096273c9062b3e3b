* ==============================================================================
* pad_esd.spice: bond pad and ESD diodes, 200 fF
* ==============================================================================

.subckt pad_esd pad vddq vssq

* ------------------------------------------------------------------------------
* ESD diodes
* ------------------------------------------------------------------------------

* 2 kV pair, about 52 fF together at 0.5 VDDQ
XDUP   vddq pad vssq diodevdd_2kv m=1
XDDOWN vddq pad vssq diodevss_2kv m=1

* ------------------------------------------------------------------------------
* Bond pad
* ------------------------------------------------------------------------------

* The kit's bond-pad model is empty, so the pad and its top-metal stack are an
* estimated capacitance, chosen to make 200 fF with the diodes at 0.5 VDDQ.
CPAD   pad  vssq 148f

.ends pad_esd
