* ==============================================================================
* dahlo_oscillator.sp    NMOS cross-coupled core, tail and varactor pair
* ==============================================================================

.subckt dahlo_oscillator tankp tankn vvar vbn en
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* 96 um at minimum length gives gm*Rp/2 above 2 at slow and 125 C, code 0
Xpair_p     tankp    tankn    source   vss      sg13_lv_nmos w=96u   l=0.13u ng=32
Xpair_n     tankn    tankp    source   vss      sg13_lv_nmos w=96u   l=0.13u ng=32

* ------------------------------------------------------------------------------
* Tail and enable
* ------------------------------------------------------------------------------

Xenable     source   en       tail     vss      sg13_lv_nmos w=240u  l=0.13u ng=48  $ about 25 mV at 6.9 mA
Xtail       tail     vbn      vss      vss      sg13_lv_nmos w=184u  l=0.5u  ng=92  $ 92 bias units of 2 um / 0.5 um, 3.0 mA at code 15

* The tank's parallel resistance rises with frequency, so the swing grows with
* the code. A bias unit carries 32.5 uA, and each code above 0 turns off 8
* units, 260 uA, which takes the tail from 6.9 mA at code 0 to 3.0 mA at code
* 15. Code 0 then keeps 300 mV at the divider at ss, 125 C and 1.14 V with
* the hot tank loss, and code 15 keeps its swing and tank peak at fast.
Xstep1      step1    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep1_sw   tail     therm_b0 step1    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep2      step2    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep2_sw   tail     therm_b1 step2    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep3      step3    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep3_sw   tail     therm_b2 step3    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep4      step4    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep4_sw   tail     therm_b3 step4    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep5      step5    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep5_sw   tail     therm_b4 step5    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep6      step6    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep6_sw   tail     therm_b5 step6    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep7      step7    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep7_sw   tail     therm_b6 step7    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep8      step8    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep8_sw   tail     therm_b7 step8    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep9      step9    vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep9_sw   tail     therm_b8 step9    vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep10     step10   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep10_sw  tail     therm_b9 step10   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep11     step11   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep11_sw  tail     therm_b10 step11   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep12     step12   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep12_sw  tail     therm_b11 step12   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep13     step13   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep13_sw  tail     therm_b12 step13   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep14     step14   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep14_sw  tail     therm_b13 step14   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA
Xstep15     step15   vbn      vss      vss      sg13_lv_nmos w=16u   l=0.5u  ng=8  $ 8 bias units, one code's step
Xstep15_sw  tail     therm_b14 step15   vss      sg13_lv_nmos w=10u   l=0.13u ng=2  $ a few mV at 260 uA

* ------------------------------------------------------------------------------
* Varactor pair
* ------------------------------------------------------------------------------

* PMOS in its own well, gate on the tank, source, drain and well on vvar. Its
* tuning slope is nearly flat for vvar between 0.12 and 0.55 V, where the
* current sources keep their headroom.
Xvar_p      vvar     tankp    vvar     vvar     sg13_lv_pmos w=165u  l=1u    ng=33  $ 165 um2 a side sets the tuning range
Xvar_n      vvar     tankn    vvar     vvar     sg13_lv_pmos w=165u  l=1u    ng=33
Xcentre     tankp    tankn    cap_cmim     w=5.8u  l=5.8u                         $ 50 fF across the tank, centres the band

* ------------------------------------------------------------------------------
* vvar decoupling
* ------------------------------------------------------------------------------

* The varactors pump about 4 mA of charge into vvar at twice the oscillation
* frequency. Shunt it to vdd, which the tank itself sits on, so that the
* ripple stays small and vdd - vvar holds at high frequency. It is a MIM
* capacitor, as the kick capacitors are, so that the kick's share of vvar's
* capacitance holds over the capacitor corners. As a PMOS it left the kick
* about 7 % off at slow and at fast, where the MIM corner moved the kick
* capacitors and not the PMOS.
Xdecap      vvar     vdd      cap_cmim     w=71.6u l=71.6u                      $ 7.7 pF, vvar keeps about 22 pF and the fine path its pole

.ends dahlo_oscillator
