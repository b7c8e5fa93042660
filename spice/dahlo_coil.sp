* ==============================================================================
* dahlo_coil.sp    Lumped tank coil, 1.0 nH differential, Q 12
* ==============================================================================
* The coil is not drawn. Its series resistance gives Q = 12 at 5.6 GHz for the
* differential 1.0 nH (2 x 1.466 ohm = 2*pi*5.6 GHz * 1.0 nH / 12), so the
* quality factor rises with frequency as a real spiral's does below its peak.

.subckt dahlo_coil tankp tankn tap vss
l_plus   tap     mid_p   0.5n
r_plus   mid_p   tankp   1.466
l_minus  tap     mid_n   0.5n
r_minus  mid_n   tankn   1.466
c_plus   tankp   vss     20f
c_minus  tankn   vss     20f
.ends dahlo_coil
