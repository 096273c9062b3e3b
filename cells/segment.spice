* ==============================================================================
* segment.spice: 240 ohm POD driver segment with linear legs
* ==============================================================================

.subckt segment pad pun pd pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 vddq vssq

* Each side has a base leg of 21 units and six binary legs, one unit being
* 10.1 kohm at tt (6.9 kohm of rhigh and 3.2 kohm of switches). Conductance is
* (21 + code) units, 0.5 to 2.0 times nominal, 240 ohm at code 21 at tt.

* Legs are gated by a series code transistor, not by a gate per leg. The code
* bits are static, so the pre-driver drives every data switch directly, its
* load and the pad slew do not move with the code, and no logic stage is added
* between the averaging crossing and the pad.

* The pull-up has its code switch next to the resistor and the pull-down its
* data switch. In receive mode (pull-up on, pull-down off) no floating channel
* then hangs behind a resistor, and the six segments add about 0.6 pF.

* ------------------------------------------------------------------------------
* Pull-up switches
* ------------------------------------------------------------------------------

* data switch on vddq, code switch 1.25x for its lower gate drive
XMUDb up_midb pun   vddq    vddq sg13_lv_pmos w=23.1u l=0.13u ng=21 as=4.114p ad=4.114p ps=31.68u pd=31.68u
XMUCb up_legb vssq  up_midb vddq sg13_lv_pmos w=29.4u l=0.13u ng=21 as=5.236p ad=5.236p ps=38.28u pd=38.28u

XMUD0 up_mid0 pun   vddq    vddq sg13_lv_pmos w=1.1u  l=0.13u ng=1  as=0.374p ad=0.374p ps=2.88u  pd=2.88u
XMUC0 up_leg0 pu0_n up_mid0 vddq sg13_lv_pmos w=1.4u  l=0.13u ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u

XMUD1 up_mid1 pun   vddq    vddq sg13_lv_pmos w=2.2u  l=0.13u ng=2  as=0.748p ad=0.374p ps=5.76u  pd=2.88u
XMUC1 up_leg1 pu1_n up_mid1 vddq sg13_lv_pmos w=2.8u  l=0.13u ng=2  as=0.952p ad=0.476p ps=6.96u  pd=3.48u

XMUD2 up_mid2 pun   vddq    vddq sg13_lv_pmos w=4.4u  l=0.13u ng=4  as=1.122p ad=0.748p ps=8.64u  pd=5.76u
XMUC2 up_leg2 pu2_n up_mid2 vddq sg13_lv_pmos w=5.6u  l=0.13u ng=4  as=1.428p ad=0.952p ps=10.44u pd=6.96u

XMUD3 up_mid3 pun   vddq    vddq sg13_lv_pmos w=8.8u  l=0.13u ng=8  as=1.87p  ad=1.496p ps=14.4u  pd=11.52u
XMUC3 up_leg3 pu3_n up_mid3 vddq sg13_lv_pmos w=11.2u l=0.13u ng=8  as=2.38p  ad=1.904p ps=17.4u  pd=13.92u

XMUD4 up_mid4 pun   vddq    vddq sg13_lv_pmos w=17.6u l=0.13u ng=16 as=3.366p ad=2.992p ps=25.92u pd=23.04u
XMUC4 up_leg4 pu4_n up_mid4 vddq sg13_lv_pmos w=22.4u l=0.13u ng=16 as=4.284p ad=3.808p ps=31.32u pd=27.84u

XMUD5 up_mid5 pun   vddq    vddq sg13_lv_pmos w=35.2u l=0.13u ng=32 as=6.358p ad=5.984p ps=48.96u pd=46.08u
XMUC5 up_leg5 pu5_n up_mid5 vddq sg13_lv_pmos w=44.8u l=0.13u ng=32 as=8.092p ad=7.616p ps=59.16u pd=55.68u

* ------------------------------------------------------------------------------
* Pull-up resistors
* ------------------------------------------------------------------------------

* rhigh, because a unit of rppd is five times longer and would put over
* 1 pF of body capacitance on the pad. Legs are widened, not repeated, to save
* perimeter. Each width carries the kit's 0.04 um offset, so weff scales as 2^k.
XRUb up_legb pad vssq rhigh w=9.70u  l=2.02u b=0 m=1
XRU0 up_leg0 pad vssq rhigh w=0.50u  l=2.02u b=0 m=1
XRU1 up_leg1 pad vssq rhigh w=0.96u  l=2.02u b=0 m=1
XRU2 up_leg2 pad vssq rhigh w=1.88u  l=2.02u b=0 m=1
XRU3 up_leg3 pad vssq rhigh w=3.72u  l=2.02u b=0 m=1
XRU4 up_leg4 pad vssq rhigh w=7.40u  l=2.02u b=0 m=1
XRU5 up_leg5 pad vssq rhigh w=14.76u l=2.02u b=0 m=1

