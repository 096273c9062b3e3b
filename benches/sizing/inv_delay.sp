Inverter delay of sg13_lv at L = 0.13 um
* ==============================================================================
* inv_delay.sp: inverter delay against width and load
* ==============================================================================

* ------------------------------------------------------------------------------
* Kit-style inverter, Wp = 2 Wn
* ------------------------------------------------------------------------------

.subckt inverter in out vdd vss wn=1
XMn  out  in  vss  vss  sg13_lv_nmos w={wn*1u}   l=0.13u ng=1 as={wn*0.34p}   ad={wn*0.34p}   ps={2*(wn+0.34)*1u}   pd={2*(wn+0.34)*1u}
XMp  out  in  vdd  vdd  sg13_lv_pmos w={2*wn*1u} l=0.13u ng=1 as={2*wn*0.34p} ad={2*wn*0.34p} ps={2*(2*wn+0.34)*1u} pd={2*(2*wn+0.34)*1u}
.ends

* ------------------------------------------------------------------------------
* Edge shaping and device under test
* ------------------------------------------------------------------------------

* Both shaping stages carry three spare inverters beside their real load, so
* every row is driven by the edge of an FO4 stage whatever it drives itself.
.subckt chain source in out vdd vss wn=1
Xdrive1   source  drive   vdd  vss  inverter  wn={wn}
Xspare1   drive   spare1  vdd  vss  inverter  wn={wn} m=3
Xdrive2   drive   in      vdd  vss  inverter  wn={wn}
Xspare2   in      spare2  vdd  vss  inverter  wn={wn} m=3
Xdut      in      out     vdd  vss  inverter  wn={wn}
.ends

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

Vdd       vdd     0  {vdd}
Vsource   source  0  pulse(0 {vdd} 100p 50p 50p 3n 6n)

* ------------------------------------------------------------------------------
* Chains against width and load
* ------------------------------------------------------------------------------

* Wn = 0.5 um
Xchain_w0p5_fo1   source          in_w0p5_fo1     out_w0p5_fo1    vdd  0  chain     wn=0.5
Xload_w0p5_fo1    out_w0p5_fo1    far_w0p5_fo1                    vdd  0  inverter  wn=0.5 m=1
Xchain_w0p5_fo2   source          in_w0p5_fo2     out_w0p5_fo2    vdd  0  chain     wn=0.5
Xload_w0p5_fo2    out_w0p5_fo2    far_w0p5_fo2                    vdd  0  inverter  wn=0.5 m=2
Xchain_w0p5_fo4   source          in_w0p5_fo4     out_w0p5_fo4    vdd  0  chain     wn=0.5
Xload_w0p5_fo4    out_w0p5_fo4    far_w0p5_fo4                    vdd  0  inverter  wn=0.5 m=4
Xchain_w0p5_fo8   source          in_w0p5_fo8     out_w0p5_fo8    vdd  0  chain     wn=0.5
Xload_w0p5_fo8    out_w0p5_fo8    far_w0p5_fo8                    vdd  0  inverter  wn=0.5 m=8
Xchain_w0p5_c5    source          in_w0p5_c5      out_w0p5_c5     vdd  0  chain     wn=0.5
Cload_w0p5_c5     out_w0p5_c5     0                               5f
Xchain_w0p5_c20   source          in_w0p5_c20     out_w0p5_c20    vdd  0  chain     wn=0.5
Cload_w0p5_c20    out_w0p5_c20    0                               20f
Xchain_w0p5_c50   source          in_w0p5_c50     out_w0p5_c50    vdd  0  chain     wn=0.5
Cload_w0p5_c50    out_w0p5_c50    0                               50f

* Wn = 1 um
Xchain_w1_fo1     source          in_w1_fo1       out_w1_fo1      vdd  0  chain     wn=1
Xload_w1_fo1      out_w1_fo1      far_w1_fo1                      vdd  0  inverter  wn=1 m=1
Xchain_w1_fo2     source          in_w1_fo2       out_w1_fo2      vdd  0  chain     wn=1
Xload_w1_fo2      out_w1_fo2      far_w1_fo2                      vdd  0  inverter  wn=1 m=2
Xchain_w1_fo4     source          in_w1_fo4       out_w1_fo4      vdd  0  chain     wn=1
Xload_w1_fo4      out_w1_fo4      far_w1_fo4                      vdd  0  inverter  wn=1 m=4
Xchain_w1_fo8     source          in_w1_fo8       out_w1_fo8      vdd  0  chain     wn=1
Xload_w1_fo8      out_w1_fo8      far_w1_fo8                      vdd  0  inverter  wn=1 m=8
Xchain_w1_c5      source          in_w1_c5        out_w1_c5       vdd  0  chain     wn=1
Cload_w1_c5       out_w1_c5       0                               5f
Xchain_w1_c20     source          in_w1_c20       out_w1_c20      vdd  0  chain     wn=1
Cload_w1_c20      out_w1_c20      0                               20f
Xchain_w1_c50     source          in_w1_c50       out_w1_c50      vdd  0  chain     wn=1
Cload_w1_c50      out_w1_c50      0                               50f

