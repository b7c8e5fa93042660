* ==============================================================================
* held_vco.sp    dahlo_vco with its tail gate on vss
* ==============================================================================

* Keep this copy in step with spice/dahlo_vco.sp, whose ports it has.

.subckt held_vco vdd vss en code0 code1 code2 code3 trim0 trim1 trim2
+ vfine iref outp outn

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd vss dahlo_bias

Xdecoder    code0 code1 code2 code3 en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_decoder

* The core's vbn pin sits on vss, so the tail is off and the oscillator stays
* still while the arrays, the decoder and the enable work as in the macro.
Xcore       tankp tankn vvar vbp vss vfine en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_core

Xcoil       coilp coiln vdd vss dahlo_coil

Xbuffer     tankp tankn outp outn vbs en vdd vss dahlo_buffer

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

Xdecap      vss      vdd      vss      vss      sg13_lv_nmos w=2000u l=1u ng=400

* ------------------------------------------------------------------------------
* Tank wiring and wire loads (estimates, as in dahlo_vco)
* ------------------------------------------------------------------------------

* The tank is still, so the varactors' loss estimate of dahlo_vco would carry
* no current and stays out.
Rwire_p     tankp    coilp    0.24
Rwire_n     tankn    coiln    0.24
Cwire_tankp tankp    vss      15f
Cwire_tankn tankn    vss      15f
Cwire_vbp   vbp      vdd      20f
Cwire_vbn   vbn      vss      20f
Cwire_vfine vfine    vss      10f
Cwire_en    en       vss      5f

.ends held_vco

.include $ROOT/spice/dahlo_coil.sp
.include $ROOT/spice/dahlo_decoder.sp
