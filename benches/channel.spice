* ==============================================================================
* channel.spice: 40 ohm RLGC ladder, controller to DRAM
* ==============================================================================

* ------------------------------------------------------------------------------
* Package section, 9 ps
* ------------------------------------------------------------------------------
* The R-L ladder is fitted to a square-root rise of resistance from 30 MHz to
* 4 GHz, and the shunt R-C has its corner at 3 GHz. DC resistance is 12 ohm end
* to end, so the channel loses 1.2 dB even at DC.

.subckt channel_package a b
Lline        a        series   359p
Rdc          series   skin     0.328
Lskin1       skin     b        928p
Rskin1       skin     rung     1.16
Lskin2       rung     b        241p
Rskin2       rung     b        1.94
Cline        b        0        224f
Rdielectric  b        lossy    6.45k
Cdielectric  lossy    0        8.2f
.ends channel_package

* ------------------------------------------------------------------------------
* Board trace section, 10.6 ps
* ------------------------------------------------------------------------------

.subckt channel_trace a b
Lline        a        series   422p
Rdc          series   skin     0.257
Lskin1       skin     b        728p
Rskin1       skin     rung     0.911
Lskin2       rung     b        189p
Rskin2       rung     b        1.52
Cline        b        0        264f
Rdielectric  b        lossy    2.74k
Cdielectric  lossy    0        19.4f
.ends channel_trace

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt channel ctrl dram

* controller package
Xpackage1   ctrl   p1     channel_package
Xpackage2   p1     p2     channel_package
Xpackage3   p2     p3     channel_package
Xpackage4   p3     p4     channel_package
Xpackage5   p4     t0     channel_package

* board trace
Xtrace1     t0     t1     channel_trace
Xtrace2     t1     t2     channel_trace
Xtrace3     t2     t3     channel_trace
Xtrace4     t3     t4     channel_trace
Xtrace5     t4     t5     channel_trace
Xtrace6     t5     t6     channel_trace
Xtrace7     t6     t7     channel_trace
Xtrace8     t7     t8     channel_trace
Xtrace9     t8     t9     channel_trace
Xtrace10    t9     t10    channel_trace
Xtrace11    t10    t11    channel_trace
Xtrace12    t11    t12    channel_trace
Xtrace13    t12    t13    channel_trace
Xtrace14    t13    t14    channel_trace
Xtrace15    t14    t15    channel_trace
Xtrace16    t15    t16    channel_trace
Xtrace17    t16    t17    channel_trace
Xtrace18    t17    t18    channel_trace
Xtrace19    t18    t19    channel_trace
Xtrace20    t19    t20    channel_trace
Xtrace21    t20    t21    channel_trace
Xtrace22    t21    t22    channel_trace
Xtrace23    t22    t23    channel_trace
Xtrace24    t23    t24    channel_trace
Xtrace25    t24    t25    channel_trace
Xtrace26    t25    t26    channel_trace
Xtrace27    t26    t27    channel_trace
Xtrace28    t27    t28    channel_trace
Xtrace29    t28    t29    channel_trace
Xtrace30    t29    t30    channel_trace
Xtrace31    t30    t31    channel_trace
Xtrace32    t31    t32    channel_trace
Xtrace33    t32    t33    channel_trace
Xtrace34    t33    d0     channel_trace

* DRAM package
Xpackage6   d0     d1     channel_package
Xpackage7   d1     d2     channel_package
Xpackage8   d2     d3     channel_package
Xpackage9   d3     d4     channel_package
Xpackage10  d4     dram   channel_package

.ends channel
