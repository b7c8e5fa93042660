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
* 2.37 ohm a side at 27 C, estimated from the drawn varactor (design notes,
* section 5.1), and Cv and f follow vvar as in the large-signal table of
* section 2.2.

* Each part of Rs follows its own temperature law through ngspice's temper,
* so every corner and every .temp of a bench sees its own loss. The n-well
* path follows the lattice-scattering law T^1.5, which errs towards more loss
* when hot (design notes, section 13).
.param rs_poly     = 0.09     $ salicided gate poly at 27 C
.param rs_well     = 2.18     $ n-well path at 27 C
.param rs_strap    = 0.10     $ metal straps at 27 C
.param tc_poly     = 3100e-6  $ salicided poly, the kit's figure
.param tc_metal    = 3530e-6  $ the kit's metal
.func  rs_varactor() {rs_poly * (1 + tc_poly * (temper - 27))
+                    + rs_well * ((temper + 273.15) / 300.15)**1.5
+                    + rs_strap * (1 + tc_metal * (temper - 27))}
.func  g_varactor(v) {rs_varactor() * pwl(v, 0.06, 2.695e-3, 0.10, 2.542e-3, 0.15, 2.340e-3,
+                     0.20, 2.134e-3, 0.30, 1.753e-3, 0.40, 1.435e-3, 0.50, 1.182e-3,
+                     0.60, 0.992e-3, 0.70, 0.848e-3)}
Bloss_p     tankp    vdd      I = (v(tankp) - v(vdd)) * g_varactor(v(vvar))
Bloss_n     tankn    vdd      I = (v(tankn) - v(vdd)) * g_varactor(v(vvar))

* The tank wiring is in series with the coil: about 0.11 ohm a side from the
* core to the coil, and 0.13 ohm of the core's own TopMetal spines and bars,
* which the capacitance-only extraction leaves out. Both are metal, so they
* take the kit's metal coefficient about ngspice's tnom of 27 C.
Rwire_p     tankp    coilp    0.24     tc1=3530e-6
Rwire_n     tankn    coiln    0.24     tc1=3530e-6

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

* Capacitance of the tank wiring between the drawn core and the coil and
* buffer. The core's own wiring comes from its extraction.
Cwire_tankp tankp    vss      15f
Cwire_tankn tankn    vss      15f

.ends dahlo_tank

.include dahlo_coil.sp