* ------------------------------------------------------------------------------
* Pull-down switches
* ------------------------------------------------------------------------------

* data switch next to the resistor, same 3.2 kohm switch share
XMDDb down_legb pd   down_midb vssq sg13_lv_nmos w=9.45u l=0.13u ng=21 as=1.683p ad=1.683p ps=17.38u pd=17.38u
XMDCb down_midb vddq vssq      vssq sg13_lv_nmos w=12.6u l=0.13u ng=21 as=2.244p ad=2.244p ps=20.68u pd=20.68u

XMDD0 down_leg0 pd   down_mid0 vssq sg13_lv_nmos w=0.45u l=0.13u ng=1  as=0.153p ad=0.153p ps=1.58u  pd=1.58u
XMDC0 down_mid0 pd0  vssq      vssq sg13_lv_nmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u

XMDD1 down_leg1 pd   down_mid1 vssq sg13_lv_nmos w=0.9u  l=0.13u ng=2  as=0.306p ad=0.153p ps=3.16u  pd=1.58u
XMDC1 down_mid1 pd1  vssq      vssq sg13_lv_nmos w=1.2u  l=0.13u ng=2  as=0.408p ad=0.204p ps=3.76u  pd=1.88u

XMDD2 down_leg2 pd   down_mid2 vssq sg13_lv_nmos w=1.8u  l=0.13u ng=4  as=0.459p ad=0.306p ps=4.74u  pd=3.16u
XMDC2 down_mid2 pd2  vssq      vssq sg13_lv_nmos w=2.4u  l=0.13u ng=4  as=0.612p ad=0.408p ps=5.64u  pd=3.76u

XMDD3 down_leg3 pd   down_mid3 vssq sg13_lv_nmos w=3.6u  l=0.13u ng=8  as=0.765p ad=0.612p ps=7.9u   pd=6.32u
XMDC3 down_mid3 pd3  vssq      vssq sg13_lv_nmos w=4.8u  l=0.13u ng=8  as=1.02p  ad=0.816p ps=9.4u   pd=7.52u

XMDD4 down_leg4 pd   down_mid4 vssq sg13_lv_nmos w=7.2u  l=0.13u ng=16 as=1.377p ad=1.224p ps=14.22u pd=12.64u
XMDC4 down_mid4 pd4  vssq      vssq sg13_lv_nmos w=9.6u  l=0.13u ng=16 as=1.836p ad=1.632p ps=16.92u pd=15.04u

XMDD5 down_leg5 pd   down_mid5 vssq sg13_lv_nmos w=14.4u l=0.13u ng=32 as=2.601p ad=2.448p ps=26.86u pd=25.28u
XMDC5 down_mid5 pd5  vssq      vssq sg13_lv_nmos w=19.2u l=0.13u ng=32 as=3.468p ad=3.264p ps=31.96u pd=30.08u

* ------------------------------------------------------------------------------
* Pull-down resistors
* ------------------------------------------------------------------------------

XRDb pad down_legb vssq rhigh w=9.70u  l=2.02u b=0 m=1
XRD0 pad down_leg0 vssq rhigh w=0.50u  l=2.02u b=0 m=1
XRD1 pad down_leg1 vssq rhigh w=0.96u  l=2.02u b=0 m=1
XRD2 pad down_leg2 vssq rhigh w=1.88u  l=2.02u b=0 m=1
XRD3 pad down_leg3 vssq rhigh w=3.72u  l=2.02u b=0 m=1
XRD4 pad down_leg4 vssq rhigh w=7.40u  l=2.02u b=0 m=1
XRD5 pad down_leg5 vssq rhigh w=14.76u l=2.02u b=0 m=1

* ------------------------------------------------------------------------------
* Pull-up code inverters
* ------------------------------------------------------------------------------

* static, minimum size
XMIP0 pu0_n pu0 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN0 pu0_n pu0 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

XMIP1 pu1_n pu1 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN1 pu1_n pu1 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

XMIP2 pu2_n pu2 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN2 pu2_n pu2 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

XMIP3 pu3_n pu3 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN3 pu3_n pu3 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

XMIP4 pu4_n pu4 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN4 pu4_n pu4 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

XMIP5 pu5_n pu5 vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMIN5 pu5_n pu5 vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

.ends segment