* Wn = 2 um
Xchain_w2_fo1     source          in_w2_fo1       out_w2_fo1      vdd  0  chain     wn=2
Xload_w2_fo1      out_w2_fo1      far_w2_fo1                      vdd  0  inverter  wn=2 m=1
Xchain_w2_fo2     source          in_w2_fo2       out_w2_fo2      vdd  0  chain     wn=2
Xload_w2_fo2      out_w2_fo2      far_w2_fo2                      vdd  0  inverter  wn=2 m=2
Xchain_w2_fo4     source          in_w2_fo4       out_w2_fo4      vdd  0  chain     wn=2
Xload_w2_fo4      out_w2_fo4      far_w2_fo4                      vdd  0  inverter  wn=2 m=4
Xchain_w2_fo8     source          in_w2_fo8       out_w2_fo8      vdd  0  chain     wn=2
Xload_w2_fo8      out_w2_fo8      far_w2_fo8                      vdd  0  inverter  wn=2 m=8
Xchain_w2_c5      source          in_w2_c5        out_w2_c5       vdd  0  chain     wn=2
Cload_w2_c5       out_w2_c5       0                               5f
Xchain_w2_c20     source          in_w2_c20       out_w2_c20      vdd  0  chain     wn=2
Cload_w2_c20      out_w2_c20      0                               20f
Xchain_w2_c50     source          in_w2_c50       out_w2_c50      vdd  0  chain     wn=2
Cload_w2_c50      out_w2_c50      0                               50f

* Wn = 4 um
Xchain_w4_fo1     source          in_w4_fo1       out_w4_fo1      vdd  0  chain     wn=4
Xload_w4_fo1      out_w4_fo1      far_w4_fo1                      vdd  0  inverter  wn=4 m=1
Xchain_w4_fo2     source          in_w4_fo2       out_w4_fo2      vdd  0  chain     wn=4
Xload_w4_fo2      out_w4_fo2      far_w4_fo2                      vdd  0  inverter  wn=4 m=2
Xchain_w4_fo4     source          in_w4_fo4       out_w4_fo4      vdd  0  chain     wn=4
Xload_w4_fo4      out_w4_fo4      far_w4_fo4                      vdd  0  inverter  wn=4 m=4
Xchain_w4_fo8     source          in_w4_fo8       out_w4_fo8      vdd  0  chain     wn=4
Xload_w4_fo8      out_w4_fo8      far_w4_fo8                      vdd  0  inverter  wn=4 m=8
Xchain_w4_c5      source          in_w4_c5        out_w4_c5       vdd  0  chain     wn=4
Cload_w4_c5       out_w4_c5       0                               5f
Xchain_w4_c20     source          in_w4_c20       out_w4_c20      vdd  0  chain     wn=4
Cload_w4_c20      out_w4_c20      0                               20f
Xchain_w4_c50     source          in_w4_c50       out_w4_c50      vdd  0  chain     wn=4
Cload_w4_c50      out_w4_c50      0                               50f

* ------------------------------------------------------------------------------
* Kit inverter sg13g2_inv_1 at FO4
* ------------------------------------------------------------------------------

Xkit_drive1       kit_drive       source          vdd  0  sg13g2_inv_1
Xkit_spare1       kit_spare1      kit_drive       vdd  0  sg13g2_inv_1  m=3
Xkit_drive2       kit_in          kit_drive       vdd  0  sg13g2_inv_1
Xkit_spare2       kit_spare2      kit_in          vdd  0  sg13g2_inv_1  m=3
Xkit_dut          kit_out         kit_in          vdd  0  sg13g2_inv_1
Xkit_load         kit_far         kit_out         vdd  0  sg13g2_inv_1  m=4

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------

.meas tran inv1_fo4_fall  trig v(kit_in) val='vdd/2' rise=1  targ v(kit_out) val='vdd/2' fall=1
.meas tran inv1_fo4_rise  trig v(kit_in) val='vdd/2' fall=1  targ v(kit_out) val='vdd/2' rise=1
.meas tran inv1_fo4_ps    param='(inv1_fo4_fall+inv1_fo4_rise)*0.5e12'

.control
foreach width w0p5 w1 w2 w4
  foreach load fo1 fo2 fo4 fo8 c5 c20 c50
    save in_{$width}_{$load} out_{$width}_{$load}
  end
end
save kit_in kit_out
tran 1p 6.4n 0 2p

set wr_singlescale
set wr_vecnames
wrdata inv_delay.dat all

* Quit here to end the batch run. Without it ngspice sets the circuit up a
* second time after the block and the param measure then fails.
quit
.endc

.end
