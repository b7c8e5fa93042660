* ==============================================================================
* dahlo_current_array.sp    Thermometer PMOS sources and fine V-I into vvar
* ==============================================================================

.subckt dahlo_current_array vvar vbp vfine en en_b
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss

* Every source is the bias unit's 0.4 um of width per uA at l=1u, gate on vbp.
* Unit k adds the current that code k needs above code k-1, so that
* VVAR(k) = R(k) * I(k) meets the frequency plan with R(k) from the resistor
* array. Each source keeps its own drain, switched into vvar by a PMOS at
* minimum length.

* ------------------------------------------------------------------------------
* Base source
* ------------------------------------------------------------------------------

Xbase       sbase     vbp       vdd       vdd       sg13_lv_pmos w=9.2u  l=1u    ng=3  $ 23.0 uA, VVAR(0) with the fine current at 0.6 V
Xbase_sw    vvar      en_b      sbase     vdd       sg13_lv_pmos w=4u    l=0.13u ng=1  $ 10 mV at 23 uA

* ------------------------------------------------------------------------------
* Unit sources
* ------------------------------------------------------------------------------

Xunit1      s1        vbp       vdd       vdd       sg13_lv_pmos w=2.94u l=1u    ng=1  $ 7.33 uA
Xunit2      s2        vbp       vdd       vdd       sg13_lv_pmos w=3.21u l=1u    ng=1  $ 8.03 uA
Xunit3      s3        vbp       vdd       vdd       sg13_lv_pmos w=3.52u l=1u    ng=1  $ 8.79 uA
Xunit4      s4        vbp       vdd       vdd       sg13_lv_pmos w=3.84u l=1u    ng=1  $ 9.60 uA
Xunit5      s5        vbp       vdd       vdd       sg13_lv_pmos w=4.19u l=1u    ng=1  $ 10.47 uA
Xunit6      s6        vbp       vdd       vdd       sg13_lv_pmos w=3.13u l=1u    ng=1  $ 7.82 uA
Xunit7      s7        vbp       vdd       vdd       sg13_lv_pmos w=3.07u l=1u    ng=1  $ 7.67 uA
Xunit8      s8        vbp       vdd       vdd       sg13_lv_pmos w=2.98u l=1u    ng=1  $ 7.45 uA
Xunit9      s9        vbp       vdd       vdd       sg13_lv_pmos w=2.86u l=1u    ng=1  $ 7.15 uA
Xunit10     s10       vbp       vdd       vdd       sg13_lv_pmos w=2.84u l=1u    ng=1  $ 7.10 uA
Xunit11     s11       vbp       vdd       vdd       sg13_lv_pmos w=2.86u l=1u    ng=1  $ 7.16 uA
Xunit12     s12       vbp       vdd       vdd       sg13_lv_pmos w=2.90u l=1u    ng=1  $ 7.26 uA
Xunit13     s13       vbp       vdd       vdd       sg13_lv_pmos w=2.96u l=1u    ng=1  $ 7.41 uA
Xunit14     s14       vbp       vdd       vdd       sg13_lv_pmos w=3.05u l=1u    ng=1  $ 7.62 uA
Xunit15     s15       vbp       vdd       vdd       sg13_lv_pmos w=3.16u l=1u    ng=1  $ 7.91 uA

* Switches, 2 um at minimum length, under 5 mV at 8 uA
Xsw1        vvar      therm_b0  s1        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw2        vvar      therm_b1  s2        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw3        vvar      therm_b2  s3        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw4        vvar      therm_b3  s4        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw5        vvar      therm_b4  s5        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw6        vvar      therm_b5  s6        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw7        vvar      therm_b6  s7        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw8        vvar      therm_b7  s8        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw9        vvar      therm_b8  s9        vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw10       vvar      therm_b9  s10       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw11       vvar      therm_b10 s11       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw12       vvar      therm_b11 s12       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw13       vvar      therm_b12 s13       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw14       vvar      therm_b13 s14       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xsw15       vvar      therm_b14 s15       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Fine V-I
* ------------------------------------------------------------------------------

* A PMOS input adds current as vfine falls and an NMOS input removes it as
* vfine rises, so one of the two conducts over 0.2 to 1.0 V at 1.14 V. The
* degeneration resistors set the transconductance near 21 uA/V, which keeps
* 1.5 steps of span at fast, where trim raises the step by 10 %.

Xfine_psw   fine_pt   en_b      vdd       vdd       sg13_lv_pmos w=2u    l=0.13u ng=1
Xfine_pres  fine_pt   fine_ps   vss       rppd                   w=0.5u  l=120u  b=0  $ 62 kOhm degeneration
Xfine_p     vvar      vfine     fine_ps   vdd       sg13_lv_pmos w=4u    l=0.5u  ng=1  $ low Vgs, so the input stays live to 0.6 V at slow

Xfine_n     fine_pd   vfine     fine_ns   vss       sg13_lv_nmos w=4u    l=0.5u  ng=1  $ conducts from 0.45 V up
Xfine_nres  fine_ns   fine_nb   vss       rppd                   w=0.5u  l=120u  b=0  $ 62 kOhm degeneration
Xfine_nsw   fine_nb   en        vss       vss       sg13_lv_nmos w=2u    l=0.13u ng=1

* Turn the NMOS input's current round into a sink on vvar
Xfine_pdio  fine_pd   fine_pd   vdd       vdd       sg13_lv_pmos w=16u   l=1u    ng=2
Xfine_pmir  fine_nd   fine_pd   vdd       vdd       sg13_lv_pmos w=16u   l=1u    ng=2
Xfine_ndio  fine_nd   fine_nd   vss       vss       sg13_lv_nmos w=20u   l=1u    ng=4  $ wide, so the sink saturates below 0.1 V on code 0
Xfine_nmir  vvar      fine_nd   vss       vss       sg13_lv_nmos w=20u   l=1u    ng=4

.ends dahlo_current_array
