* ==============================================================================
* dahlo_current_array.sp    Steered PMOS sources, fine V-I and kick capacitors
* ==============================================================================

.subckt dahlo_current_array vvar vbp vfine
+ therm0   therm1   therm2   therm3   therm4   therm5   therm6   therm7
+ therm8   therm9   therm10  therm11  therm12  therm13  therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vkick vdd vss

* Every source is the bias unit's 0.4 um of width per uA at l=1u, gate on vbp.
* Unit k adds the current that code k needs above code k-1, so that
* VVAR(k) = R(k) * I(k) meets the frequency plan with R(k) from the resistor
* array. Above code 9 the ladder's resistance rises again, which carries most
* of each step, so units 10 to 15 are small. The array stays biased while en
* is low, with the decoder holding code 0, so that vvar sits at VVAR(0) at
* the enable edge.

* ------------------------------------------------------------------------------
* Base source
* ------------------------------------------------------------------------------

Xbase       vvar      vbp       vdd       vdd       sg13_lv_pmos w=10.57u l=1u    ng=3  $ 25.0 uA, VVAR(0) with the fine current at 0.6 V

* ------------------------------------------------------------------------------
* Unit sources
* ------------------------------------------------------------------------------

Xunit1      s1        vbp       vdd       vdd       sg13_lv_pmos w=2.50u  l=1u    ng=1  $ 6.51 uA
Xunit2      s2        vbp       vdd       vdd       sg13_lv_pmos w=2.50u  l=1u    ng=1  $ 6.52 uA
Xunit3      s3        vbp       vdd       vdd       sg13_lv_pmos w=2.51u  l=1u    ng=1  $ 6.55 uA
Xunit4      s4        vbp       vdd       vdd       sg13_lv_pmos w=4.41u  l=1u    ng=1  $ 11.07 uA
Xunit5      s5        vbp       vdd       vdd       sg13_lv_pmos w=4.89u  l=1u    ng=2  $ 12.70 uA
Xunit6      s6        vbp       vdd       vdd       sg13_lv_pmos w=5.67u  l=1u    ng=2  $ 14.58 uA
Xunit7      s7        vbp       vdd       vdd       sg13_lv_pmos w=3.00u  l=1u    ng=1  $ 7.74 uA
Xunit8      s8        vbp       vdd       vdd       sg13_lv_pmos w=3.00u  l=1u    ng=1  $ 7.74 uA
Xunit9      s9        vbp       vdd       vdd       sg13_lv_pmos w=3.01u  l=1u    ng=1  $ 7.78 uA
Xunit10     s10       vbp       vdd       vdd       sg13_lv_pmos w=1.23u  l=1u    ng=1  $ 3.46 uA
Xunit11     s11       vbp       vdd       vdd       sg13_lv_pmos w=1.11u  l=1u    ng=1  $ 3.20 uA
Xunit12     s12       vbp       vdd       vdd       sg13_lv_pmos w=1.02u  l=1u    ng=1  $ 3.07 uA
Xunit13     s13       vbp       vdd       vdd       sg13_lv_pmos w=0.51u  l=1u    ng=1  $ 1.84 uA
Xunit14     s14       vbp       vdd       vdd       sg13_lv_pmos w=0.51u  l=1u    ng=1  $ 1.91 uA
Xunit15     s15       vbp       vdd       vdd       sg13_lv_pmos w=0.56u  l=1u    ng=1  $ 2.11 uA

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------

* Every unit conducts always, into vvar or into vss. The dump switch stops
* its source near |Vtp| above vss, close to vvar, so the unit stays saturated
* and its gate charge, which vbp holds, barely moves when the code changes.
* The steering switch is 4 um at minimum length, which drops under 20 mV at
* unit 6's 21 uA at ss, 125 C and trim 7, where vvar is highest.
Xsteer1     vvar      therm_b0  s1        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump1      vss       therm0    s1        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer2     vvar      therm_b1  s2        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump2      vss       therm1    s2        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer3     vvar      therm_b2  s3        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump3      vss       therm2    s3        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer4     vvar      therm_b3  s4        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump4      vss       therm3    s4        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer5     vvar      therm_b4  s5        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump5      vss       therm4    s5        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer6     vvar      therm_b5  s6        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump6      vss       therm5    s6        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer7     vvar      therm_b6  s7        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump7      vss       therm6    s7        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer8     vvar      therm_b7  s8        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump8      vss       therm7    s8        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer9     vvar      therm_b8  s9        vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump9      vss       therm8    s9        vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer10    vvar      therm_b9  s10       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump10     vss       therm9    s10       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer11    vvar      therm_b10 s11       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump11     vss       therm10   s11       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer12    vvar      therm_b11 s12       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump12     vss       therm11   s12       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer13    vvar      therm_b12 s13       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump13     vss       therm12   s13       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer14    vvar      therm_b13 s14       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump14     vss       therm13   s14       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1
Xsteer15    vvar      therm_b14 s15       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xdump15     vss       therm14   s15       vdd       sg13_lv_pmos w=2u     l=0.13u ng=1

* ------------------------------------------------------------------------------
* Kick capacitors
* ------------------------------------------------------------------------------

