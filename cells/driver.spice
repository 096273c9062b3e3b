* ==============================================================================
* driver.spice: POD driver level, pre-driver and six segments
* ==============================================================================

.subckt driver d oe odt slew0 slew1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4
+ pd5 pad vdd vss vddq vssq

* ------------------------------------------------------------------------------
* Pre-driver
* ------------------------------------------------------------------------------

XPRE d oe odt slew0 slew1 pun pd vdd vss vddq vssq predriver

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

XSEG1 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment
XSEG2 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment
XSEG3 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment
XSEG4 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment
XSEG5 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment
XSEG6 pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq segment

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* estimated wire load, 150 um trunk and gate straps in six segments
CPUN_WIRE pun vssq 90f
CPD_WIRE  pd  vssq 90f

* estimated wire load, segment bus to the pad
CPAD_WIRE pad vssq 40f

.ends driver
