gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* ==============================================================================
* gmid.sp: gm/ID sweep of the thin-oxide devices
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The PMOS source sits on a fixed 1.2 V rather than {vdd}, so both devices see
* the same |Vgs| sweep and |Vds| = 0.6 V at every corner.
Vgate        gate    0      0
Vndrain      ndrain  0      0.6
Vpdrain      pdrain  0      0.6
Vpsource     psource 0      1.2

* ------------------------------------------------------------------------------
* NMOS, W = 5 um
* ------------------------------------------------------------------------------

Xnmos130     ndrain  gate  0        0        sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnmos200     ndrain  gate  0        0        sg13_lv_nmos w=5u l=0.2u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnmos350     ndrain  gate  0        0        sg13_lv_nmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnmos500     ndrain  gate  0        0        sg13_lv_nmos w=5u l=0.5u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnmos1000    ndrain  gate  0        0        sg13_lv_nmos w=5u l=1u    ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* PMOS, W = 5 um
* ------------------------------------------------------------------------------

Xpmos130     pdrain  gate  psource  psource  sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpmos200     pdrain  gate  psource  psource  sg13_lv_pmos w=5u l=0.2u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpmos350     pdrain  gate  psource  psource  sg13_lv_pmos w=5u l=0.35u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpmos500     pdrain  gate  psource  psource  sg13_lv_pmos w=5u l=0.5u  ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xpmos1000    pdrain  gate  psource  psource  sg13_lv_pmos w=5u l=1u    ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Sweep and output
* ------------------------------------------------------------------------------

.control
save v(gate)
foreach device nmos pmos
  foreach length 130 200 350 500 1000
    foreach quantity ids gm gds cgg cgsol cgdol vdss
      save @n.x{$device}{$length}.nsg13_lv_{$device}[{$quantity}]
    end
  end
end

dc vgate 0 1.2 2m

set wr_singlescale
set wr_vecnames
wrdata gmid.dat all

* Figures at gm/ID = 10, L = 0.13 um
* These are measured here and not by .meas lines, because a .meas line can't
* read the operating-point vectors of a device.
let nmos_gmid  = @n.xnmos130.nsg13_lv_nmos[gm]/@n.xnmos130.nsg13_lv_nmos[ids]
let nmos_ua_um = @n.xnmos130.nsg13_lv_nmos[ids]*1e6/5
let pmos_gmid  = @n.xpmos130.nsg13_lv_pmos[gm]/@n.xpmos130.nsg13_lv_pmos[ids]
let pmos_ua_um = @n.xpmos130.nsg13_lv_pmos[ids]*1e6/5
meas dc nmos130_gmid10_ua_um find nmos_ua_um when nmos_gmid=10 cross=last
meas dc pmos130_gmid10_ua_um find pmos_ua_um when pmos_gmid=10 cross=1
.endc

.end