* Each thermometer line that rises moves vvar up by its own code step through
* its capacitor, vkick * C / C(vvar), with C(vvar) about 22 pF. vkick follows
* the array's I * R (dahlo_kick), so vvar starts each band, at the enable edge
* and after a code change, close to its final value at every corner and trim,
* and the ladder settles only the rest. Each capacitor is sized for its own
* step at typical, trim 4 and fine input 0.6 V, from 33.4 mV at line 0 to
* 25.6 mV at line 10, with vkick at 0.860 V against 22 pF. vkick was then
* set 7 % lower, to 0.80 V, which centres the kick between slow and fast,
* where vvar's capacitance is not all MIM. A local inverter on the
* complementary line drives each capacitor, since the decoder's cells take
* 5 to 8 ns to swing it and arrive out of order. The inverters' PMOS sit in
* wells on vkick and are three times release 3's width, since vkick gives
* them only 0.63 V of drive at slow and trim 2. A kick slower than about
* 10 ns lets the ladder add charge while vvar is still low, and vvar then
* overshoots by as much once the kick is complete.
Xkick_p0    kick0     therm_b0  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n0    kick0     therm_b0  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick0      kick0     vvar                cap_cmim     w=23.8u  l=23.8u                $ 0.85 pF, 33.4 mV step
Xkick_p1    kick1     therm_b1  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n1    kick1     therm_b1  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick1      kick1     vvar                cap_cmim     w=23.3u  l=23.3u                $ 0.82 pF, 32.0 mV step
Xkick_p2    kick2     therm_b2  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n2    kick2     therm_b2  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick2      kick2     vvar                cap_cmim     w=22.9u  l=22.9u                $ 0.79 pF, 30.8 mV step
Xkick_p3    kick3     therm_b3  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n3    kick3     therm_b3  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick3      kick3     vvar                cap_cmim     w=22.6u  l=22.6u                $ 0.77 pF, 30.1 mV step
Xkick_p4    kick4     therm_b4  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n4    kick4     therm_b4  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick4      kick4     vvar                cap_cmim     w=22.2u  l=22.2u                $ 0.74 pF, 29.0 mV step
Xkick_p5    kick5     therm_b5  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n5    kick5     therm_b5  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick5      kick5     vvar                cap_cmim     w=21.9u  l=21.9u                $ 0.72 pF, 28.2 mV step
Xkick_p6    kick6     therm_b6  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n6    kick6     therm_b6  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick6      kick6     vvar                cap_cmim     w=21.4u  l=21.4u                $ 0.69 pF, 27.1 mV step
Xkick_p7    kick7     therm_b7  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n7    kick7     therm_b7  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick7      kick7     vvar                cap_cmim     w=21.2u  l=21.2u                $ 0.68 pF, 26.6 mV step
Xkick_p8    kick8     therm_b8  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n8    kick8     therm_b8  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick8      kick8     vvar                cap_cmim     w=21.0u  l=21.0u                $ 0.66 pF, 26.1 mV step
Xkick_p9    kick9     therm_b9  vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n9    kick9     therm_b9  vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick9      kick9     vvar                cap_cmim     w=20.9u  l=20.9u                $ 0.66 pF, 25.7 mV step
Xkick_p10   kick10    therm_b10 vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n10   kick10    therm_b10 vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick10     kick10    vvar                cap_cmim     w=20.8u  l=20.8u                $ 0.65 pF, 25.6 mV step
Xkick_p11   kick11    therm_b11 vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n11   kick11    therm_b11 vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick11     kick11    vvar                cap_cmim     w=20.9u  l=20.9u                $ 0.66 pF, 25.8 mV step
Xkick_p12   kick12    therm_b12 vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n12   kick12    therm_b12 vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick12     kick12    vvar                cap_cmim     w=21.1u  l=21.1u                $ 0.67 pF, 26.3 mV step
Xkick_p13   kick13    therm_b13 vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n13   kick13    therm_b13 vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick13     kick13    vvar                cap_cmim     w=21.6u  l=21.6u                $ 0.70 pF, 27.5 mV step
Xkick_p14   kick14    therm_b14 vkick     vkick     sg13_lv_pmos w=12u    l=0.13u ng=6
Xkick_n14   kick14    therm_b14 vss       vss       sg13_lv_nmos w=2u     l=0.13u ng=1
Xkick14     kick14    vvar                cap_cmim     w=22.3u  l=22.3u                $ 0.75 pF, 29.3 mV step

* ------------------------------------------------------------------------------
* Fine V-I
* ------------------------------------------------------------------------------

* A PMOS input adds current as vfine falls and an NMOS input removes it as
* vfine rises, so one of the two conducts over 0.2 to 1.0 V at 1.14 V. The
* degeneration resistors set the transconductance near 21 uA/V, which keeps
* 1.5 steps of span at fast, where trim raises the step by 10 %.

Xfine_pres  vdd       fine_ps   vss       rppd         w=0.5u   l=120u  b=0            $ 62 kOhm degeneration
Xfine_p     vvar      vfine     fine_ps   vdd       sg13_lv_pmos w=4u     l=0.5u  ng=1  $ low Vgs, so the input stays live to 0.6 V at slow

Xfine_n     fine_pd   vfine     fine_ns   vss       sg13_lv_nmos w=4u     l=0.5u  ng=1  $ conducts from 0.45 V up
Xfine_nres  fine_ns   vss       vss       rppd         w=0.5u   l=120u  b=0            $ 62 kOhm degeneration

* Turn the NMOS input's current round into a sink on vvar
Xfine_pdio  fine_pd   fine_pd   vdd       vdd       sg13_lv_pmos w=16u    l=1u    ng=2
Xfine_pmir  fine_nd   fine_pd   vdd       vdd       sg13_lv_pmos w=16u    l=1u    ng=2
Xfine_ndio  fine_nd   fine_nd   vss       vss       sg13_lv_nmos w=20u    l=1u    ng=4  $ wide, so the sink saturates below 0.1 V on code 0
Xfine_nmir  vvar      fine_nd   vss       vss       sg13_lv_nmos w=20u    l=1u    ng=4

.ends dahlo_current_array
