* ==============================================================================
* dahlo_oscillator.sp    NMOS cross-coupled core, tail and varactor pair
* ==============================================================================

.subckt dahlo_oscillator tankp tankn vvar vbn en vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* 96 um at minimum length gives gm*Rp/2 above 2 at slow and 125 C, code 0
xpair_p  tankp  tankn  source  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=32
xpair_n  tankn  tankp  source  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=32

* ------------------------------------------------------------------------------
* Tail and enable
* ------------------------------------------------------------------------------

* Enable switch sized for about 20 mV at the tail current
xenable  source  en     tail    vss  sg13_lv_nmos  w=120u  l=0.13u  ng=24
* 180 copies of the 2 um / 0.5 um bias unit, same finger width, 3.6 mA
xtail    tail    vbn    vss     vss  sg13_lv_nmos  w=360u  l=0.5u   ng=180

* ------------------------------------------------------------------------------
* Varactor pair
* ------------------------------------------------------------------------------

* PMOS in its own well, gate on the tank, source, drain and well on vvar. Its
* accumulation slope rises steadily for vvar between 0.1 and 0.45 V, where the
* current sources keep their headroom. 150 um2 a side sets the tuning range.
xvar_p   vvar    tankp  vvar    vvar  sg13_lv_pmos  w=150u  l=1u  ng=30
xvar_n   vvar    tankn  vvar    vvar  sg13_lv_pmos  w=150u  l=1u  ng=30

* Band centring capacitor, 50 fF across the tank, puts 5.0 GHz at vvar 0.14 V
xcentre  tankp   tankn  cap_cmim  w=5.8u  l=5.8u

.ends dahlo_oscillator
