* ==============================================================================
* dahlo_vco_static.sp    Macro top with static thermometer lines
* ==============================================================================

* dahlo_vco as spice/dahlo_vco.sp has it, for runs whose band code never
* changes and whose en is high from the operating point on. No logic acts
* there, so static_lines.sp drives the thermometer lines in place of the
* decoder's 39 cells, which cost more than a third of a transient's time.
* The code pins go unused. tests/test_static_top.py holds every other line
* equal to the macro's.

* KLU runs these transients a sixth faster than ngspice's own solver. With
* the decoder's cells in the deck it ran more than twice as slow, and .noise
* fails with it, so only this top sets it.
.options klu

.subckt dahlo_vco vdd vss en code0 code1 code2 code3 trim0 trim1 trim2
+ vfine iref outp outn

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd vss dahlo_bias

Xkick       vkick vbp vdd vss dahlo_kick

Xlines
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ static_lines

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

.include static_lines.sp
.include ../spice/dahlo_tank.sp
.include ../spice/dahlo_kick.sp
