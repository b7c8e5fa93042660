* ==============================================================================
* divider_load.sp    Divider input stage as the buffer's bench load
* ==============================================================================

.subckt divider_load inp inn vdd_div vss

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------

Xpair_p     drainp   inp      tail     vss      sg13_lv_nmos w=32u  l=0.13u ng=16 $ 40 fF of gate a side, 51 fF with Miller and bias
Xpair_n     drainn   inn      tail     vss      sg13_lv_nmos w=32u  l=0.13u ng=16 $ as the p side
Xload_p     vdd_div  drainp   vss      rppd         w=4u   l=2.8u  b=0           $ 200 Ohm, near the latch sources a divider pair drives, so Miller stays low
Xload_n     vdd_div  drainn   vss      rppd         w=4u   l=2.8u  b=0           $ as the p side

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

Xreference  vdd_div  mirror   vss      rppd         w=0.5u l=14u   b=0           $ 7.4 kOhm, 100 uA into the diode
Xdiode      mirror   mirror   vss      vss      sg13_lv_nmos w=10u  l=0.5u ng=5  $ 5 units of 2 um / 0.5 um
Xtail       tail     mirror   vss      vss      sg13_lv_nmos w=100u l=0.5u ng=50 $ 50 units, 1 mA

* ------------------------------------------------------------------------------
* Common-mode bias
* ------------------------------------------------------------------------------

Xcommon_top     vdd_div  common   vss      rppd     w=0.5u l=12u   b=0           $ 6.3 kOhm
Xcommon_bottom  common   vss      vss      rppd     w=0.5u l=28u   b=0           $ 14.6 kOhm, common at 0.7 vdd_div
Xbias_p         common   inp      vss      rppd     w=0.5u l=38u   b=0           $ 19.7 kOhm, corner 18 MHz with the coupling capacitor
Xbias_n         common   inn      vss      rppd     w=0.5u l=38u   b=0           $ as the p side

.ends divider_load
