* ==============================================================================
* crossing_plain.spice: single-path VDD to VDDQ crossing, reference only
* ==============================================================================

* Stands in for the pre-driver's averaging crossing in the sso bench's
* comparison run (make sso-plain). It is never used in the lane or in any
* bench held to the specification.

.subckt crossing_plain d_true avg vddq vssq

* One inverter from d_true, so every edge crosses through a single device.
* Two copies of the a branch's devices (m=2) give avg the drive and drain
* load of the averaging pair's two output inverters.
XMXP avg d_true vddq vddq sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u m=2
XMXN avg d_true vssq vssq sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=2

.ends crossing_plain
