* ==============================================================================
* dahlo_oscillator.sp    NMOS cross-coupled core, tail and varactor pair
* ==============================================================================

.subckt dahlo_oscillator tankp tankn vvar vbn en vdd vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* 96 um at minimum length gives gm*Rp/2 above 2 at slow and 125 C, code 0
Xpair_p     tankp    tankn    source   vss      sg13_lv_nmos w=96u   l=0.13u ng=32
Xpair_n     tankn    tankp    source   vss      sg13_lv_nmos w=96u   l=0.13u ng=32

* ------------------------------------------------------------------------------
* Tail and enable
* ------------------------------------------------------------------------------

Xenable     source   en       tail     vss      sg13_lv_nmos w=120u  l=0.13u ng=24  $ about 20 mV at the tail current
Xtail       tail     vbn      vss      vss      sg13_lv_nmos w=300u  l=0.5u  ng=150 $ 150 bias units of 2 um / 0.5 um, 3.0 mA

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
* ripple stays small and vdd - vvar holds at high frequency.
Xdecap      vdd      vvar     vdd      vdd      sg13_lv_pmos w=1000u l=1u    ng=200 $ about 10 pF inverted, 5 um fingers for low channel resistance

.ends dahlo_oscillator
