* ==============================================================================
* dahlo_vco.sp    DAHLO macro top with coil and wire estimates
* ==============================================================================

.subckt dahlo_vco vdd vss en code0 code1 code2 code3 trim0 trim1 trim2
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

Xcore       tankp tankn vvar vbp vbn vfine en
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

Xdecap      vss      vdd      vss      vss      sg13_lv_nmos w=2000u l=1u ng=400 $ about 20 pF, holds the tail's 2f current local

* ------------------------------------------------------------------------------
* Tank loss outside the drawn core (estimate)
* ------------------------------------------------------------------------------

* The kit's varactor card has no gate or well resistance and the extraction is
* capacitance only, so the varactors' series resistance is added here as the
* parallel conductance that it gives across each side, w^2 * Cv^2 * Rs. Rs is
* 2.37 ohm a side, estimated from the drawn varactor (design notes, section
* 5.1), and Cv and f follow vvar as in the large-signal table of section 2.2.
.param rs_varactor = 2.37
.func  g_varactor(v) {rs_varactor * pwl(v, 0.06, 2.695e-3, 0.10, 2.542e-3, 0.15, 2.340e-3,
+                     0.20, 2.134e-3, 0.30, 1.753e-3, 0.40, 1.435e-3, 0.50, 1.182e-3,
+                     0.60, 0.992e-3, 0.70, 0.848e-3)}
Bloss_p     tankp    vdd      I = (v(tankp) - v(vdd)) * g_varactor(v(vvar))
Bloss_n     tankn    vdd      I = (v(tankn) - v(vdd)) * g_varactor(v(vvar))

* The tank wiring is in series with the coil: about 0.11 ohm a side from the
* core to the coil, and 0.13 ohm of the core's own TopMetal spines and bars,
* which the capacitance-only extraction leaves out.
Rwire_p     tankp    coilp    0.24
Rwire_n     tankn    coiln    0.24

* ------------------------------------------------------------------------------
* Wire loads outside the core (estimates)
* ------------------------------------------------------------------------------

* Capacitance of the wiring between the drawn core and the blocks around it.
* The core's own wiring comes from its extraction.
Cwire_tankp tankp    vss      15f
Cwire_tankn tankn    vss      15f
Cwire_vbp   vbp      vdd      20f
Cwire_vbn   vbn      vss      20f
Cwire_vfine vfine    vss      10f
Cwire_en    en       vss      5f

.ends dahlo_vco

.include dahlo_coil.sp
.include dahlo_decoder.sp
