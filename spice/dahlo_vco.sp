* ==============================================================================
* dahlo_vco.sp    DAHLO macro top with coil and wire estimates
* ==============================================================================

.subckt dahlo_vco vdd vss en code0 code1 code2 code3 trim0 trim1 trim2
+ vfine iref outp outn

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd vss dahlo_bias

Xkick       vkick vbp vdd vss dahlo_kick

Xdecoder    code0 code1 code2 code3 en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_decoder

Xcore       tankp tankn vvar vbp vbn vfine en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vkick vdd vss
+ dahlo_core

Xbuffer     tankp tankn outp outn vbs en vdd vss dahlo_buffer

Xtank       tankp tankn vvar vdd vss dahlo_tank

* ------------------------------------------------------------------------------
* Wire loads outside the core (estimates)
* ------------------------------------------------------------------------------

* Capacitance of the wiring between the drawn core and the blocks around it.
* The core's own wiring comes from its extraction.
Cwire_vbp   vbp      vdd      20f
Cwire_vbn   vbn      vss      20f
Cwire_vfine vfine    vss      10f
Cwire_en    en       vss      5f

.ends dahlo_vco

.include dahlo_tank.sp
.include dahlo_decoder.sp
.include dahlo_kick.sp
