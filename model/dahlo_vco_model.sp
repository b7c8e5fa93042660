* ==============================================================================
* dahlo_vco_model.sp    DAHLO macro top with the Verilog-A model
* ==============================================================================

* Same name and pins as spice/dahlo_vco.sp, so the benches serve both. A deck
* includes this file in place of that one, and a parameter set from
* model/params/ that defines the model card dahlo_vco_va.

.subckt dahlo_vco vdd vss en code0 code1 code2 code3 trim0 trim1 trim2
+ vfine iref outp outn

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xdecoder    code0 code1 code2 code3 en
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
+ dahlo_decoder

* Core, bias and buffer
Nmodel      tankp tankn vvar vfine en iref trim0 trim1 trim2
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ outp outn vdd vss dahlo_vco_va

Xtank       tankp tankn vvar vdd vss dahlo_tank

.ends dahlo_vco

.include ../spice/dahlo_tank.sp
.include ../spice/dahlo_decoder.sp
