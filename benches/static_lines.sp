* ==============================================================================
* static_lines.sp    Thermometer lines from static levels
* ==============================================================================

* Kit inverters drive each line and its complement from a static level, as
* the decoder's output cells would with en high. The levels follow the deck's
* parameter code, so a deck that sets code by alterparam resets before a run.

.subckt static_lines
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss
Xline0      therm0   therm_b0   vdd vss static_line line=0
Xline1      therm1   therm_b1   vdd vss static_line line=1
Xline2      therm2   therm_b2   vdd vss static_line line=2
Xline3      therm3   therm_b3   vdd vss static_line line=3
Xline4      therm4   therm_b4   vdd vss static_line line=4
Xline5      therm5   therm_b5   vdd vss static_line line=5
Xline6      therm6   therm_b6   vdd vss static_line line=6
Xline7      therm7   therm_b7   vdd vss static_line line=7
Xline8      therm8   therm_b8   vdd vss static_line line=8
Xline9      therm9   therm_b9   vdd vss static_line line=9
Xline10     therm10  therm_b10  vdd vss static_line line=10
Xline11     therm11  therm_b11  vdd vss static_line line=11
Xline12     therm12  therm_b12  vdd vss static_line line=12
Xline13     therm13  therm_b13  vdd vss static_line line=13
Xline14     therm14  therm_b14  vdd vss static_line line=14
.ends static_lines

* Line k is high from band code k + 1 on, and its complement low
.subckt static_line therm therm_b vdd vss line=0
Vlevel      level      vss      {code > line ? 0 : vdd}
Xdriver     therm      level    vdd      vss      sg13g2_inv_1
Vlevel_b    level_b    vss      {code > line ? vdd : 0}
Xdriver_b   therm_b    level_b  vdd      vss      sg13g2_inv_1
.ends static_line

