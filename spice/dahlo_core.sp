* ==============================================================================
* dahlo_core.sp    Drawn core, oscillator with both VECA arrays
* ==============================================================================

.subckt dahlo_core tankp tankn vvar vbp vbn vfine en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vkick vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xoscillator tankp tankn vvar vbn en
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_oscillator

Xcurrent    vvar vbp vfine
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vkick vdd vss
+ dahlo_current_array

Xresistor   vvar
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_resistor_array

.ends dahlo_core

.include dahlo_oscillator.sp
.include dahlo_current_array.sp
.include dahlo_resistor_array.sp
