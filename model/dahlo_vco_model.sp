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

* Core, bias, buffer and the decoder's function
Nmodel      tankp tankn vvar vfine en iref trim0 trim1 trim2 code0 code1 code2 code3
+ outp outn vdd vss dahlo_vco_va

Xtank       tankp tankn vvar vdd vss dahlo_tank

.ends dahlo_vco

.include ../spice/dahlo_tank.sp
