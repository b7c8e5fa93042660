* ==============================================================================
* dahlo_kick.sp    Kick supply that follows the array's I * R
* ==============================================================================

.subckt dahlo_kick vkick vbp vdd vss

* vkick is twice the drop of four bias units' current across an rppd, so
* the kick of every thermometer line follows trim, iref, the PMOS process and
* the ladder's sheet resistance and temperature as the code steps do. Every
* branch stays biased while en is low, so vkick is ready at the enable edge.

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

Xrep        rep       vbp       vdd       vdd       sg13_lv_pmos w=16u    l=1u    ng=4  $ four bias units, 40 uA at trim 4, for half the noise on vkick
Xrep_r      rep       vss       vss       rppd         w=1u     l=38.0u b=0            $ 9.87 kOhm, 0.40 V at trim 4, the ladder base segment's width

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* A symmetrical OTA, so that its output can sit a pass device's Vsg below
* vdd at any supply while its inputs stay near 0.4 V. The pair's wells sit
* on its tail, so the inputs still work at 0.32 V with the slow process,
* -40 C and 1.14 V.
Xtail       tail      vbp       vdd       vdd       sg13_lv_pmos w=8u     l=1u    ng=1  $ 20 uA at trim 4, two bias units
Xin_ref     ref_d     rep       tail      tail      sg13_lv_pmos w=8u     l=1u    ng=1  $ wide and long for a small offset
Xin_fb      fb_d      tap       tail      tail      sg13_lv_pmos w=8u     l=1u    ng=1  $ as Xin_ref
Xref_d      ref_d     ref_d     vss       vss       sg13_lv_nmos w=2u     l=1u    ng=1  $ narrow, so the mirrors stay saturated
Xfb_d       fb_d      fb_d      vss       vss       sg13_lv_nmos w=2u     l=1u    ng=1  $ as Xref_d
Xref_m      turn      ref_d     vss       vss       sg13_lv_nmos w=2u     l=1u    ng=1  $ 1:1 with Xref_d
Xturn_d     turn      turn      vdd       vdd       sg13_lv_pmos w=2u     l=0.5u  ng=1  $ the length of Xturn_m, since unequal lengths put vkick 11 to 16 % low
Xturn_m     gate      turn      vdd       vdd       sg13_lv_pmos w=2u     l=0.5u  ng=1  $ short, so that the output's pole lies above the loop's crossover
Xfb_m       gate      fb_d      vss       vss       sg13_lv_nmos w=2u     l=1u    ng=1  $ 1:1 with Xfb_d

* ------------------------------------------------------------------------------
* Pass device and divider
* ------------------------------------------------------------------------------

Xpass       vkick     gate      vdd       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1  $ leaves under 40 mV at 1.14 V with its gate near vss
Xdiv_top    vkick     tap       vss       rppd         w=1u     l=34.6u b=0            $ 9 kOhm, two equal units set the ratio
Xdiv_bottom tap       vss       vss       rppd         w=1u     l=34.6u b=0            $ 9 kOhm, 50 uA keep the pass device's gate low

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

Xdecouple   vss       vkick     vss       vss       sg13_lv_nmos w=400u   l=10u   ng=40 $ about 40 pF inverted, the loop's main pole, holds a full kick's droop near 9 %
.ends dahlo_kick
