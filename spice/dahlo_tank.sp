* ==============================================================================
* dahlo_tank.sp    Coil, tank loss and wiring outside the drawn core
* ==============================================================================

.subckt dahlo_tank tankp tankn vvar vdd vss

* ------------------------------------------------------------------------------
* Coil
* ------------------------------------------------------------------------------

Xcoil       coilp coiln vdd vss dahlo_coil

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
* Wire loads (estimates)
* ------------------------------------------------------------------------------

* Capacitance of the tank wiring between the drawn core and the coil and
* buffer. The core's own wiring comes from its extraction.
Cwire_tankp tankp    vss      15f
Cwire_tankn tankn    vss      15f

.ends dahlo_tank

.include dahlo_coil.sp
